* ==============================================================================
* vco.sp                 complementary LC core with traps and amplitude loop
* ==============================================================================

.subckt vco tankp tankn vctrl vgate ptrap ntrap tail ibias enable vhold vamp vdd vss

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

* Both pairs are wide because two gate drives and the tail share 1.14 V at
* slow with thresholds near 0.5 V. At 0.2 um the nMOS needs about 60 mV less
* gate drive than at 0.13 um, and the extra capacitance replaces tank MIM.
xmp1    tankp   tankn   ptrap   vdd  sg13_lv_pmos w=200u l=0.2u ng=40   $ twice the nMOS for equal drive
xmp2    tankn   tankp   ptrap   vdd  sg13_lv_pmos w=200u l=0.2u ng=40   $ matches xmp1
xmn1    tankp   tankn   ntrap   vss  sg13_lv_nmos w=100u l=0.2u ng=20   $ starts within 5 ns at ss 1.14 V -40 C in band 15
xmn2    tankn   tankp   ntrap   vss  sg13_lv_nmos w=100u l=0.2u ng=20   $ matches xmn1

xcfix   tankp   tankn   cap_cmim w=18u l=18u                            $ 0.49 pF, puts 4.0 GHz between bands 8 and 9 at typical

* ------------------------------------------------------------------------------
* Amplitude detector
* ------------------------------------------------------------------------------

* Two followers on the AC-coupled tank nodes charge pk to the peak of the
* swing less a gate-source voltage. The replica follower sits on vamp, one
* sixth of vdd above the followers' gate bias, and the loop brings pk to its
* level, so the swing is a fraction of vdd and the thresholds cancel. The
* replica's sink is 1.5 times the detector's, which cancels the temperature
* drift of the followers' rectified gate-source voltage.
xcdp    tankp   dgp     cap_cmim w=8u l=8u                              $ 96 fF, passes most of the swing to the follower's gate
xcdn    tankn   dgn     cap_cmim w=8u l=8u                              $ matches xcdp
xrdp    dgp     vhold   vss          rppd w=0.5u l=38u b=0              $ 20 kOhm, 2.4 ns with the gate, 0.6 % of the tank loss
xrdn    dgn     vhold   vss          rppd w=0.5u l=38u b=0              $ matches xrdp
xmdp    vdd     dgp     pk      vss  sg13_lv_nmos w=4u l=0.5u ng=1      $ small, the tank sees under 20 fF through xcdp
xmdn    vdd     dgn     pk      vss  sg13_lv_nmos w=4u l=0.5u ng=1      $ matches xmdp
xmdk    pk      ibias   vss     vss  sg13_lv_nmos w=1u l=2.8u ng=1 m=2  $ two 3.4 uA units, pk falls at 30 V/us
xcpk    pk      vss     cap_cmim w=12u l=12u                            $ 0.22 pF, 2 mV of ripple at 8 GHz

xmr     vdd     vamp    rep     vss  sg13_lv_nmos w=4u l=0.5u ng=1      $ matches one follower
xmrk    rep     ibias   vss     vss  sg13_lv_nmos w=1u l=2.8u ng=1 m=3  $ three units, 1.5 times the detector
xcrep   rep     vss     cap_cmim w=12u l=12u                            $ matches xcpk

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

* pk and rep sit at 0.2 to 0.5 V, so the pair is pMOS. Its output moves
* the tail gate, and the tail filter's capacitor is the dominant pole of the
* amplitude loop. At enable the swing is zero, rep lies above pk and the
* output starts at the rail, so the core starts with full tail current.
xmob    pb      ibias   vss     vss  sg13_lv_nmos w=1u l=2.8u ng=1 m=8  $ eight units, 28 uA
xmpb    pb      pb      vdd     vdd  sg13_lv_pmos w=4u l=1u ng=1        $ mirror input
xmot    ot      pb      vdd     vdd  sg13_lv_pmos w=8u l=1u ng=2        $ 42 uA pair tail at typical
xmpa    da      rep     ot      vdd  sg13_lv_pmos w=8u l=0.5u ng=1      $ leaves 0.19 V to the tail at slow and cold
xmpo    amp     pk      ot      vdd  sg13_lv_pmos w=8u l=0.5u ng=1      $ matches xmpa
xmla    da      da      vss     vss  sg13_lv_nmos w=2u l=1u ng=1        $ mirror load
xmlb    amp     da      vss     vss  sg13_lv_nmos w=2u l=1u ng=1        $ matches xmla

* off state
xinvn   disable enable  vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum logic
xinvp   disable enable  vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ twice the nMOS for mobility
xoff    amp     disable vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ holds the tail off with the bias

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------

xmref   ibias   ibias   vss     vss  sg13_lv_nmos w=8u   l=0.35u ng=2   $ 100 uA diode, sets the loop's units
xrflt   amp     nbias   vss          rppd w=1u l=7.7u b=0               $ 2 kOhm, a zero near 33 MHz with xcflt
xcflt   nbias   vss     cap_cmim w=40u l=40u                            $ 2.4 pF, the loop's dominant pole
xmtail  tail    nbias   vss     vss  sg13_lv_nmos w=312u l=0.35u ng=78  $ the loop sets 2 to 5 mA over corners and bands

xctail  tail    vss     cap_cmim w=60u l=60u                            $ 5.4 pF, shorts tail noise and the trap foot
xcdec   vdd     vss     cap_cmim w=60u l=60u                            $ 5.4 pF, AC ground for the pMOS trap foot

* ------------------------------------------------------------------------------
* Varactor
* ------------------------------------------------------------------------------

* Each varactor is 15 separate 2/1 um devices. The kit's RF model lumps about
* 40 Ohm of gate resistance into every instance whatever its width, so one
* wide device would have a Q of 2 to 5. The long channel keeps the overlap
* capacitance on vctrl small against the tuning part.
xccp    tankp   gp      cap_cmim w=37u l=37u                            $ 2.1 pF, four times the varactor maximum
xccn    tankn   gn      cap_cmim w=37u l=37u                            $ matches xccp
xrgp    gp      vgate   vss          rppd w=1u l=7.7u b=0               $ 2 kOhm, 5 ns gate time constant, about 4 % of the tank loss
xrgn    gn      vgate   vss          rppd w=1u l=7.7u b=0               $ matches xrgp
xmvp    vctrl   gp      vctrl   vss  sg13_lv_nmos w=2u l=1u ng=1 m=15 rfmode=1  $ Kv 360 to 380 MHz/V at lock at typical
xmvn    vctrl   gn      vctrl   vss  sg13_lv_nmos w=2u l=1u ng=1 m=15 rfmode=1  $ matches xmvp

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwtankp tankp   vss     20f
Cwtankn tankn   vss     20f
Cwptrap ptrap   vss     5f
Cwntrap ntrap   vss     5f
Cwtail  tail    vss     5f
Cwvctrl vctrl   vss     10f
Cwvgate vgate   vss     5f
Cwgp    gp      vss     2f
Cwgn    gn      vss     2f
Cwibias ibias   vss     3f
Cwnbias nbias   vss     3f
Cwdgp   dgp     vss     2f
Cwdgn   dgn     vss     2f
Cwpk    pk      vss     3f
Cwrep   rep     vss     3f
Cwpb    pb      vss     2f
Cwot    ot      vss     2f
Cwda    da      vss     2f
Cwamp   amp     vss     3f
Cwvhold vhold   vss     10f
Cwvamp  vamp    vss     10f
Cwen    enable  vss     5f
Cwdis   disable vss     1f

.ends vco
