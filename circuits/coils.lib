* ==============================================================================
* coils.lib              pi models of the tank and trap coils
* ==============================================================================

* Each coil is a series L and R with an oxide capacitance and a substrate
* resistance to vss at either end. The kit has no inductor model, so these
* ideal elements stand for the drawn coils and stay outside every block.

* The series resistance is that of the aluminium top metal at 27 C with its
* temperature coefficient of +0.39 %/K (tc1 = 0.0039), so that the tank
* loss at 125 C is 1.38 times and at -40 C 0.74 times that at 27 C.

* ------------------------------------------------------------------------------
* Tank coil, 1.0 nH differential, Q 10.2 at 4.0 GHz
* ------------------------------------------------------------------------------

* drawn: 170 um outer, 2 turns of 10 um on TopMetal2 (octagon, 1.1 nH by the modified Wheeler formula)
.subckt coil_tank a b vss
l1      a       m       1.0n
r1      m       b       2.3 tc1=0.0039
coxa    a       sa      40f
rsuba   sa      vss     600
coxb    b       sb      40f
rsubb   sb      vss     600
.ends coil_tank

* ------------------------------------------------------------------------------
* pMOS trap, ptrap to vdd, 0.78 nH, Q 11.2 at 8.0 GHz
* ------------------------------------------------------------------------------

* resonates at 8.0 GHz with the 0.49 pF of ptrap at typical

* drawn: 115 um outer, 2 turns of 6 um on TopMetal2 (octagon, 0.77 nH by the modified Wheeler formula)
.subckt coil_trap_p a b vss
l1      a       m       0.78n
r1      m       b       2.9 tc1=0.0039
coxa    a       sa      15f
rsuba   sa      vss     800
coxb    b       sb      15f
rsubb   sb      vss     800
.ends coil_trap_p

* ------------------------------------------------------------------------------
* nMOS trap, ntrap to tail, 0.98 nH, Q 10.9 at 8.0 GHz
* ------------------------------------------------------------------------------

* resonates at 8.0 GHz with the 0.39 pF of ntrap at typical

* drawn: 135 um outer, 2 turns of 6 um on TopMetal2 (octagon, 0.98 nH by the modified Wheeler formula)
.subckt coil_trap_n a b vss
l1      a       m       0.98n
r1      m       b       3.35 tc1=0.0039
coxa    a       sa      18f
rsuba   sa      vss     800
coxb    b       sb      18f
rsubb   sb      vss     800
.ends coil_trap_n
