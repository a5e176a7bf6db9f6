Controller logic and its bench: design failures
===============================================

Each note gives the symptom, the cause, the fix and the run that showed it.
The development runs used a parameter set typed in from the first-loop
figures of the plan at each corner, in a copy of the tree outside the bench,
before the model bench had written its parameters.

1. Frequency step tracked without loss of lock
----------------------------------------------

Symptom: the first relock case stepped every band frequency so that the lock
point moved across the vmon window (0.61 to 0.42 V at typ) and failed with
"the frequency step did not lose lock".

Cause: the loop follows any step whose lock point stays inside the window.
The event model, locked in band 7 at typ and stepped to lock points of 0.42,
0.40, 0.78 and 0.83 V, gave pump pulses of at most 0.85, 0.92, 0.77 and
0.93 ns, all under the 1 ns slip threshold, and the fb edge never reached the
sampling edge.

Fix: the case steps the frequency by 3 % for 16 cycles and then restores it,
which loses lock within 7 cycles and still leaves the stored code valid.

2. Railed cases blind to the window comparator
----------------------------------------------

Symptom: with vlow and vhigh disconnected inside a copy of the logic, the
three railed cases of the first bench still passed.

Cause: those cases moved the oscillator to the railed frequency in one step.
The phase error then grew at once, so the slip flag and count differences
blocked lock before the window comparator mattered, and the slow walk of a
railed loop with short pump pulses (DR-13) never occurred.

Fix: the stored band is made stale by a drift of 12 us, so the loop rails
from lock with a small phase error. locked must be low from 4 cycles after
vctrl leaves the window until the full search. With the comparator
disconnected the cases now fail, with locked high for 1113, 873 and 557
cycles at 150 ppm, 300 ppm and 0.2 %.

3. Bench run time
-----------------

Symptom: one cold start took 25 s of wall time for 8.5 us of simulated time.

Cause: cocotb rewrites the assertions of every imported Python file by
default. The profile showed 1710 compilations of library modules (scipy and
the model included), 30 s of a 31 s run.

Fix: COCOTB_REWRITE_ASSERTION_FILES names the case file alone. A cold start
now takes about 0.8 s, and the whole bench about a minute.
