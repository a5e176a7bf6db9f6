Fractional-N mode: design failures
==================================

Each note gives the symptom, the cause, the fix and the run that showed it.
The model runs used the committed corner parameter files
(tests/cases/loop_params_typ.json, _slow.json and _fast.json), and the
bench runs the fractional configuration's own bench (`signoff sim
signoff/frac.toml frac`) on the schematic with the extracted bank.

1. The plan's third pole leaves no margin for more loop gain
-------------------------------------------------------------

Symptom: with the plan's narrow settings (R1 2.8 times, C1 doubled, R3
10 kOhm, C3 0.25 pF) the narrow loop held 58.5 to 59.6 degrees at the worst
lock point of the committed corners, but 53.9 to 54.7 degrees with 35 % more
loop gain, which the oscillator bench's higher Kv at the window's low edge
gives.

Cause: the committed corners cross over at only 2.55 to 3.29 MHz in integer
mode, so the narrow loop sits lower than it will on the measured blocks, and
R3 with C3 puts the third pole close to the crossover there.

Fix: R1 2.4 times, C1 doubled, R3 0.362 R1 (5.0 kOhm at typical R1) and C3
0.5 pF. The model gives 60.7 to 61.6 degrees on the committed corners and
57.2 to 57.7 with 35 % more gain. The fractional bench then measured 58.6 /
56.0 / 59.1 degrees at typ / slow / fast, each set at 0.35 V with C1 10 %
low.

2. Narrow switch at 200 cycles too early at slow
------------------------------------------------

Symptom: with the switch 200 reference cycles after the loop closes, the
event model gave a relock time of up to 3.38 us and a cold start of up to
8.59 us at slow, over the 3 and 8 us limits.

Cause: at slow the integer loop had not settled when the narrow settings
came in for some fb phases. A residual of 19 ps at the switch grew to 36 ps
in the narrow loop and took a further 1.3 us to come back within 20 ps.

Fix: the switch comes 250 cycles (2 us) after closure, in pll_seq
(NARROW_CYCLES) and in the model. The model then gave at most 1.76 us of
relock and 7.19 us of cold start at slow with an ideal switch at the cycle's
start.

3. A newly loaded NI reaches the ratio three edges before its F
---------------------------------------------------------------

Symptom: the spread cases of the fractional logic bench lost lock whenever
the sweep crossed an integer (NI.F from 32.0 down to 31.99), with UP pulses
of 1.68 to 1.74 ns against the 1.6 ns slip threshold.

Cause: F passes the first accumulator and c1's two delays before it reaches
the ratio, while NI was added at once, so a crossing put a cycle of phase
into three divisions in a row (about 0.75 ns at fb).

Fix: NI passes three delay registers in pll_dsm and in model/dsm.py. The
planted fault tests/faults/logic_dsm_ni_undelayed.patch removes them and
the fractional logic bench reports 17 of its 32 cases failed.

4. The switch at the falling edge carries the last integer cycle's kick
-----------------------------------------------------------------------

Symptom: with the narrow settings switched at the falling reference edge, as
the controller does, the cold and relock runs showed a phase step of 86 /
114 / 101 ps at typ / slow / fast against the locked run with an ideal
switch at the cycle's start (fractional bench), against the 20 ps that the
design review (DR-26) asks of the switch.

Cause: in integer settings the modulator's excursion leaves up to about
75 fC of net charge a cycle on the filter node, which relaxes through R1
over about 4 ns. A switch at the falling edge lets the cycle's pulse land at
the full current and then changes R1, R3 and the pump while that charge is
still moving, where an ideal switch at the cycle's start would have taken
it at an eighth. The model gave 0.01 ps with the switch at the cycle's
start, 52 ps at 4 ns and 43 ps at 7 ns at typ, and 9 ps at 4 ns with the
pump kept at full current, so the pump's step is the larger part.

Fix: none yet. The lock and relock figures of the fractional bench include
the step, and they hold (relock 2.45 to 2.52 us). The switch is designed on
transistors with the pump's eighth and the filter's sections, where the
step is judged again in the fractional settling run.

5. The fractional divider bench's operating point
-------------------------------------------------

Symptom: the restart run of ``benches/fracdiv.py`` stopped in its operating
point at fast (ff, 1.26 V, -40 C) and at the slow_cold crossing (ss,
1.14 V, -40 C), schematic of div23cml, cml2cmos and mmd. Dynamic gmin, true
gmin and source stepping all failed, ngspice named node ib_frac, and every
node came out as NaN.

Cause: the operating point lay at the edge of convergence rather than on a
faulty net. At fast the same deck converged without the rst buffer, or
without the word buffers. With ``.ic v(fp)=1.1 v(fn)=0.7`` on the
prescaler's outputs fast converged, but slow_cold and then typ still failed
with the first word 32, and converged with the first word 28.

Fix: the deck shunts every node to ground and keeps the ``.ic`` on the
prescaler's outputs, which starts its CML latches off balance. With
1e12 Ohm, as the decks with the extracted bank use, the operating point
converged at the three corners and the five crossings with either first
word (the restart deck, operating point alone). The decks now share the
10 GOhm of the top netlist's fractional runs (loop bench design failure
20), with which the corners' and crossings' runs of the fractional path
converged as well.

6. An fbf edge after the last tank cycle stopped the restart run
----------------------------------------------------------------

Symptom: with the operating point mended, the restart run at fast failed
with "an fbf edge lies outside the tank's crossings".

Cause: the run stops 136 tank cycles after the release. At fast the first
fbf edge came 6 cycles after it, so a fifth edge fell 0.08 ns after the
last tank crossing of the run, and the count took every edge, also those
past the divisions judged.

Fix: only the edges that open and close the divisions judged are counted.
A pytest case cuts a run just after an edge and checks the count.
