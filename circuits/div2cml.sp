* ==============================================================================
* div2cml.sp             CML master-slave divide-by-2, I and Q outputs
* ==============================================================================

.subckt div2cml tankp tankn ip in qp qn ibias vdd vss

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------

* tank coupling
xccp   tankp ckp             cap_cmim w=5u l=5u                  $ 37 fF, the tank sees about 15 fF with the clock gates
xccn   tankn ckn             cap_cmim w=5u l=5u                  $ matches xccp

* The clock gates sit near 0.86 vdd so that the tail keeps about 0.15 V of
* drain headroom at the clock crossing. The gates peak above vdd, but the
* channel stays near the tail node, so the oxide sees less than vdd.
xrbt   vdd   vb    vss       rppd w=0.5u l=8u b=0                $ 4.3 kOhm, top of the 0.86 vdd divider
xrbb   vb    vss   vss       rppd w=0.5u l=52u b=0               $ 27 kOhm, divider current about 40 uA
xcvb   vb    vss             cap_cmim w=10u l=10u                $ 150 fF, keeps the two gate feeds apart at 4 GHz
xrbp   vb    ckp   vss       rppd w=0.5u l=20u b=0               $ 10 kOhm, high-pass corner near 250 MHz
xrbn   vb    ckn   vss       rppd w=0.5u l=20u b=0               $ matches xrbp

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------

* The tails run at 0.15-0.2 V of drain, where the mirror gives only about
* three quarters of its ratio, so 16 fingers a diode finger give 1.2 mA.
xmd    ibias ibias vss   vss sg13_lv_nmos w=4u    l=0.2u  ng=2   $ 100 uA diode, 2 um fingers
xmtm   tm    ibias vss   vss sg13_lv_nmos w=64u   l=0.2u  ng=32  $ 1.2 mA master tail
xmts   ts    ibias vss   vss sg13_lv_nmos w=64u   l=0.2u  ng=32  $ 1.2 mA slave tail

* ------------------------------------------------------------------------------
* Master latch, tracks while tankp is high
* ------------------------------------------------------------------------------

xmcm1  mtr   ckp   tm    vss sg13_lv_nmos w=6u    l=0.13u ng=3   $ clock pair, set by the 15 fF input limit
xmcm2  mho   ckn   tm    vss sg13_lv_nmos w=6u    l=0.13u ng=3   $ matches xmcm1
xmmt1  in    qn    mtr   vss sg13_lv_nmos w=12u   l=0.13u ng=6   $ data pair, leaves 0.2 V for the clock pair
xmmt2  ip    qp    mtr   vss sg13_lv_nmos w=12u   l=0.13u ng=6   $ matches xmmt1
xmmh1  in    ip    mho   vss sg13_lv_nmos w=24u   l=0.13u ng=12  $ hold pair, loop gain above 1 with hot low resistors
xmmh2  ip    in    mho   vss sg13_lv_nmos w=24u   l=0.13u ng=12  $ matches xmmh1
xrmp   vdd   ip    vss       rppd w=2u l=4.2u b=0                $ 580 Ohm, 0.4-0.7 V single-ended swing
xrmn   vdd   in    vss       rppd w=2u l=4.2u b=0                $ matches xrmp

* ------------------------------------------------------------------------------
* Slave latch, tracks while tankn is high
* ------------------------------------------------------------------------------

xmcs1  str   ckn   ts    vss sg13_lv_nmos w=6u    l=0.13u ng=3   $ as xmcm1
xmcs2  sho   ckp   ts    vss sg13_lv_nmos w=6u    l=0.13u ng=3   $ as xmcm1
xmst1  qn    ip    str   vss sg13_lv_nmos w=12u   l=0.13u ng=6   $ as xmmt1
xmst2  qp    in    str   vss sg13_lv_nmos w=12u   l=0.13u ng=6   $ as xmmt1
xmsh1  qn    qp    sho   vss sg13_lv_nmos w=24u   l=0.13u ng=12  $ as xmmh1
xmsh2  qp    qn    sho   vss sg13_lv_nmos w=24u   l=0.13u ng=12  $ as xmmh1
xrsp   vdd   qp    vss       rppd w=2u l=4.2u b=0                $ as xrmp
xrsn   vdd   qn    vss       rppd w=2u l=4.2u b=0                $ as xrmp

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwckp  ckp   vss   2f                                            $ 20 um from the coupling cap to both clock pairs
Cwckn  ckn   vss   2f
Cwvb   vb    vss   2f
Cwib   ibias vss   1f
Cwtm   tm    vss   1f
Cwts   ts    vss   1f
Cwmtr  mtr   vss   1f
Cwmho  mho   vss   1f
Cwstr  str   vss   1f
Cwsho  sho   vss   1f
Cwip   ip    vss   4f                                            $ 40 um to the slave and the I converter
Cwin   in    vss   4f
Cwqp   qp    vss   4f                                            $ 40 um to the master and the Q converter
Cwqn   qn    vss   4f

.ends div2cml
