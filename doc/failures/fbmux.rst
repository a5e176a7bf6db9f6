.. ==============================================================================
.. fbmux.rst              design failures of the feedback selector
.. ==============================================================================

Feedback selector: design failures
==================================

Each note gives the symptom, its cause, the fix and the run that showed it.
Runs are the testbench benches/blocks/fbmux.sp (make bench BENCH=fbmux) on
the schematic at the named corner.

1. Dummy path faster than the fbi path
--------------------------------------

In the first dummy mux the select gates of the ref input and of the idle
input were tied straight to vdd and vss. At typ the ref path was 0.28 ps
faster than the fbi path on the rising edge and 0.02 ps slower on the falling
edge. When fbi rises, gate_int falls and pulls sel_int down through the gate
overlap of xIp2, and the minimum inverter that drives sel_int lets it move, so
the lower nMOS of the stack conducts less for a moment. The rail held the
dummy's copy still. The dummy now takes its selects from its own copies of
the two select inverters, whose input is tied to ground in place of frac_en.
The skew fell to 0.0003 ps at typ, slow and fast.
