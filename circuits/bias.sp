* ==============================================================================
* bias.sp                beta multiplier, mirrors, divider and varactor replica
* ==============================================================================

.subckt bias enable ib_vco ib_cml ib_cp ib_frac vhold vamp vgate vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

xinvn   disable enable  vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ minimum logic
xinvp   disable enable  vdd    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  $ twice the nMOS for mobility

* off state
xoffp   pgate   enable  vdd    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  $ only has to beat leakage
xoffn   ngate   disable vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1  $ only has to beat leakage

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

* The pair runs near weak inversion with K = 8, which keeps the loop gain of
* the reference low and shortens its settling after the kick by a third.
xm1     ngate   ngate   vss    vss  sg13_lv_nmos w=8u    l=1u    ng=1  $ W/L 8, 0.11 V overdrive at 20 uA
xm2     pgate   ngate   source vss  sg13_lv_nmos w=64u   l=1u    ng=8  $ eight units of xm1
xrs     source  vss     vss         rppd         w=1u    l=20.5u b=0   $ 20 uA at typical
xm3     ngate   pgate   vdd    vdd  sg13_lv_pmos w=24u   l=1.5u  ng=1  $ output unit, 0.19 V saturation
xm4     pgate   pgate   vdd    vdd  sg13_lv_pmos w=24u   l=1.5u  ng=1  $ output unit

* start-up
xkickp  kick    disable vdd    vdd  sg13_lv_pmos w=0.3u  l=10u   ng=1  $ 1 uA, a third of what xkickn sinks
xkickn  kick    ngate   vss    vss  sg13_lv_nmos w=2u    l=1u    ng=1  $ a quarter of xm1
xkick   pgate   kick    ngate  vss  sg13_lv_nmos w=1u    l=0.5u  ng=1  $ moves pgate 0.2 V in 20 ns
xkickd  kick    disable vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ minimum, clears kick when off

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------

xovco   ib_vco  pgate   vdd    vdd  sg13_lv_pmos w=120u  l=1.5u  ng=5  $ five units, 100 uA
xocml   ib_cml  pgate   vdd    vdd  sg13_lv_pmos w=120u  l=1.5u  ng=5  $ five units, 100 uA
xocp    ib_cp   pgate   vdd    vdd  sg13_lv_pmos w=24u   l=1.5u  ng=1  $ one unit, 20 uA
xofrac  ib_frac pgate   vdd    vdd  sg13_lv_pmos w=24u   l=1.5u  ng=1  $ one unit, 20 uA for div23cml
xogate  vgate   pgate   vdd    vdd  sg13_lv_pmos w=48u   l=1.5u  ng=2  $ two units, 40 uA

* ------------------------------------------------------------------------------
* Varactor gate bias
* ------------------------------------------------------------------------------

* Three diode-connected copies of the varactor unit in series, 24 units each,
* carry two mirror units. Near weak inversion each gate voltage falls by
* about 0.4 mV/K with the varactor's own threshold, so vgate falls by about
* 1.2 mV/K and the C-V step follows the tank's drift over temperature. A
* resistor tap of vdd leaves the bands about 70 MHz apart between -40 and
* 125 C at typical. With ss devices at 1.14 V and -40 C vgate comes within
* 32 mV of vdd, so xogate leaves saturation and the mirrors settle in 0.37 us
* instead of 0.24 us.
xrep3   vgate   vgate   rep2   vss  sg13_lv_nmos w=2u    l=1u    ng=1 m=24 rfmode=1  $ varactor unit, 1.7 uA each
xrep2   rep2    rep2    rep1   vss  sg13_lv_nmos w=2u    l=1u    ng=1 m=24 rfmode=1  $ as xrep3
xrep1   rep1    rep1    vss    vss  sg13_lv_nmos w=2u    l=1u    ng=1 m=24 rfmode=1  $ as xrep3

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

* Six equal units give vhold at 1/2 of vdd, 1.6 kOhm at vhold, and vamp at
* 2/3 of vdd. The vco's amplitude detector is biased at vhold and compares
* with a follower on vamp, so the regulated swing follows vdd.
* The top unit is 0.4 um short to make room for the 50 Ohm of the switch.
xsw     top     disable vdd    vdd  sg13_lv_pmos w=40u   l=0.13u ng=8  $ 50 Ohm, 10 mV drop
xrd1    top     upper   vss         rppd         w=2u    l=7.6u  b=0   $ unit less the switch
xrd2    upper   vamp    vss         rppd         w=2u    l=8u    b=0   $ unit, 1.07 kOhm
xrd3    vamp    vhold   vss         rppd         w=2u    l=8u    b=0   $ unit
xrd4    vhold   lower   vss         rppd         w=2u    l=8u    b=0   $ unit
xrd5    lower   bottom  vss         rppd         w=2u    l=8u    b=0   $ unit
xrd6    bottom  vss     vss         rppd         w=2u    l=8u    b=0   $ unit

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwenable  enable   vss  20f
Cwpgate   pgate    vss  10f
Cwngate   ngate    vss  3f
Cwsource  source   vss  2f
Cwkick    kick     vss  1f
Cwdisable disable  vss  5f
Cwvco     ib_vco   vss  30f
Cwcml     ib_cml   vss  30f
Cwcp      ib_cp    vss  30f
Cwfrac    ib_frac  vss  30f
Cwhold    vhold    vss  30f
Cwgate    vgate    vss  30f
Cwtop     top      vss  2f
Cwupper   upper    vss  1f
Cwrep2    rep2     vss  1f
Cwrep1    rep1     vss  1f
Cwvamp    vamp     vss  20f
Cwlower   lower    vss  1f
Cwbottom  bottom   vss  1f

.ends bias
