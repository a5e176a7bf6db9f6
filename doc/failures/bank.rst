============================
Bank block: design failures
============================

Each entry gives the symptom, its cause, the fix and the run that showed it.
The runs are benches/blocks/osc_sweep.sp and osc.sp, or earlier cuts of
them, at the named corner.

1. Band step too large before the tank was filled
=================================================

The first sweep of the bank (unit 7.7 um MIM pair with 40 um switches, with
the first varactor) ran from 4.94 GHz at band 0 to 3.98 GHz at band 15 at
0.6 V and typical, about 1.5 % a step. The relative step is the unit
capacitance over twice the whole tank capacitance, and the tank then held
only about 2.6 pF a side at band 7 where 1 nH needs 3.2 pF at 4 GHz. Filling
the rest of the tank with a fixed differential MIM and the final varactor,
rather than shrinking the unit, brought the step to 1.2 % at 4.0 GHz with
the same cells.

2. Step size not held at 1.0 to 1.3 % over all codes
====================================================

With a fixed unit the step in percent scales with the square of the
frequency, so the step cannot sit in 1.0 to 1.3 % from band 0 to band 15.
The final sweep gives 1.36 % at band 1 and 1.02 % at band 15 at typical,
1.49 % and 1.08 % at slow, 1.20 % and 0.93 % at fast. In the bands the
search keeps at each corner the step is 1.19 to 1.20 % at typical, 1.29 to
1.34 % at slow and 1.03 to 1.08 % at fast. This is left as it is, since the
end bands only add range and overlap.

3. Off drains above the device limit at fast
============================================

The drain resistors hold an off cell at vdd, and about 80 % of the tank swing
reaches the drain through the cell MIM. The highest drain voltage in the
sweeps is 1.53 V at slow, 1.61 V at typical and 1.69 V at fast, in band 0
where the swing is largest, and 1.66 V with ss devices and bcs passives at
1.26 V and -40 C. The lowest off drain is 0.70 V or more in every run, so the
drains never approach ground. The kit model states 1.6 V for VDS_MAX and
VGD_MAX of the lv devices, so the off switch exceeds it at fast. This is not
fixed here. Holding the off drains about one threshold below vdd would keep
them within 1.2 V and still 0.3 V above ground at the trough.
