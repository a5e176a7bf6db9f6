.. ==============================================================================
.. vmon.rst               design failures of the vctrl window comparator
.. ==============================================================================

Window comparator: design failures
==================================

Each note gives the symptom, its cause, the fix and the run that showed it.
The runs are the block testbench (benches/blocks/vmon.sp) at the named
corner. Slow and cold is ss 1.14 V -40 C, fast and hot is ff 1.14 V 125 C.

1. High threshold too close to 0.85 V at low supply
---------------------------------------------------

The first divider put the taps at 0.267 and 0.756 of vdd, and the high
threshold read 0.898 V at typ. As a fraction of the supply it falls to
about 0.853 V at 1.14 V, 3 mV above 0.85 V, before the offset of the 1 um2
n input pair (about 4 mV sigma). A divider cannot sit just outside 0.85 V
at both 1.14 V and 1.26 V, so the high tap was raised to 0.765 of vdd and
the n input pair doubled to 2 um2. The thresholds are now 0.318 and
0.912 V at typ, 0.302 and 0.865 V at slow, 0.335 and 0.959 V at fast, and
0.303 and 0.866 V at both crossings.

2. Kick read past the end of the ramp
-------------------------------------

The first ramp stopped at 1.0 V, 10 ns after the high crossing at typ, and
the kick read 9.5 fC, because the window after the crossing took in the
flat end of the ramp, where the ramp current stops. The ramp now runs to
1.1 V, and the kick is 0.04 to 0.22 fC at every corner and crossing run.
