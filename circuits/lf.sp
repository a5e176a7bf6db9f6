* ==============================================================================
* lf.sp                  second-order passive loop filter
* ==============================================================================

.subckt lf vctrl c1 vss

* ------------------------------------------------------------------------------
* R1
* ------------------------------------------------------------------------------

* Seven units of the V/I resistor in cp, same width and orientation, so that
* Icp R1 is a resistor ratio times vhold.
xR1a    vctrl r1a   vss   rppd  w=2u     l=15u    b=0   $ unit, 1.97 kOhm
xR1b    r1a   r1b   vss   rppd  w=2u     l=15u    b=0   $ unit, 1.97 kOhm
xR1c    r1b   r1c   vss   rppd  w=2u     l=15u    b=0   $ unit, 1.97 kOhm
xR1d    r1c   r1d   vss   rppd  w=2u     l=15u    b=0   $ unit, 1.97 kOhm
xR1e    r1d   r1e   vss   rppd  w=2u     l=15u    b=0   $ unit, 1.97 kOhm
xR1f    r1e   r1f   vss   rppd  w=2u     l=15u    b=0   $ unit, 1.97 kOhm
xR1g    r1f   c1    vss   rppd  w=2u     l=15u    b=0   $ unit, 1.97 kOhm, 13.8 kOhm in all

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------

xC1a    c1    vss   cap_cmim    w=56.3u  l=56.3u        $ quarter of C1, 4.76 pF
xC1b    c1    vss   cap_cmim    w=56.3u  l=56.3u        $ quarter of C1, 4.76 pF
xC1c    c1    vss   cap_cmim    w=56.3u  l=56.3u        $ quarter of C1, 4.76 pF
xC1d    c1    vss   cap_cmim    w=56.3u  l=56.3u        $ quarter of C1, 19.0 pF in all

* C2 is cut to 0.3 pF because the varactor adds 0.25 to 0.6 pF on vctrl.
xC2     vctrl vss   cap_cmim    w=14.1u  l=14.1u        $ 0.30 pF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwvctrl vctrl vss   5f
Cwc1    c1    vss   12f
Cwr1a   r1a   vss   1f
Cwr1b   r1b   vss   1f
Cwr1c   r1c   vss   1f
Cwr1d   r1d   vss   1f
Cwr1e   r1e   vss   1f
Cwr1f   r1f   vss   1f

.ends lf
