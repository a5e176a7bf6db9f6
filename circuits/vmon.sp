* ==============================================================================
* vmon.sp                window comparator on vctrl
* ==============================================================================

.subckt vmon vctrl vlow vhigh enable vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

xEn     disable enable vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ minimum logic
xEp     disable enable vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u ng=1  $ 2.4x n
xEsw    top   disable vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u ng=1  $ 2 kOhm against 150 kOhm, 0.2 % of the taps

* ------------------------------------------------------------------------------
* Thresholds
* ------------------------------------------------------------------------------

* The thresholds are fixed fractions of the supply, 0.267 and 0.765 of vdd,
* so they follow vdd but neither the process nor the temperature. The high
* one sits 60 mV above 0.85 V at typ so that it still clears 0.85 V at 1.14 V.
xRt     top   refh  vss   rppd                w=0.5u  l=70.7u b=0  $ 36 kOhm
xRm     refh  refl  vss   rppd                w=0.5u  l=149.8u b=0 $ 77 kOhm
xRb     refl  vss   vss   rppd                w=0.5u  l=80.3u b=0  $ 41 kOhm, 7.7 uA in all

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* About 6 uA from (vdd - vgs) over 100 kOhm; the comparators only need it
* for speed, so its spread does not move the thresholds.
xBr     top   vbn   vss   rppd                w=0.5u  l=192u  b=0  $ 100 kOhm
xBn     vbn   vbn   vss   vss  sg13_lv_nmos  w=1u    l=2u    ng=1  $ diode, long for matching to the tails
xBm     vbp   vbn   vss   vss  sg13_lv_nmos  w=1u    l=2u    ng=1  $ 1:1 into the p diode
xBp     vbp   vbp   vdd   vdd  sg13_lv_pmos  w=2u    l=2u    ng=1  $ diode for the p tails and loads
xBoffn  vbn   disable vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ holds the n bias off
xBoffp  vbp   enable vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u ng=1  $ holds the p bias off

* ------------------------------------------------------------------------------
* Low comparator, p input pair
* ------------------------------------------------------------------------------

* vctrl drives the side with the mirror diode, whose drain barely moves, so
* little charge couples back into the filter.
xLt     lt    vbp   vdd   vdd  sg13_lv_pmos  w=2u    l=2u    ng=1  $ 6 uA tail
xL1     ld    vctrl lt    vdd  sg13_lv_pmos  w=4u    l=0.5u  ng=1  $ 2 um2, about 1.6 mV offset
xL2     lo    refl  lt    vdd  sg13_lv_pmos  w=4u    l=0.5u  ng=1  $ same as xL1
xLm1    ld    ld    vss   vss  sg13_lv_nmos  w=1u    l=1u    ng=1  $ mirror diode
xLm2    lo    ld    vss   vss  sg13_lv_nmos  w=1u    l=1u    ng=1  $ same as xLm1
* second stage at the mirror's current density, so no systematic offset
xLa     la    lo    vss   vss  sg13_lv_nmos  w=2u    l=1u    ng=2  $ twice xLm2, the whole tail current
xLl     la    vbp   vdd   vdd  sg13_lv_pmos  w=2u    l=2u    ng=1  $ copy of the tail
xLin    lab   la    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ minimum logic
xLip    lab   la    vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u ng=1  $ 2.4x n
* vlow = la and enable
xLn1    vlow  lab   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ NOR, minimum logic
xLn2    vlow  disable vss vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ same as xLn1
xLp1    vlow  lab   lnor  vdd  sg13_lv_pmos  w=2.4u  l=0.13u ng=1  $ stack of two, 4.8x n
xLp2    lnor  disable vdd vdd  sg13_lv_pmos  w=2.4u  l=0.13u ng=1  $ same as xLp1

* ------------------------------------------------------------------------------
* High comparator, n input pair
* ------------------------------------------------------------------------------

xHt     ht    vbn   vss   vss  sg13_lv_nmos  w=1u    l=2u    ng=1  $ 6 uA tail
xH1     hd    vctrl ht    vss  sg13_lv_nmos  w=4u    l=0.5u  ng=1  $ 2 um2, about 2.8 mV offset
xH2     ho    refh  ht    vss  sg13_lv_nmos  w=4u    l=0.5u  ng=1  $ same as xH1
xHm1    hd    hd    vdd   vdd  sg13_lv_pmos  w=2u    l=1u    ng=1  $ mirror diode
xHm2    ho    hd    vdd   vdd  sg13_lv_pmos  w=2u    l=1u    ng=1  $ same as xHm1
xHa     ha    ho    vdd   vdd  sg13_lv_pmos  w=4u    l=1u    ng=2  $ twice xHm2
xHl     ha    vbn   vss   vss  sg13_lv_nmos  w=1u    l=2u    ng=1  $ copy of the tail
* vhigh = not ha and enable
xHn1    vhigh ha    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ NOR, minimum logic
xHn2    vhigh disable vss vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ same as xHn1
xHp1    vhigh ha    hnor  vdd  sg13_lv_pmos  w=2.4u  l=0.13u ng=1  $ stack of two, 4.8x n
xHp2    hnor  disable vdd vdd  sg13_lv_pmos  w=2.4u  l=0.13u ng=1  $ same as xHp1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwvctrl vctrl vss   5f
Cwvlow  vlow  vss   5f
Cwvhigh vhigh vss   5f
Cwen    enable vss  5f
Cwdis   disable vss 2f
Cwtop   top   vss   2f
Cwrefh  refh  vss   3f
Cwrefl  refl  vss   3f
Cwvbn   vbn   vss   3f
Cwvbp   vbp   vss   3f
Cwlt    lt    vss   1f
Cwld    ld    vss   1f
Cwlo    lo    vss   1f
Cwla    la    vss   1f
Cwlab   lab   vss   1f
Cwlnor  lnor  vss   1f
Cwht    ht    vss   1f
Cwhd    hd    vss   1f
Cwho    ho    vss   1f
Cwha    ha    vss   1f
Cwhnor  hnor  vss   1f

.ends vmon
