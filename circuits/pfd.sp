* ==============================================================================
* pfd.sp                 tri-state phase-frequency detector with reset delay
* ==============================================================================

.subckt pfd ref fb up upb dn dnb slip slip_clr vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------

* ref and fb get the same buffer and the same load, so the buffer delay cancels
xBRn1   refn  ref   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ 4 fF input load for the divider
xBRp1   refn  ref   vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ 2.4x n for a centred threshold
xBRn2   refi  refn  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ drives three flip-flop gates
xBRp2   refi  refn  vdd   vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ 2.4x n

xBFn1   fbn   fb    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ copy of xBRn1
xBFp1   fbn   fb    vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ copy of xBRp1
xBFn2   fbi   fbn   vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ copy of xBRn2
xBFp2   fbi   fbn   vdd   vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ copy of xBRp2

* ------------------------------------------------------------------------------
* Flip-flops
* ------------------------------------------------------------------------------

* xu recharges only once refi is low again, so a reference that is still high
* after the reset cannot set up a second time. yu feeds only the reset NOR and
* yo, a copy of it, feeds the output drivers. The copy keeps the NOR output
* from coupling back into whichever input falls last, which would stretch the
* later pulse and raise the pump gain near lock.

* up side, yu and yo low while up is asserted
xUp1    upa   refi  vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ recharges xu within 0.5 ns
xUp2    xu    rst   upa   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ same as xUp1
xUn1    xu    rst   vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ discharges xu early on the slow reset edge
xUp3    yu    xu    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ clears yu, inside the reset loop
xUn2    yu    refi  uns   vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  $ stack of two, sets yu in one stage
xUn3    uns   xu    vss   vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  $ same as xUn2
xUp4    yo    xu    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ half of xUp3, drives one inverter
xUn4    yo    refi  uos   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ 2/3 of xUn2
xUn5    uos   xu    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ same as xUn4

* dn side
xDp1    dna   fbi   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ copy of xUp1
xDp2    xd    rst   dna   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ copy of xUp2
xDn1    xd    rst   vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ copy of xUn1
xDp3    yd    xd    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ copy of xUp3
xDn2    yd    fbi   dns   vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  $ copy of xUn2
xDn3    dns   xd    vss   vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  $ copy of xUn3
xDp4    do    xd    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ copy of xUp4
xDn4    do    fbi   dos   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ copy of xUn4
xDn5    dos   xd    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ copy of xUn5

* ------------------------------------------------------------------------------
* Reset path
* ------------------------------------------------------------------------------

* NOR of yu and yd
xRp1    rsm   yu    vdd   vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=2  $ strong, so the RC dominates the loop
xRp2    rsa   yd    rsm   vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=2  $ same as xRp1
xRn1    rsa   yu    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ release edge is not timed
xRn2    rsa   yd    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ same as xRn1

* The NOR drives the reset gates through a resistor, with no buffer after it.
* The RC of the resistor and the reset gates is most of the pulse width and
* moves with the passives (+-20 %) rather than with the gate delays (+-35 %).
* With gates alone the pulse spread 1.9 to 1 from slow to fast, wider than the
* 150 to 250 ps window allows.
xRdel   rsa   rst   vss   rppd                w=0.5u  l=10u   b=0  $ 5.3 kOhm, 190 ps pulse at typ

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* The always-on transmission gate in upb stands in for the extra inverter of up.

* The last stages are skewed so that the steering switches make before they
* break: the up pair (pMOS switches) falls faster than it rises, the dn pair
* (nMOS switches) rises faster than it falls. The pump current is then always
* steered by a fast edge, and pu and nd move by less than 0.1 V (0.24 V with
* symmetric drivers).

* xODn2 is wider than xODn3. With both at 1 um the dn current ended late
* and fb had to lag by 4 to 7 ps for zero net charge.

* up side
xOUn0   yub   yo    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ 1u, not minimum, for timing match
xOUp0   yub   yo    vdd   vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ 2.4x n
xOUn1   ua    yub   vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ same as xOUn0
xOUp1   ua    yub   vdd   vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ 2.4x n
xOUtn   ut    vdd   yub   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ delay of one inverter
xOUtp   ut    vss   yub   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ same as xOUtn
xOUn2   up    ua    vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2  $ fast fall into a 12 um switch gate
xOUp2   up    ua    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2  $ 1x n, slow rise
xOUn3   upb   ut    vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2  $ same as xOUn2
xOUp3   upb   ut    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2  $ same as xOUp2

* dn side
xODn0   ydb   do    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ copy of xOUn0
xODp0   ydb   do    vdd   vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ copy of xOUp0
xODn1   da    ydb   vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ copy of xOUn1
xODp1   da    ydb   vdd   vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ copy of xOUp1
xODtn   dt    vdd   ydb   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ copy of xOUtn
xODtp   dt    vss   ydb   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ copy of xOUtp
xODn2   dn    da    vss   vss  sg13_lv_nmos  w=1.6u  l=0.13u  ng=1  $ slow fall, centres the offset
xODp2   dn    da    vdd   vdd  sg13_lv_pmos  w=3.6u  l=0.13u  ng=2  $ fast rise into a 6 um switch gate
xODn3   dnb   dt    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ slow fall
xODp3   dnb   dt    vdd   vdd  sg13_lv_pmos  w=3.6u  l=0.13u  ng=2  $ same as xODp2

* ------------------------------------------------------------------------------
* Long-pulse flag
* ------------------------------------------------------------------------------

* pl charges through xSr while up or dn is asserted and is cleared at once
* when both have ended. A pulse that outlasts the RC trips xSin and sets the
* latch, which holds slip until slip_clr. The gates hang on yo and do with the
* same load each, so the outputs and the reset loop see no difference.
xSp1    ph    yo    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ 3 kOhm in series with xSr
xSp2    ph    do    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ same as xSp1
xSr     ph    pl    vss   rppd                w=0.5u  l=13u   b=0  $ 6.8 kOhm, RC sets the 1 ns threshold
xSc     pl    vss   cap_cmim                  w=8.2u  l=8.2u       $ 100 fF, well above the gate and wire load
xSn1    pl    yo    pls   vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ clears 100 fF within 0.5 ns
xSn2    pls   do    vss   vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ same as xSn1

* threshold at mid-supply
xSin    lngb  pl    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ minimum, slow input edge
xSip    lngb  pl    vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u ng=1  $ 2.4x n for a centred threshold

* clear input from the controller
xScn    clrb  slip_clr vss vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ minimum logic
xScp    clrb  slip_clr vdd vdd sg13_lv_pmos  w=1.2u  l=0.13u ng=1  $ 2.4x n

* NAND latch, set by lngb low and cleared by clrb low. A long pulse that
* outlasts slip_clr sets it again when slip_clr falls.
xLp1    sq    lngb  vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ minimum logic, 2x n for the stack
xLp2    sq    sqb   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ same as xLp1
xLn1    sq    lngb  sqa   vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ stack of two
xLn2    sqa   sqb   vss   vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ same as xLn1
xLp3    sqb   clrb  vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ same as xLp1
xLp4    sqb   sq    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ same as xLp1
xLn3    sqb   clrb  sqc   vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ same as xLn1
xLn4    sqc   sq    vss   vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ same as xLn1

* output to the controller, 50 um of route
xSon    slip  sqb   vss   vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ 10 fF of route and input
xSop    slip  sqb   vdd   vdd  sg13_lv_pmos  w=2.4u  l=0.13u ng=1  $ 2.4x n

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwref   ref   vss   3f
Cwfb    fb    vss   3f
Cwrefn  refn  vss   1f
Cwfbn   fbn   vss   1f
Cwrefi  refi  vss   2f
Cwfbi   fbi   vss   2f
Cwxu    xu    vss   1f
Cwxd    xd    vss   1f
Cwyu    yu    vss   2f
Cwyd    yd    vss   2f
Cwyo    yo    vss   1f
Cwdo    do    vss   1f
Cwrsm   rsm   vss   1f
Cwrsa   rsa   vss   1f
Cwrst   rst   vss   4f
Cwyub   yub   vss   1f
Cwydb   ydb   vss   1f
Cwua    ua    vss   1f
Cwda    da    vss   1f
Cwut    ut    vss   1f
Cwdt    dt    vss   1f
Cwup    up    vss   5f
Cwupb   upb   vss   5f
Cwdn    dn    vss   5f
Cwdnb   dnb   vss   5f
Cwph    ph    vss   1f
Cwpl    pl    vss   2f
Cwpls   pls   vss   1f
Cwlngb  lngb  vss   1f
Cwclrb  clrb  vss   1f
Cwclr   slip_clr vss 5f
Cwsq    sq    vss   1f
Cwsqb   sqb   vss   1f
Cwsqa   sqa   vss   1f
Cwsqc   sqc   vss   1f
Cwslip  slip  vss   5f

.ends pfd
