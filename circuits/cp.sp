* ==============================================================================
* cp.sp                  current-steering charge pump with replica matching
* ==============================================================================

* ------------------------------------------------------------------------------
* Rail-to-rail transconductance amplifier
* ------------------------------------------------------------------------------

* Both input pairs feed one pair of output mirrors, so the gain holds from
* either rail up to mid-supply. Tails are 5 uA each at mult=1.

.subckt cp_amp inp inn out vbn vbp vdd vss mult=1

* n-input pair
xNT     tn    vbn   vss   vss  sg13_lv_nmos  w=1u    l=2u    ng=1  m={mult}  $ 5 uA, 1/4 of the bias diode
xN1     x1    inp   tn    vss  sg13_lv_nmos  w=4u    l=0.5u  ng=1  m={mult}  $ weak inversion keeps vgs near 0.35 V
xN2     x2    inn   tn    vss  sg13_lv_nmos  w=4u    l=0.5u  ng=1  m={mult}  $ same as xN1
xPX1    x1    x1    vdd   vdd  sg13_lv_pmos  w=6u    l=1u    ng=1  m={mult}  $ diode, wide to keep the n pair saturated at 0.85 V in
xPX2    x2    x2    vdd   vdd  sg13_lv_pmos  w=6u    l=1u    ng=1  m={mult}  $ same as xPX1

* p-input pair
xPT     tp    vbp   vdd   vdd  sg13_lv_pmos  w=4u    l=2u    ng=1  m={mult}  $ 5 uA, 1/4 of the bias diode
xP1     y1    inp   tp    vdd  sg13_lv_pmos  w=8u    l=0.5u  ng=2  m={mult}  $ weak inversion, works to 0.35 V
xP2     y2    inn   tp    vdd  sg13_lv_pmos  w=8u    l=0.5u  ng=2  m={mult}  $ same as xP1
xNY1    y1    y1    vss   vss  sg13_lv_nmos  w=1u    l=1u    ng=1  m={mult}  $ diode for up to 10 uA
xNY2    y2    y2    vss   vss  sg13_lv_nmos  w=1u    l=1u    ng=1  m={mult}  $ same as xNY1

* cross mirrors add each pair's current to the other side
xNC     x1    y2    vss   vss  sg13_lv_nmos  w=1u    l=1u    ng=1  m={mult}  $ 1:1 with xNY2
xPC     y1    x2    vdd   vdd  sg13_lv_pmos  w=6u    l=1u    ng=1  m={mult}  $ 1:1 with xPX2

* output
xPO     out   x1    vdd   vdd  sg13_lv_pmos  w=6u    l=1u    ng=1  m={mult}  $ 1:1 with xPX1
xNO     out   y1    vss   vss  sg13_lv_nmos  w=1u    l=1u    ng=1  m={mult}  $ 1:1 with xNY1

Cwtn    tn    vss   1f
Cwtp    tp    vss   1f
Cwx1    x1    vss   1f
Cwx2    x2    vss   1f
Cwy1    y1    vss   1f
Cwy2    y2    vss   1f
Cwout   out   vss   2f

.ends cp_amp

* ------------------------------------------------------------------------------
* Charge pump
* ------------------------------------------------------------------------------

.subckt cp up upb dn dnb vctrl c1 vhold pump_en hold ibias vdd vss

* Bias
xMB0    ibias ibias vss   vss  sg13_lv_nmos  w=4u    l=2u    ng=1  $ diode for the 20 uA input
xMB1    vbp   ibias vss   vss  sg13_lv_nmos  w=4u    l=2u    ng=1  $ 1:1, 20 uA into the p diode
xMB2    vbp   vbp   vdd   vdd  sg13_lv_pmos  w=16u   l=2u    ng=2  $ diode, low overdrive for the p tails

* V/I converter, vhold across two units of the R1 resistor
xA1     vr    vhold vbr   ibias vbp   vdd   vss   cp_amp  mult=1
xMVI    vr    vbr   vdd   vdd  sg13_lv_pmos  w=48u   l=1u    ng=8  $ 150 uA at vsg 0.6 V, same as the up source
xRVa    vr    rv1   vss   rppd                  w=2u    l=15u   b=0   $ unit of R1, 1.97 kOhm
xRVb    rv1   vss   vss   rppd                  w=2u    l=15u   b=0   $ unit of R1, 1.97 kOhm
xCVI    vdd   vbr   cap_cmim                    w=25.8u l=25.8u       $ 1 pF dominant pole of the V/I loop

* Sink reference
xMVC    vsink vbr   vdd   vdd  sg13_lv_pmos  w=24u   l=1u    ng=4  $ half of xMVI, 75 uA
xMND    vsink vsink vss   vss  sg13_lv_nmos  w=15.5u l=2u    ng=2  $ diode, half the sink plus 3 % for its lower drain voltage

* Replica branch, a copy of one conducting pump path
xMRP    rps   vbu   vdd   vdd  sg13_lv_pmos  w=48u   l=1u    ng=8  $ copy of the up source
xMREU   pr    vss   rps   vdd  sg13_lv_pmos  w=12u   l=0.13u ng=4  $ copy of the up enable, held on
xMRSU   vrep  vss   pr    vdd  sg13_lv_pmos  w=12u   l=0.13u ng=4  $ copy of the up switch, held on
xMRSD   vrep  vdd   nr    vss  sg13_lv_nmos  w=6u    l=0.13u ng=2  $ copy of the dn switch, held on
xMRED   nr    vdd   rns   vss  sg13_lv_nmos  w=6u    l=0.13u ng=2  $ copy of the dn enable, held on
xMRN    rns   vsink vss   vss  sg13_lv_nmos  w=30u   l=2u    ng=4  $ copy of the dn sink

* The replica amplifier moves the up sources until vrep sits at vctrl, so the
* up and dn currents are equal at the actual vctrl. The Miller capacitor splits
* the poles of vbu and vrep. A 0.5 V step of vctrl settles in about 80 ns,
* slew-limited, which is far faster than vctrl moves in the loop.
xA2     vrep  vctrl vbu   ibias vbp   vdd   vss   cp_amp  mult=1
xCM     vbu   vrep  cap_cmim                    w=25.8u l=25.8u       $ 1 pF Miller, no overshoot on vctrl steps

* Dummy follower, keeps vdum at vctrl for the idle currents. It can source or
* sink only 10 to 20 uA, so a lone pulse longer than a few ns pulls vdum away.
xA3     vctrl vdum  vdum  ibias vbp   vdd   vss   cp_amp  mult=2
xCDUM   vdum  vss   cap_cmim                    w=36.5u l=36.5u       $ 2 pF, 75 mV for a 1 ns lone pulse

* ------------------------------------------------------------------------------
* Pump
* ------------------------------------------------------------------------------

* pump_en low opens a switch between each source and its steering pair. The
* source gates stay on vbu and vsink, so the replica loop is not disturbed
* and the pump starts with the right currents when it is enabled. The enable
* devices sit where the source drains are far from vctrl, and cost little
* headroom.

* up source, steered to vctrl (upb low) or vdum (up low)
xMUP    ps    vbu   vdd   vdd  sg13_lv_pmos  w=48u   l=1u    ng=8  $ 150 uA, long channel for output resistance
xMENU   pu    enb   ps    vdd  sg13_lv_pmos  w=12u   l=0.13u ng=4  $ 40 mV at vctrl 0.85 V and 1.14 V
xMSU1   vctrl upb   pu    vdd  sg13_lv_pmos  w=12u   l=0.13u ng=4  $ 50 mV at vctrl 0.85 V and 1.14 V
xMSU2   vdum  up    pu    vdd  sg13_lv_pmos  w=12u   l=0.13u ng=4  $ same as xMSU1

* dn sink, steered to vctrl (dn high) or vdum (dnb high)
xMDN    ns    vsink vss   vss  sg13_lv_nmos  w=30u   l=2u    ng=4  $ 150 uA, 2x the reference diode
xMEND   nd    pump_en ns  vss  sg13_lv_nmos  w=6u    l=0.13u ng=2  $ 35 mV at vctrl 0.35 V and 1.14 V
xMSD1   vctrl dn    nd    vss  sg13_lv_nmos  w=6u    l=0.13u ng=2  $ 45 mV at vctrl 0.35 V and 1.14 V
xMSD2   vdum  dnb   nd    vss  sg13_lv_nmos  w=6u    l=0.13u ng=2  $ same as xMSD1

* enable
xMEn    enb   pump_en vss vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ static control line
xMEp    enb   pump_en vdd vdd  sg13_lv_pmos  w=1.2u  l=0.13u ng=1  $ 2.4x n

* ------------------------------------------------------------------------------
* Hold switches
* ------------------------------------------------------------------------------

* Both filter nodes are held, so C1 is charged when the loop closes.
xMHn    holdb hold  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ static control line
xMHp    holdb hold  vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u ng=1  $ 2.4x n
xMHVn   vctrl hold  vhold vss  sg13_lv_nmos  w=10u   l=0.13u ng=4  $ vctrl carries under 1 pF, C1 charges through R1 too
xMHVp   vctrl holdb vhold vdd  sg13_lv_pmos  w=20u   l=0.13u ng=8  $ 2x n, both halves are weak at mid-supply
xMHCn   c1    hold  vhold vss  sg13_lv_nmos  w=30u   l=0.13u ng=8  $ C1 within 5 mV in 160 ns at ss 1.14 V -40 C
xMHCp   c1    holdb vhold vdd  sg13_lv_pmos  w=60u   l=0.13u ng=16 $ 2x n

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwvctrl vctrl vss   5f
Cwc1    c1    vss   10f
Cwvhold vhold vss   20f
Cwibias ibias vss   20f
Cwpen   pump_en vss 10f
Cwhold  hold  vss   10f
Cwenb   enb   vss   3f
Cwholdb holdb vss   3f
Cwvbp   vbp   vss   3f
Cwvsink vsink vss   3f
Cwvbr   vbr   vss   2f
Cwvbu   vbu   vss   3f
Cwvr    vr    vss   2f
Cwrv1   rv1   vss   1f
Cwpr    pr    vss   1f
Cwvrep  vrep  vss   2f
Cwnr    nr    vss   1f
Cwvdum  vdum  vss   3f
Cwpu    pu    vss   2f
Cwnd    nd    vss   2f
Cwps    ps    vss   1f
Cwns    ns    vss   1f
Cwrps   rps   vss   1f
Cwrns   rns   vss   1f

.ends cp
