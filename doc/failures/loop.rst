.. ==============================================================================
.. loop.rst               design failures of the loop bench
.. ==============================================================================

Loop bench: design failures
===========================

Each note gives the symptom, its cause, the fix and the run that showed it.
The blocks were designed on their own benches and then put straight into the
transistor loop. The loop was not first closed on behavioural versions of
each block, so the notes below are the failures met in that one step.

1. Phase integrator without an operating point
----------------------------------------------

The first settling run stopped at 73 ps with "timestep too small". The
phase node of the phase-domain oscillator, a capacitor fed by a current
proportional to the frequency error, read -2e13 V at the operating point.
A current source into a capacitor has no DC solution, and the 1e15 Ohm
leak only turned the frequency error into that voltage; an initial
condition on the capacitor is ignored without uic. The integrator current
is now multiplied by u(time), which is zero at the operating point, and the
starting phase is set with .ic on the phase node from the deck.

2. Feedback edges placed 25 ps off
----------------------------------

With a 100 ps step limit the fb period of the phase-domain block read
7.97 to 8.03 ns at a constant control voltage (standalone run of the block).
The edge came from tanh(40 sin(...)) of a behavioural source, about 50 ps
wide, which the time-step control does not see, so the edge was sampled
once or twice and its crossing was misplaced. The edge is now
tanh(4 sin(...)), about 0.6 ns wide, followed by an RC of 20 ps and two
inverters that restore a sharp edge. At a 100 ps limit the period then reads
8.000 ns within 0.05 ps, at a third of the run time of a 20 ps limit.

3. Oscillator start-up moves vctrl in the ten-cycle run
-------------------------------------------------------

In the first ten-cycle runs vctrl rose 50 mV in 24 ns with the pump idle,
while C1 stayed within 4 mV of its initial value. As the oscillation grows,
the varactor gates, coupled through 2.1 pF and biased through 2 kOhm, settle
with a time constant of about 5 ns, and the varactor channel charge that
moves meanwhile flows onto vctrl. A loop started at that moment is not in
lock. The divider is now held in restart until 40 ns, the reference starts
at the first fb edge after that, and the vctrl disturbance has then decayed
into C1 through R1.

4. Oscillator frequency and vctrl capacitance from an unsettled run
-------------------------------------------------------------------

The first oscillator runs measured the frequency between 4 and 8 ns and the
vctrl capacitance on a ramp from 8 to 12 ns. The frequency was still rising
by 0.5 MHz/ns at 14 ns (same varactor-gate settling as note 3), the local
slope read 220 to 530 MHz/V at three points of one band, and the capacitance
read 0.42 pF where the oscillator's own bench gave 0.54 to 0.69 pF. The runs
now hold vctrl for 20 ns, take the frequency from 14 to 20 ns, and take the
capacitance from a ramp of 25 mV up and back down, so that a steady drift of
the bias adds the same charge to both halves and drops out. Band 7 at typ
then gives 0.57 pF at 0.6 V.

5. Oscillator frequency read low by the integration rule
---------------------------------------------------------

Band 7 at 0.6 V (typ, started as in note 6) read 4.0303 GHz with the 5 ps
step limit of the oscillator runs and 4.0342 GHz with 2.5 ps. The
trapezoidal rule turns a resonance at w into (2/h) atan(w h / 2), which is
low by (w h)^2 / 12, 0.13 % or 5.3 MHz at 4 GHz and 5 ps. The rule predicts
4.0 MHz between the two step limits, and the runs gave 3.9 MHz. Every
oscillator run now divides its measured frequency by 1 - (w h)^2 / 12, with
h taken over the steps of its frequency window. The frequencies of the first
loop were about 5 MHz low for this reason alone.

6. Oscillator runs started far from their steady state
------------------------------------------------------

Started from a 0.6 V tank imbalance, band 7 at 0.6 V (typ) still drifted
after 40 ns: 4.0069 GHz over 2 to 4 ns, 4.0236 GHz in the 14 to 20 ns window
that note 4 set, and 4.0278 GHz at 38 ns. The vctrl capacitance of the same
band at 0.35 V read 0.857 pF from the ramps at 20 to 36 ns and 0.788 pF from
ramps moved to 46 to 62 ns. The tail node (5.4 pF) and the tank common mode
start far from their values in oscillation and settle over tens of ns, and
the amplitude and the varactor's mean capacitance follow them. The loop
bench now runs band 8 at 0.6 V once from the old start and starts every
other run from its tank common mode and tail voltage, with 50 mV of
imbalance a side. The frequency window is then 5 to 11 ns and the ramps run
from 11 to 27 ns. Band 7 at 0.35 V gives 0.777 pF and a frequency within
0.6 MHz of the late window of a cold run, and a frequency run takes 11 ns
instead of 20 ns. The capacitances of the first loop at 0.35 V (0.86 pF at
typ, 0.98 pF at fast) were about 9 % high for this reason.

7. Settled settling run wandering at fast
-----------------------------------------

At fast the settled part of the settling run wandered by 4.9 ps peak to peak
with period errors of up to 53 ppm, against 0.03 ps and 0.4 ppm at typ.
Rerun with the circuits of that loop and the same oscillator fit (band 8, Kv
297 MHz/V), the deck gave a worst deviation of 2.65 ps and 66 ppm with the
100 ps step limit, 2.27 ps and 29 ppm with trtol=1, 0.20 ps and 28 ppm with
a 40 ps limit, and 0.0009 ps and 0.008 ppm with a 20 ps limit. Forcing 10 ps
steps from 100 ps before to 500 ps after each reference edge, with 100 ps
elsewhere, gave 0.01 ps and 0.5 ppm. The cause is the time step, not the pfd
or the pump. With the present pfd and pump the 100 ps run of the same fit
stays within 0.03 ps and 0.4 ppm, but the hazard remains. The pump pulses of
about 200 ps were taken in steps of 35 to 40 ps, and the charge that a pulse
delivers then depends on where the steps fall. In the typ run of the loop
bench one such cycle put an extra 1.4 fC on vctrl at 0.91 us (145 ppm of
period error), which moved the settling time by the rule of the model from
0.69 to 0.94 us. The settling run now has a 20 ps step limit, which doubles
its run time (280 s to 610 s at fast). In the typ run of the loop bench the
settled part then stays within 0.01 ps and 0.07 ppm, the settling time by
the model's rule is 0.656 us against 0.664 us from the model, and the static
phase error reads -13.5 ps instead of -19.5 ps.

8. Static phase error set by the reference driver
-------------------------------------------------

With the pfd centred on its own bench (+0.3 ps at typ with equal drivers on
ref and fb), the settling run of the loop bench read -13.5 ps at typ. The
bench drove ref through a 4/2 um two-inverter buffer, whose edges rise in
about 16 ps (20 to 80 %), while fb leaves div8's 2/1 um output stage in about
47 ps. The first inverter of each pfd input buffer turns the difference in
edge time into about half of it in delay. The reference driver of every
bench is now a copy of div8's output stage with the same route and
controller load (clock_driver in benches/parts.py), the output stage of the
phase-domain divider matches it, and the README states the edge that the
reference input needs. The settling run at typ then reads -3.7 ps.

9. Ten-cycle run started off frequency after the step correction
----------------------------------------------------------------

After the frequency correction of note 5 the ten-cycle run at typ started
at the lock voltage of the corrected tuning curve, 17 mV low for the
transistor run, which integrates the tank with the same 5 ps steps and runs
0.13 % slow. Its first fb period was 8.012 ns, fb drifted from 59 to 87 ps
behind ref before the pump turned it round, and the correction slope read
+0.18, so the run reported a correction of the wrong sign although vctrl and
C1 rose as they should. The ten-cycle run now starts where the uncorrected
frequencies of the same oscillator runs reach 4.0 GHz, and the phase-domain
oscillator of the settling run keeps the corrected curve.

10. Settling run stopped at fast on a reference edge
----------------------------------------------------

With the reference driven by the copy of div8's output stage straight from
the pulse source, the settling run at fast stopped at 220.5 ns, on the
falling edge of the 28th reference cycle, with "timestep too small" at the
branch of the bench supply (sign-off run, loop bench at fast). The same deck
ran through 3 us with 1 kOhm between the pulse source and the driver's
gates, the source impedance that every other controller-side input of the
benches already has. The driver now carries that resistor at its input in
every bench. It adds about 2.5 ps to each edge of ref and of the bench's fb
alike.

11. Correction sign read from a slope that a frequency error biases
-------------------------------------------------------------------

The ten-cycle run at slow (sign-off run) started 430 ppm slow, so fb
drifted from 27 to 39 ps behind ref while the pump raised C1 by 1.9 mV and
shortened every period. The bench fitted the change of period against the
offset with a free intercept, which read +0.055, a correction of the wrong
sign, and the loop was reported unlocked. Each pump pulse moves the next
periods by -ki o(k) and the next edge by -kp o(k), so the second difference
of the offsets is -ki o(k-1) - kp (o(k) - o(k-1)), in which a start
frequency error does not appear. The bench now fits ki and kp to that
equation and asks both to be positive. The slow run gives ki 0.0053 and kp
0.17, and the typ run of note 9 before its start was mended gives 0.013 and
0.29.

12. Settling run stopped at typ on a reference edge after the resistor
----------------------------------------------------------------------

The resistor of note 10 did not remove the cause. In the clean-clone CI run
of the commit that added it, the settling run at typ stopped at 164.702 ns,
the falling edge of the 21st reference cycle, with "timestep too small" at
the branch of the bench supply and a step of 2.5e-23 s, below the resolution
of the time itself. The step collapses onto a breakpoint of the pulse source
that lies within rounding of an accepted time point; the pulse's delay (the
divider delay, 702 ps) and period give falling-edge breakpoints that are not
exact in binary. The same deck, run alone, stops at the same time. The
reference of the settling run is now the phase-domain block's own edge,
a tanh of a sine through 1 kOhm and 20 fF, which sets no breakpoints, and the
phase-domain block drives fb through the same clock driver as ref, so the
two paths differ only in phase. The deck with this reference ran through
3 us at typ (the loop bench's settling deck of that run, run alone: 150026
time points, 614 s, fb 1.0 ns late at the start and 0.81 ps early at the
end).

13. Ten-cycle run without an operating point on the extracted bank at fast
==========================================================================

The first CI run with the extracted bank (commit f5721d2) locked at typ and
slow, but at fast the ten-cycle run stopped before its first step: the
transient's operating point failed through gmin and source stepping, with
"trouble with node enable". The same deck passed with the schematic bank in
place of the extracted one, and with the extracted bank when its 21 resistor
body nets, which Magic gives as nets of their own held to ground by 1e15 Ohm
alone, were held by 1e9 Ohm instead. Every deck that holds the bank now sets
rshunt=1e12, a 1e12 Ohm shunt from every node to ground (1 pA/V), and the
deck's operating point then converged at fast (the ten-cycle start deck of
that run, run alone for 0.2 ns).

14. Ten-cycle run started on a vctrl that the varactors had lifted
------------------------------------------------------------------

The ten-cycle run of the clean-clone CI run of 6aab3cb ran the oscillator
from 4.0069 to 4.0276 GHz over the 34 ns before the divider release, so the
fitted gains read 0.054, 0.0034 and 0.042 (integral) at typ, slow and fast
against about 0.005 by hand. The warm start (tank, tail and held nodes at
the state of an oscillator run at that corner) was added first, and the
drift stayed. The varactors take the charge of their swing from vctrl in the
first 0.3 ns of the run, which lifts vctrl by about 46 mV at typ (16 MHz),
and that step drains through R1 with the filter's 12 ns time constant. A
bench switch now holds vctrl at the start voltage through 500 Ohm until
1 ns before the first reference edge. A 1 Ohm hold also stopped the 8 GHz
ripple and left a 10 mV step at its release. With the hold, the oscillator's
own drift over the run is 0.1 to 0.7 ps a cycle (development runs of the
deck alone at typ, slow and fast on the schematic with the extracted bank).

15. Reference placed from an estimated driver delay
---------------------------------------------------

The single warm run places the first reference edge 100 ps before the fb
edge that the divider delays and restart count predict. The reference
driver's delay was taken as an estimated 45 ps. It is 90 ps at typ, 122 ps
at slow and 69 ps at fast, so the lead at slow shrank to 20 ps and the
correction-sign check failed there (development run of the deck at slow).
A 1 ns run of the driver into the pfd now measures its delay at the corner
before the ten-cycle run.

16. Correction gains fitted without the filter's pole
-----------------------------------------------------

With the drift removed, a fit that puts the whole R1 kick into the next fb
period still read an integral gain of 0.07 to 0.08 and a proportional gain
of 0.53 to 0.68 at the three corners (development runs of the deck), because
the filter's time constant (11 to 15 ns, R1 with C1 in series against C2 and
the varactors) is longer than the 8 ns reference period, so each kick
spreads over the next two or three periods. The proportional gain is now
fitted with the kick spread by the measured pole, with a drift term, and the
integral gain is taken from the charge that C1 and the vctrl node gather over
the ten cycles, since over ten cycles the integral term cannot be told from
the drift in a fit. The design review, section 6 (R-10), gives the gains of
the clean-clone CI run at each corner.

17. Fractional bench over its CPU time
--------------------------------------

The first development run of the fractional bench (benches/frac.py) at typ
used 5.9 core-minutes (user plus system time of ``signoff sim``, schematic
with the extracted bank) for its block runs, 47 of them oscillator runs. The
search's trial bands at the other temperature ends took 32 of them, because
every trial code that the search visits was run at both ends, also bands 80
to 175 MHz from the count boundary, whose outcome no drift can change. In
the same run neighbouring bands drifted alike within 0.02 % from typ to
either end. The drift search now runs only the trial bands that lie within
1 % of the count boundary, and every other band takes the drift of the
nearest band run. The next development run at typ made 37 oscillator runs
in 5.2 core-minutes and chose the same bands at both ends. A bench that
needs the oscillator's bands at other targets or temperatures should only
run the bands whose outcome is in doubt.

18. Small-signal amplitude state faster than the start-up run
-------------------------------------------------------------

The model bench now takes the amplitude state from the small-signal loop at
band 8, 0.6 V, and the start-up run from enable is a bench of its own. The
boosted time constant is the gate capacitance over the boosted
transconductance and the plant slope of the two held runs 3 mV either side
of the narrow rest. The settling from enable is that time constant times
ln(d / 0.02), with d the swing's deviation at the tail gate's level just
after enable (0.3386 V at typ), taken along the plant and held at 1 because
the swing starts from zero. The boosted rest is where both transconductors
together give no current, moved from the narrow rest along the plant. The
two agree at typ as given in the following table (development runs of the
model and start-up benches at typ on the schematic with the extracted bank,
tree 0f00595 with the start-up bench split off, amp_fast falling at 0.18 us).

=============================  ================  ==============
Figure                         Small-signal      Start-up run
=============================  ================  ==============
boosted time constant          15.2 ns           19.6 ns
settling to 2 % from enable    59.5 ns           69.7 ns
boosted rest over narrow rest  +0.29 %           +0.52 %
=============================  ================  ==============

The time constant is 22 % short because the held runs see a steeper plant
than the start-up run. The two held runs give -1.99 V/V of loop error and
6.5 V/V of swing per volt of tail gate, while along the start-up run from
30 to 80 ns after enable the gate, the averaged rep less pk and the swing
give -1.4 to -1.3 V/V and 4.3 to 3.4 V/V, and the gate approaches its rest
with about 21 ns. The narrow time constant comes from the same plant runs,
so the narrow crossover of the budget bench is likely read high by a
similar factor. The model's bias_start is 10 ns shorter than before (310.8
against 320.7 ns), and cold-start lock at typ reads 5.856 us against
5.872 us. Bandwidth, phase margin, relock and spur did not move.

The enable run first ended 5 ns after the source edge, before its reading
window closed, because the vco's enable crosses mid-supply about 0.1 ns
after its source through 1 kOhm, and the model bench failed there. It now
reads the gate 2.5 to 3.5 ns after the crossing and runs 0.5 ns past that.

19. Fractional ten-cycle run with each word one division late
-------------------------------------------------------------

The first fractional ten-cycle run at typ counted 32, 32, 30, 35, 28 tank
cycles for the ratios 32, 30, 35, 28, 35, and its word check stopped the
bench with a change 0.90 ns from an fbf edge. mmd takes the word present
just before the fbf edge that starts a division, and the bench changed each
word 2 ns after the edge that starts its own division instead of the edge
before it, so every division ran with the ratio of the one before and the
predicted edges drifted from the real ones by the difference. The schedule
now places each word 2 ns after the edge before its division.

20. Operating point of the top netlist in fractional mode
---------------------------------------------------------

With frac_en high the transient operating point of the ten-cycle deck did
not converge (gmin and source stepping failed, the last trouble at the vctrl
hold switch), and the fractional path's own restart run failed the same way
at ib_frac. div23cml's outputs start balanced, and mmd's dynamic TSPC nodes
have no DC path while its clock stands still. The fractional decks now start
fp and fn apart, as the fractional path's bench does, and give every node
10 GOhm to ground, which stands for the leakage of the dynamic nodes (0.1 nA
at 1 V).

The first clean-clone CI run with the fractional path in the top netlist
(commit 53c03b1) then failed both ten-cycle runs at fast in the same way,
the integer one too, where the path is off and mmd held, while typ and slow
converged. Operating-point runs of the two fast decks converged with mmd's
clock clkf started low beside fp and fn (and the integer deck also with
10 GOhm or 1 GOhm in place of its 1 TOhm shunt, or with fp, fn and clkf
started alone). Both ten-cycle decks now start fp, fn and clkf.

21. Fractional ten-cycle run without pump pulses at its first edge
------------------------------------------------------------------

The clean-clone CI run of c604a6c stopped the fractional bench at typ and
fast with "0 pulses" at the first reference edge. The pfd's flops leave the
deck's operating point with up and dn both high, so the pulses at the first
edge began at the start of the run and have no rising edge to be read. The
counts of that run were right at every corner (read again from its
waveforms), and from the second edge on every pulse with an offset of at
least 20 ps had the sign of its offset: 8 of 8 at typ, 9 of 9 at slow and
fast. The signs are now judged from the second reference edge.
