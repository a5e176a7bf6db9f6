.. ==============================================================================
.. pump.rst               design failures of the pfd, pump and filter
.. ==============================================================================

Phase detector, charge pump and loop filter: design failures
============================================================

Each note gives the symptom, its cause, the fix and the run that showed it.
Runs are transients of pfd, cp and lf with ref and fb from two-inverter kit
buffers, as in the pump bench (benches/blocks/pump.sp), unless stated.

1. Reset stuck high
-------------------

The first reset path held rst high from the operating point on, so up and dn
never rose (typ, zero offset). The NOR of yu and yd was followed by three
inverters, an odd count, so rst was the inverse of the AND of up and dn and
latched the flip-flops in reset. The inverter count was corrected, and the
path was later cut down to the NOR alone (note 2).

2. Reset pulse too wide and too corner dependent
------------------------------------------------

With a NAND, three inverters and a 4.7 kOhm, 14 fF RC in the reset loop, the
up pulse at zero offset was 509 ps at typ, 700 ps at slow and 370 ps at fast.
Gate delays dominated the loop, and they spread 1.9 to 1 between slow and fast
(the gate-only loop measured 180, 249 and 127 ps), while the window of 150 to
250 ps allows 1.67 to 1. With the NOR driving the reset gates through a
1.6 kOhm resistor, a 14 fF cap_cmim on the reset node made the spread worse
(263, 371 and 187 ps), because the slow ramp on the reset gates stretched the
discharge of xu. The loop was reduced to the NOR, the resistor
and the reset gates, with a strong NOR so that the RC carries most of the
delay, and without the capacitor. The spread fell to about 1.5 to 1.

3. Enable devices in series with the pump output
------------------------------------------------

With pump_en as series pMOS and nMOS devices between the switches and vctrl,
and 4 um and 2 um switches, pu rose to 1.03 V during a pulse at typ, the up
source left saturation and its gate was kicked by 9 mV. The net charge at
zero offset was -4.8 fC, a static phase error of about 31 ps. The enable
devices were taken out of the output path (note 11 gives their final place),
the switches were widened to 12 um and 6 um, and the dummy path got the same
resistance as the vctrl path. The charge at zero offset fell to -2.4 fC.

4. Break-before-make steering
-----------------------------

With symmetric output drivers the steering pairs crossed near mid-supply,
where both switches of a pair are off. pu jumped by 0.24 V and nd by 0.18 V at
every edge, and the charge at zero offset was -2.4 fC at typ, -6.7 fC at slow
and -1.3 fC at fast. The last driver stages were skewed, falling fast for the
pMOS pair and rising fast for the nMOS pair, so that every pump current is
steered by a fast edge with make before break. The jumps fell below 60 mV and
the charge at zero offset to 0.1 to 0.7 fC at the three corners.

5. Pump gain near lock above the pump current
---------------------------------------------

The charge per cycle rose by 206 uA x offset within 10 ps of lock at typ, but
by 155 uA x offset beyond 200 ps, a gain 1.3 to 1.5 times higher near lock at
the three corners. The pump driven by ideal pulses gave 149 uA and 147 uA, so
the cause was in the pfd. The NOR output coupled back into whichever of yu and
yd fell last and delayed the output of that side, and the small pre-drivers
made the output widths depend on the pulse width. The output drivers now
take a copy of yu (yo) that carries no NOR, and the pre-drivers were doubled.
The ratio is 1.09 to 1.19 at the five corners run.

6. Pump current above 150 uA at typ
-----------------------------------

After the switches were widened, Icp was 155 uA at typ (cp_dc.sp), because nd
now sits 0.1 to 0.4 V above the drain of the sink reference diode and the
long-channel sink still has about 30 uS of output conductance. The diode was
widened by 3 % (15.5 um), which gives 149 uA.

7. Slow hold at slow and cold
-----------------------------

From 0 V, C1 took 277 ns to come within 5 mV of vhold at ss, 1.14 V, -40 C
with 1 kOhm behind vhold (pump bench). Both halves of a transmission gate are
weak at mid-supply there. The C1 switch was widened three times (30 um nMOS,
60 um pMOS), and C1 now settles in 155 ns.

8. Reset pulse over 250 ps at slow and cold
-------------------------------------------

With a 6.3 kOhm reset resistor the dn pulse was 260 ps at ss, 1.14 V, -40 C,
while typ, slow and fast were inside the window (pump bench). The resistor
was shortened to 5.8 kOhm, and to 5.3 kOhm once the pre-drivers of note 5 were
doubled. The pulse is now 236 to 248 ps there, 2 ps inside the window, and
153 to 156 ps at fast, 3 ps inside.

9. Static phase error under mismatch
------------------------------------

Four mismatch samples at typ (seeds 2 to 5) gave 7.8, -7.7, 12.3 and 2.8 ps
with 0.5 um pre-drivers. A 5 mV offset forced into the dummy follower or the
replica amplifier moved the error by under 1 ps, so the spread came from the
timing of the small pfd devices. The pre-drivers and the transmission gates
were doubled (note 5). The same seeds with this change and larger input
buffers gave 6.8, -2.0, 8.6 and 5.8 ps. The input buffers were then returned
to their first size to keep the divider load at 4 fF.

10. Pump current read before the loops had settled
--------------------------------------------------

The first bench read Icp from 25 to 40 ns and gave 141.3 uA for up at
vctrl 0.35 V, where the DC bench gave 142.9 uA. The replica loop and the
filtered source gate take about 60 ns to recover from the start, and the
dummy follower saturates while one pulse is held. The bench now averages
from 70 to 100 ns and agrees with the DC bench within 0.1 uA.

11. Disturbance when the pump is enabled
----------------------------------------

With pump_en turning the sources off at their gates, enabling the pump in
lock at typ (vctrl held at 0.6 V, pump_en rising at 100 ns) put -18 to -27 fC
a cycle into vctrl for about 80 ns, some 200 fC in all. The up source gate
shared its charge with vbu, which jumped from 0.57 V to 1.04 V, and the
replica loop took that long to recover. The source gates now stay on vbu and
vsink, and pump_en opens a switch between each source and its steering pair,
where the drain sits near a rail and the switch costs 35 to 40 mV. In the
same run the error is now under 1.8 fC in the first cycle and settles within
four cycles. The charge at zero offset moved from -0.5 fC to -0.7 fC at typ.

12. Static phase error from unequal input edges
-----------------------------------------------

The loop bench's settling run rested at -15.2 ps at typ and -9.4 ps at slow
and fast. The pump bench (benches/pump.py) reproduced it at typ with the
loop bench's drivers, ref from the bench buffer and fb from a copy of the
div8 output stage with 10 fF of route and logic input: -14.5 ps. With the
same driver on both inputs it gave +4.0 ps. The ref edge rises in 16 ps
(20 to 80 %) and the fb edge in 47 ps, and the first inverter of the pfd
input buffers delays the slow edge by 55 ps against 39 ps for the fast one,
because its output falls more slowly than either input rises. Neither
widths of 0.5 to 2 um with p/n ratios down to 0.15 (12 to 18 ps left), nor
a Schmitt input stage (24 to 29 ps), nor an rppd and capacitor ahead of
each buffer (8 ps left for 245 ps of added delay) removed it. The pump
bench therefore drives both inputs through a copy of the div8 output stage
with its route and a logic input. The reference driver must match the fb
edge: each ps of difference in 20 to 80 % rise time moves the static phase
error by about 0.5 ps. The loop bench still drives ref from its faster
bench buffer, and its settling run gave -19.5 ps at typ after note 13.

13. Dn current ending late
--------------------------

With equal edges on ref and fb the offset of zero net charge was +4.0 ps at
typ, +6.9 ps at slow and +1.1 ps at fast (pump bench, no mismatch), so the
dn current outlasted the up current. Widening xODn2, which ends the dn
pulse, moved all three corners. Widening xODn3 with it cancelled most of
the change (4.4, 6.6 and -1.3 ps with both at 1.5 um), because dnb then
turns the dummy switch off sooner at the start of the pulse. xODn2 alone
is now 1.6 um, and the pump bench gives +0.3 ps at typ, +1.9 ps at slow and
-1.2 ps at fast.

14. Pump gain read through the time step
----------------------------------------

The net charge at offsets 5 ps apart gave local pump gains of 0.25 to
2.07 times Icp at typ and 0.43 to 1.63 at fast with a 25 ps step limit,
which looked like a gain step near zero. With a 10 ps limit the same
points gave 1.11 to 1.16 at typ and 1.05 to 1.16 at fast, and a 5 ps limit
agreed with 10 ps within 0.01 at typ. The charge error of the coarse step is
about 0.2 fC a cycle. There is no dead zone or gain step within 15 ps of
the zero at fast. The pump bench takes its coarse line with a 25 ps limit
and the two points near the zero with 10 ps.

15. Slip threshold at 1.7 ns
----------------------------

The first long-pulse flag charged 100 fF through a 0.5 um pMOS and
12.5 kOhm and set slip only for up pulses over 1.7 ns at typ (pump bench
slip sweep, 100 ps steps). The pMOS was widened to 1 um and the resistor
cut to 6.8 kOhm. The threshold is now 0.91 ns at typ, 1.26 ns at slow and
0.68 ns at fast, against up pulses of 140 to 215 ps in lock.

16. Up/down mismatch at fast and hot, 1.14 V
--------------------------------------------

At ff, 125 C and 1.14 V the up current at vctrl 0.85 V was 160.8 uA
against 155.8 uA for dn, a mismatch of 3.2 %, while 0.35 V and 0.6 V gave
0.2 % and 0.1 % (pump bench). The static phase error at 0.6 V was
-1.2 ps there, and ss, 1.14 V, -40 C gave -0.1 ps with under 0.1 %
mismatch.

The DC deck of the pump bench (bias block on transistors, schematic, tree
5dab9b8, run of 2026-12-21) gave 161.0 and 155.8 uA there (3.30 %). At
vctrl 0.85 V the up source had 0.216 V across it against a saturation
voltage of 0.313 V, so it ran in triode with an output conductance of
0.30 mS, twenty times that at 0.35 V. The replica loop held vrep 21 mV
above vctrl, and the source's conductance turned the 16 mV that the up
source then had over its copy into 5.2 uA. The offset was systematic. The
bias block gives 33 uA of ib_cp there instead of 20 uA, and the 2 um pMOS
diode loads of cp_amp then held x1 and x2 at 0.62 and 0.66 V, while the n
input pair, with its inputs at 0.85 V, had its source at 0.58 V. That pair
ran in triode with 43 and 83 mV across it. The block bench
(benches/blocks/pump.sp), with an ideal 20 uA bias, shows less than half
of the effect (1.42 %).

The same DC deck at ff, 1.14 V, 125 C gave these mismatches at 0.85 V for
the changes tried:

.. list-table::
   :header-rows: 1
   :widths: 70 15

   * - Change
     - Mismatch
   * - none
     - 3.30 %
   * - up source and its copy doubled to 96 um (saturation voltage 0.24 V)
     - 2.26 %
   * - up enable and switch devices and their copies doubled to 24 um
     - 2.36 %
   * - both of the above
     - 1.39 %
   * - diode loads of cp_amp and their mirrors (xPX1, xPX2, xPC, xPO)
       widened from 2 um to 6 um
     - 0.32 %

The last change was kept. It lifts x1 and x2 to 0.75 and 0.78 V, the n
pair has 0.15 and 0.18 V across it, and vrep sits 2.2 mV above vctrl. The
same cp_amp serves the V/I converter and the dummy follower, and Icp falls
by 0.3 to 0.5 %. The block figures before and after the change, at the
crossings and at the sign-off corners, are given in Block benches at the
crossings, sections 4.1 and 5.

17. Mismatch samples running the whole corner bench
---------------------------------------------------

Each of the 30 mismatch samples at typ took 27 to 38 s of CPU for a figure
that is judged alone, the static phase error. A sample ran the five charge
runs over two reference cycles each, and the held up and dn currents at
0.6 V. Every run also started its operating point afresh, about 1900
Newton iterations of gmin stepping under mismatch, or 1.5 to 1.9 s of a
3 to 5 s charge run. A sample now runs the five charge runs alone, each over
one cycle, and every run of a corner or sample after the first starts its
operating point from the first run's by .nodeset, which then converges in
six iterations.

Run as a sample on the nominal devices at typ, the static phase error moved
from -0.0248 to -0.0263 ps. The 30 samples moved by at most 0.087 ps
(sample 19), and the corner's own figures did not move (pump bench at typ
with its 30 samples, schematic, tree 0f00595 before and after the change).
The pump bench at typ with its samples took 8.3 core-minutes against 16.3.
Taking the two points near the zero with the coarse line's 25 ps step as
well moved the nominal error by 0.70 ps, so they keep the 10 ps step of
note 14.
