* ==============================================================================
* cml2cmos.sp            AC-coupled CML to CMOS converter
* ==============================================================================

.subckt cml2cmos inp inn out vdd vss

* ------------------------------------------------------------------------------
* Input coupling and self-biased inverters
* ------------------------------------------------------------------------------

* Each inverter is held at its own switching threshold by the feedback
* resistor, so the coupled signal is sliced at its mean and the duty cycle
* does not depend on the CML common mode or the corner.
xccp   inp   ga              cap_cmim w=7u l=7u                 $ 74 fF, passes about 80 % of the CML swing to the gate
xccn   inn   gb              cap_cmim w=7u l=7u                 $ matches xccp
xrfa   a1    ga    vss       rppd w=0.5u l=80u b=0              $ 41 kOhm, input corner well below 1.5 GHz
xrfb   b1    gb    vss       rppd w=0.5u l=80u b=0              $ matches xrfa

xmpa1  a1    ga    vdd   vdd sg13_lv_pmos w=6u    l=0.13u ng=2  $ twice the nMOS for a mid-rail threshold
xmna1  a1    ga    vss   vss sg13_lv_nmos w=3u    l=0.13u ng=1  $ gain-bandwidth for 2.3 GHz at slow
xmpb1  b1    gb    vdd   vdd sg13_lv_pmos w=6u    l=0.13u ng=2  $ matches xmpa1
xmnb1  b1    gb    vss   vss sg13_lv_nmos w=3u    l=0.13u ng=1  $ matches xmna1

* ------------------------------------------------------------------------------
* Second stage with cross-coupled keeper
* ------------------------------------------------------------------------------

xmpa2  a2    a1    vdd   vdd sg13_lv_pmos w=3u    l=0.13u ng=1  $ half the first stage, light load on a1
xmna2  a2    a1    vss   vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ half the pMOS
xmpb2  b2    b1    vdd   vdd sg13_lv_pmos w=3u    l=0.13u ng=1  $ matches xmpa2
xmnb2  b2    b1    vss   vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ matches xmna2

* The keeper pulls the two phases into opposition and cancels the skew left
* by the first stage. It must stay weak so that it never latches.
xmpka  a2    b2    vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ a sixth of the stage driver
xmnka  a2    b2    vss   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ a fifth of the stage driver
xmpkb  b2    a2    vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ matches xmpka
xmnkb  b2    a2    vss   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ matches xmnka

* ------------------------------------------------------------------------------
* Output driver and dummy
* ------------------------------------------------------------------------------

xmpa3  out   a2    vdd   vdd sg13_lv_pmos w=4u    l=0.13u ng=2  $ edges into the 10-20 fF of either next block
xmna3  out   a2    vss   vss sg13_lv_nmos w=2u    l=0.13u ng=1  $ half the pMOS
xmpb3  bd    b2    vdd   vdd sg13_lv_pmos w=4u    l=0.13u ng=2  $ dummy, keeps the b phase loaded as the a phase
xmnb3  bd    b2    vss   vss sg13_lv_nmos w=2u    l=0.13u ng=1  $ dummy

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwga   ga    vss   1f
Cwgb   gb    vss   1f
Cwa1   a1    vss   1f
Cwb1   b1    vss   1f
Cwa2   a2    vss   1f
Cwb2   b2    vss   1f
Cwbd   bd    vss   1f
Cwout  out   vss   3f                                           $ 30 um towards the next block

.ends cml2cmos
