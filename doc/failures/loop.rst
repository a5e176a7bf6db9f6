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
