* ==============================================================================
* vco.sp                 complementary LC core with traps and amplitude loop
* ==============================================================================

.subckt vco tankp tankn vctrl vgate ptrap ntrap tail ibias enable amp_fast vhold vamp vdd vss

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

xcfix   tankp   tankn   cap_cmim w=17.95u l=17.95u                      $ 0.49 pF less div23cml's input, 4.0 GHz between bands 8 and 9 at typical

* ------------------------------------------------------------------------------
* Amplitude detector
* ------------------------------------------------------------------------------

* Two followers on the AC-coupled tank nodes charge pk to the peak of the
* swing less a gate-source voltage. The replica follower sits on vamp, one
* sixth of vdd above the followers' gate bias, and the loop brings pk to its
* level, so the swing is a fraction of vdd and the thresholds cancel. The
* replica's sink is 7/6 of the detector's, which cancels the temperature
* drift of the followers' rectified gate-source voltage at this current.
xcdp    tankp   dgp     cap_cmim w=8u l=8u                              $ 96 fF, passes most of the swing to the follower's gate
xcdn    tankn   dgn     cap_cmim w=8u l=8u                              $ matches xcdp
xrdp    dgp     vhold   vss          rppd w=0.5u l=38u b=0              $ 20 kOhm, 2.4 ns with the gate, 0.6 % of the tank loss
xrdn    dgn     vhold   vss          rppd w=0.5u l=38u b=0              $ matches xrdp
xmdp    vdd     dgp     pk      vss  sg13_lv_nmos w=4u l=0.5u ng=1      $ small, the tank sees under 20 fF through xcdp
xmdn    vdd     dgn     pk      vss  sg13_lv_nmos w=4u l=0.5u ng=1      $ matches xmdp
xmdk    pk      ibias   vss     vss  sg13_lv_nmos w=1u l=2.8u ng=1 m=6  $ six 3.4 uA units, pk settles within 2 ns
xcpk    pk      vss     cap_cmim w=12u l=12u                            $ 0.22 pF, about 5 mV of ripple at 8 GHz

xmr     vdd     vamp    rep     vss  sg13_lv_nmos w=4u l=0.5u ng=1      $ matches one follower
xmrk    rep     ibias   vss     vss  sg13_lv_nmos w=1u l=2.8u ng=1 m=7  $ seven units, 7/6 of the detector
xcrep   rep     vss     cap_cmim w=12u l=12u                            $ matches xcpk

* ------------------------------------------------------------------------------
* Narrow transconductor
* ------------------------------------------------------------------------------

* The loop's crossover lies near 20 kHz, far below the offsets where the
* core's phase noise counts, so the transconductor's own noise is integrated
* on the tail-gate capacitor. The pair runs in weak inversion, where it gives
* the most transconductance for its noise, and the long mirror runs near
* strong inversion, where it adds the least. The loop rests where the output
* current is zero, up to about 2 mV of pk from pk = rep as the gate moves
* away from the mirror's own level. At enable the swing is zero, rep lies
* above pk and the pair sources its whole tail current.
xmnr    pn      nbias   rsr     vss  sg13_lv_nmos w=2u l=0.35u ng=1     $ tail replica, its current rises with the gate
xrsr    rsr     vss     vss          rppd w=0.5u l=80u b=0              $ 42 kOhm, sets the replica to 2 to 4 uA
xmnf    pn      ibias   vss     vss  sg13_lv_nmos w=0.3u l=6u ng=1      $ 0.2 uA floor, so the loop never latches off
xmnd    pn      pn      vdd     vdd  sg13_lv_pmos w=2u l=4u ng=1 m=11   $ eleven units, so the tail is an eleventh
xmnt    on      pn      vdd     vdd  sg13_lv_pmos w=2u l=4u ng=1        $ about 280 nA pair tail at typical
xmna    dn      rep     on      vdd  sg13_lv_pmos w=8u l=2u ng=1        $ weak inversion, about 4.1 uS at typical
xmnb    nbias   pk      on      vdd  sg13_lv_pmos w=8u l=2u ng=1        $ matches xmna
xmnla   dn      dn      vss     vss  sg13_lv_nmos w=1u l=40u ng=1       $ near strong inversion, low noise
xmnlb   nbias   dn      vss     vss  sg13_lv_nmos w=1u l=40u ng=1       $ matches xmnla

* ------------------------------------------------------------------------------
* Boost transconductor
* ------------------------------------------------------------------------------

* While amp_fast is high a second pair with 450 uA of tail drives the same
* gate, so the loop settles within a few hundred nanoseconds. Both pair
* currents are folded into nMOS diodes and mirrored to the gate, the pull-up
* through a pMOS mirror, because at enable pk sits 0.2 V below rep and a
* pair drain tied to the gate could not raise it past pk plus a gate-source
* voltage. Off, each output is cut from the gate by a switch whose far side
* is pulled past the gate's level, which keeps the off switch reverse
* biased. An output pair left on the gate leaked 72 nA into it at 125 C,
* more than the narrow pair's whole tail.
xinvfn  fastb   amp_fast vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum logic
xinvfp  fastb   amp_fast vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ twice the nMOS for mobility
xmbr    pb      ibias   sb      vss  sg13_lv_nmos w=36u l=0.35u ng=9    $ 4.5 times xmref, 450 uA
xmbs    sb      amp_fast vss    vss  sg13_lv_nmos w=30u l=0.13u ng=6    $ switch, 25 mV drop
xmbd    pb      pb      vdd     vdd  sg13_lv_pmos w=90u l=0.35u ng=9    $ mirror input
xmbu    pb      amp_fast vdd    vdd  sg13_lv_pmos w=1u  l=0.13u ng=1    $ holds the tail off
xmbt    ob      pb      vdd     vdd  sg13_lv_pmos w=90u l=0.35u ng=9    $ 450 uA pair tail, the gate rises at 3 V/us or more
xmba    da      rep     ob      vdd  sg13_lv_pmos w=120u l=0.5u ng=12   $ low overdrive, headroom for the tail
xmbb    db      pk      ob      vdd  sg13_lv_pmos w=120u l=0.5u ng=12   $ matches xmba

* pull-down from the rep side, pull-up from the pk side
* Each copy's drain is held near its diode's by a cascode, the pull-up's
* diode-connected and the pull-down's gated from pu, so the copies match
* where the gate runs. Simple mirrors left the boosted loop resting 10 to
* 15 mV of pk away from the narrow one. Below about 0.4 V of gate the
* pull-down's cascode nears triode, and at fast the boosted rest still sits
* about 1.8 mV of pk above the narrow one. The narrow pMOS mirror keeps pu
* low, which gives the cascodes that room.
xmbla   da      da      vss     vss  sg13_lv_nmos w=72u l=1u ng=12      $ diode, 0.35 V at 225 uA
xmblb   kb      da      vss     vss  sg13_lv_nmos w=72u l=1u ng=12      $ matches xmbla
xmblc   bn      pu      kb      vss  sg13_lv_nmos w=72u l=1u ng=12      $ cascode, holds kb near da
xmbka   db      db      vss     vss  sg13_lv_nmos w=72u l=1u ng=12      $ matches xmbla
xmbkb   kc      db      vss     vss  sg13_lv_nmos w=72u l=1u ng=12      $ matches xmbla
xmbkc   pu      pu      kc      vss  sg13_lv_nmos w=72u l=1u ng=12      $ diode cascode, holds kc near db
xmbpa   pu      pu      vdd     vdd  sg13_lv_pmos w=72u l=1u ng=6       $ pMOS mirror input, narrow so that pu sits low for the cascodes
xmbpb   bp      pu      vdd     vdd  sg13_lv_pmos w=72u l=1u ng=6       $ matches xmbpa

* off state of the boost
xmboa   da      fastb   vss     vss  sg13_lv_nmos w=1u  l=0.13u ng=1    $ holds the pull-down off
xmbob   db      fastb   vss     vss  sg13_lv_nmos w=1u  l=0.13u ng=1    $ holds the pull-up off
xmboc   pu      amp_fast vdd    vdd  sg13_lv_pmos w=1u  l=0.13u ng=1    $ holds the pMOS mirror off
xmbsp   nbias   fastb   bp      vdd  sg13_lv_pmos w=30u l=0.13u ng=6    $ output switch
xmbsn   nbias   amp_fast bn     vss  sg13_lv_nmos w=15u l=0.13u ng=3    $ output switch
xmbpd   bp      fastb   vss     vss  sg13_lv_nmos w=1u  l=0.13u ng=1    $ pulls the off side below the gate
xmbpu   bn      amp_fast vdd    vdd  sg13_lv_pmos w=1u  l=0.13u ng=1    $ pulls the off side above the gate

* off state
xinvn   disable enable  vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum logic
xinvp   disable enable  vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ twice the nMOS for mobility
xoff    nbias   disable vss     vss  sg13_lv_nmos w=0.5u l=10u ng=1     $ weak and long, at 1/1 um it leaked 25 nA at ff, 125 C

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------

xmref   ibias   ibias   vss     vss  sg13_lv_nmos w=8u   l=0.35u ng=2   $ 100 uA diode, sets the loop's units
xcg     nbias   vss     cap_cmim w=70u l=70u m=6                        $ 44 pF, with xcpre the narrow loop's integrator

* The tail gate starts near its running level, not from zero. While the vco
* is off xcpre charges to vdd apart from the gate, and at enable it shares
* that charge with xcg, which puts the gate at 0.28 of vdd (0.32 to 0.35 V)
* within nanoseconds, near or below the running level of every band.
xcpre   pre     vss     cap_cmim w=70u l=82u m=2                        $ 17 pF, 0.28 of the gate's capacitance
xmpre   pre     enable  vdd     vdd  sg13_lv_pmos w=1u l=4u ng=1        $ charges xcpre within 1 us while off, long for leakage
xmcon   nbias   enable  pre     vss  sg13_lv_nmos w=80u l=0.13u ng=16   $ joins xcpre to the gate when on, wide for its noise through xcpre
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
Cwpn    pn      vss     2f
Cwrsr   rsr     vss     1f
Cwpre   pre     vss     5f
Cwon    on      vss     2f
Cwdn    dn      vss     2f
Cwbp    bp      vss     3f
Cwbn    bn      vss     3f
Cwpb    pb      vss     5f
Cwob    ob      vss     5f
Cwdb    db      vss     5f
Cwda    da      vss     5f
Cwpu    pu      vss     5f
Cwkb    kb      vss     2f
Cwkc    kc      vss     2f
Cwfast  amp_fast vss    5f
Cwfastb fastb   vss     1f
Cwvhold vhold   vss     10f
Cwvamp  vamp    vss     10f
Cwen    enable  vss     5f
Cwdis   disable vss     1f

.ends vco
