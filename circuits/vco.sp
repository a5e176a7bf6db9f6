* ==============================================================================
* vco.sp                 complementary LC core with second-harmonic traps
* ==============================================================================

.subckt vco tankp tankn vctrl vgate ptrap ntrap tail ibias vdd vss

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

xcfix   tankp   tankn   cap_cmim w=18u l=18u                            $ 0.49 pF, puts 4.0 GHz between bands 7 and 8

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------

xmref   ibias   ibias   vss     vss  sg13_lv_nmos w=8u   l=0.35u ng=2   $ 100 uA diode, 4 um fingers
xrflt   ibias   nbias   vss          rppd w=1u l=7.7u b=0               $ 2 kOhm, 3 ns time constant so the tail settles at start-up
xcflt   nbias   vss     cap_cmim w=15u l=15u                            $ 0.34 pF with the tail gate, pole near 60 MHz
xmtail  tail    nbias   vss     vss  sg13_lv_nmos w=312u l=0.35u ng=78  $ 39 diodes, 3.5 mA with 0.22 V of drain left when oscillating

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
xmvp    vctrl   gp      vctrl   vss  sg13_lv_nmos w=2u l=1u ng=1 m=15 rfmode=1  $ Kv near 330 MHz/V at 0.6 V and 4.0 GHz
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

.ends vco
