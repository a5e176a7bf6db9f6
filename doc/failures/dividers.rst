==============================
Divider chain: design failures
==============================

Each entry gives the symptom, its cause, the fix and the run that showed it.
The runs are the testbenches benches/blocks/div2cml.sp, div2tspc.sp, div8.sp
and divchain.sp, or earlier sizing decks with the same tank stand-in (0.9 V
differential peak through 100 Ohm a side) and 10 fF on each divider output,
at the named corner. Slow and cold is ss 1.14 V -40 C, fast and hot is ff
1.14 V 125 C. Slow with fast passives is ss 1.14 V 125 C with the bcs
resistors and capacitors.

1. CML divider sat at its balanced point
========================================

The first div2cml had 6 um clock pairs, 12 um data pairs, 8 um hold pairs,
358 Ohm loads, tails 12 times the 0.2 um diode and the clock gates biased at
0.79 vdd. At typical and 4 GHz the I and Q outputs stayed at the balanced
point with less than 1 mV of differential ripple (first chain deck, 25 ns). The tail drain sat at 0.17 V, where the mirror gave about
0.9 mA instead of 1.2 mA, and the hold pair had a loop gain gm R close to 1,
so the latches could not regenerate. The clock bias was raised to about
0.86 vdd, the tails to 16 fingers a diode finger and the hold pairs and loads
were enlarged.

2. Slow corner failed below the self-oscillation band
=====================================================

With the clock bias at 0.82 vdd, 12 um hold pairs and 424 Ohm loads the
divider worked at slow with 4.6 GHz in but ran free at 2.42 GHz with 3.5 GHz
in (sizing deck, 0.9 V input). With the bias at 0.86 vdd and 16 um hold pairs
it divided at 3.5 GHz but failed again at 3.0 GHz with a 0.8 V input. The
divider ran free near 3 GHz out, so its sensitivity dip sat near 6 GHz in,
with too little hold gain below it. The loads were raised to 490 Ohm, after
which slow divided from 3.0 to 6.0 GHz with 0.8 V in. Entry 4 raised them
again.

3. Input capacitance above 15 fF
================================

With 8 um clock pairs and 37 fF coupling capacitors the tank saw 16.8 fF a
side in AC analysis and 16.7 fF from the fundamental of the transient input
current (typical, 4 GHz). The clock pairs were cut to 6 um. The divider then
needed the 37 fF coupling capacitor to keep dividing at slow with 0.6 V of
differential input at 3.5 GHz, and the input came to 14.3 fF in the sizing
deck. The final block with wire loads reads 15.2 fF (AC) and 14.6 fF
(transient) at typical.

4. No division at 3.5 GHz with hot, low resistors
=================================================

The div2cml testbench at slow with fast passives and at fast and hot gave no
division at 3.5 GHz (differential swing under 15 mV) and only 0.45 V and
0.63 V of differential swing at 4.0 GHz. At 125 C and bcs the rppd loads are
lowest, and the hold-pair loop gain fell below 1. The hold pairs were widened
from 16 um to 24 um and the loads lengthened to 4.2 um (580 Ohm at typical).
Both corners then divided from 3.0 to 5.2 GHz, and slow divided up to 5.6 GHz.

5. Converter too slow at 2.3 GHz
================================

The first cml2cmos had a 2/1 um self-biased first stage with 24 fF coupling
capacitors. In the div2cml testbench at slow with 4.6 GHz in, the I converter
gave 87 % duty cycle and the Q converter gave no valid measurement, and at
4.0 GHz its delay was 265 to 275 ps. In the first chain deck at slow the
first-stage output moved slowly between 0.3 and 0.9 V, because the stage had
too little current for its load. The first stage is now 6/3 um, the second stage 3/1.5 um and the
coupling capacitors 74 fF, which gives 50.0 to 52.9 % duty cycle at every
corner and crossing run, from 3.5 to 4.6 GHz in.

6. Operating point failed with div8 out of restart
==================================================

The div2tspc testbench with the div8 rst input tied low stopped at the
operating point ("timestep too small") at slow and cold, at every clock
frequency. The same blocks converged in the chain testbench, where rst is
high at the start. The div2tspc testbench now holds rst high for the first
nanosecond, and it then converges and divides at slow and cold.
