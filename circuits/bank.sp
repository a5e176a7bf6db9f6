* ==============================================================================
* bank.sp                4-bit switched MIM bank of the tank
* ==============================================================================

.subckt bank tankp tankn band0 band1 band2 band3 vdd vss

* Each cell is a MIM pair with two switches meeting at a common node. The
* switch drains follow the inverted bit through their resistors, so an off
* cell rests near 0.8 vdd and its drains cannot swing below ground.

* ------------------------------------------------------------------------------
* Off-drain level
* ------------------------------------------------------------------------------

* The inverters pull up to vrest rather than vdd. An off drain swings about
* 0.45 V either side of its rest level, which at vdd would peak above the
* kit's 1.6 V rating at 1.26 V. A ratio of vdd keeps the trough near 0.45 V
* at 1.14 V as well.
xrrest   vdd     vrest   vss          rppd w=0.5u l=40u b=0            $ 20 kOhm, one unit above
xrrest1  vrest   rest1   vss          rppd w=0.5u l=40u b=0            $ four units below, vrest 0.8 vdd
xrrest2  rest1   rest2   vss          rppd w=0.5u l=40u b=0            $ unit
xrrest3  rest2   rest3   vss          rppd w=0.5u l=40u b=0            $ unit
xrrest4  rest3   vss     vss          rppd w=0.5u l=40u b=0            $ unit

* ------------------------------------------------------------------------------
* Bit 0, 1 unit
* ------------------------------------------------------------------------------

xinv0p   bitb0   band0   vrest   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ twice the nMOS
xinv0n   bitb0   band0   vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum, drives two 20 kOhm loads

xcp0     tankp   dp0     cap_cmim w=7.7u l=7.7u                $ 89 fF, one unit, 1.2 % of 4.0 GHz
xcn0     tankn   dn0     cap_cmim w=7.7u l=7.7u                $ matches xcp0
xsp0     dp0     g0      s0      vss  sg13_lv_nmos w=40u   l=0.13u ng=8   $ 16 Ohm on, Q about 27 with the unit MIM at 4 GHz
xsn0     dn0     g0      s0      vss  sg13_lv_nmos w=40u   l=0.13u ng=8   $ matches xsp0

xrg0     band0   g0      vss          rppd w=0.5u l=40u b=0            $ 20 kOhm, lets the gate follow the drains
xrs0     s0      vss     vss          rppd w=0.5u l=20u b=0            $ 10 kOhm, holds the off common node at 0 V
xrdp0    dp0     bitb0   vss          rppd w=0.5u l=40u b=0            $ 20 kOhm, under 1 % of the tank loss a drain
xrdn0    dn0     bitb0   vss          rppd w=0.5u l=40u b=0            $ matches xrdp0

* ------------------------------------------------------------------------------
* Bit 1, 2 units
* ------------------------------------------------------------------------------

xinv1p   bitb1   band1   vrest   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ as bit 0
xinv1n   bitb1   band1   vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ as bit 0

xcp1     tankp   dp1     cap_cmim w=15.4u l=7.7u               $ 178 fF, 2 units
xcn1     tankn   dn1     cap_cmim w=15.4u l=7.7u               $ matches xcp1
xsp1     dp1     g1      s1      vss  sg13_lv_nmos w=80u   l=0.13u ng=16  $ 2 x bit 0
xsn1     dn1     g1      s1      vss  sg13_lv_nmos w=80u   l=0.13u ng=16  $ matches xsp1

xrg1     band1   g1      vss          rppd w=0.5u l=40u b=0            $ as bit 0
xrs1     s1      vss     vss          rppd w=0.5u l=20u b=0            $ as bit 0
xrdp1    dp1     bitb1   vss          rppd w=0.5u l=40u b=0            $ as bit 0
xrdn1    dn1     bitb1   vss          rppd w=0.5u l=40u b=0            $ matches xrdp1

* ------------------------------------------------------------------------------
* Bit 2, 4 units
* ------------------------------------------------------------------------------

xinv2p   bitb2   band2   vrest   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ as bit 0
xinv2n   bitb2   band2   vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ as bit 0

xcp2     tankp   dp2     cap_cmim w=15.4u l=15.4u              $ 356 fF, 4 units
xcn2     tankn   dn2     cap_cmim w=15.4u l=15.4u              $ matches xcp2
xsp2     dp2     g2      s2      vss  sg13_lv_nmos w=160u  l=0.13u ng=32  $ 4 x bit 0
xsn2     dn2     g2      s2      vss  sg13_lv_nmos w=160u  l=0.13u ng=32  $ matches xsp2

xrg2     band2   g2      vss          rppd w=0.5u l=40u b=0            $ as bit 0
xrs2     s2      vss     vss          rppd w=0.5u l=20u b=0            $ as bit 0
xrdp2    dp2     bitb2   vss          rppd w=0.5u l=40u b=0            $ as bit 0
xrdn2    dn2     bitb2   vss          rppd w=0.5u l=40u b=0            $ matches xrdp2

* ------------------------------------------------------------------------------
* Bit 3, 8 units
* ------------------------------------------------------------------------------

xinv3p   bitb3   band3   vrest   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ as bit 0
xinv3n   bitb3   band3   vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ as bit 0

xcp3     tankp   dp3     cap_cmim w=30.8u l=15.4u              $ 711 fF, 8 units
xcn3     tankn   dn3     cap_cmim w=30.8u l=15.4u              $ matches xcp3
xsp3     dp3     g3      s3      vss  sg13_lv_nmos w=320u  l=0.13u ng=64  $ 8 x bit 0
xsn3     dn3     g3      s3      vss  sg13_lv_nmos w=320u  l=0.13u ng=64  $ matches xsp3

xrg3     band3   g3      vss          rppd w=0.5u l=40u b=0            $ as bit 0
xrs3     s3      vss     vss          rppd w=0.5u l=20u b=0            $ as bit 0
xrdp3    dp3     bitb3   vss          rppd w=0.5u l=40u b=0            $ as bit 0
xrdn3    dn3     bitb3   vss          rppd w=0.5u l=40u b=0            $ matches xrdp3

.ends bank
