============================
Bank block: design failures
============================

Each entry gives the symptom, its cause, the fix and the run that showed it.
The runs are benches/blocks/osc_sweep.sp (since removed, design failures of
the oscillator, note 17) and osc.sp, or earlier cuts of them, at the named
corner.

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

The drain resistors held an off cell at vdd, and about 80 % of the tank
swing reaches the drain through the cell MIM. The highest drain voltage in
the sweeps was 1.53 V at slow, 1.61 V at typical and 1.69 V at fast, in
band 0 where the swing is largest, and 1.66 V with ss devices and bcs
passives at 1.26 V and -40 C. The kit model states 1.6 V for VDS_MAX and
VGD_MAX of the lv devices, and an off switch sees its drain voltage across
both, because its gate and source rest at ground.

The inverters that drive the drain resistors now pull up to vrest, 0.8 vdd
from one rppd unit above and four below (12 uA), rather than to vdd. The
bank's ports are unchanged. In band 0 at fast and vctrl 0.85 V the highest
drain fell from 1.66 V to 1.40 V and the lowest from 0.77 V to 0.52 V, and
the band moved 8 MHz lower (4.4916 to 4.4835 GHz, 5 ps steps), because the
drain junctions sit at less reverse bias.

The oscillator bench then gives the figures below over every code and vctrl
point (0.35, 0.6 and 0.85 V), read from 2 to 7 ns of each run. The core
columns are the largest drain-source and gate-drain voltage of the
cross-coupled pairs, the tail and the varactor, none of which needed a
change.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 19 19

   * - Run
     - Off drain max (V)
     - Off drain min (V)
     - Core Vds max (V)
     - Core Vgd max (V)
   * - typ: tt, 1.2 V, 27 C
     - 1.368
     - 0.484
     - 1.093 (xmp2)
     - 1.014 (xmp2)
   * - slow: ss, wcs, 1.14 V, 125 C
     - 1.302
     - 0.465
     - 1.048 (xmp2)
     - 0.977 (xmvp)
   * - fast: ff, bcs, 1.26 V, -40 C
     - 1.418
     - 0.525
     - 1.101 (xmp1)
     - 1.040 (xmp2)
   * - ss, wcs, 1.14 V, -40 C
     - 1.198
     - 0.598
     - 0.801 (xmp2)
     - 0.992 (xmvp)
   * - ff, bcs, 1.14 V, 125 C
     - 1.300
     - 0.285
     - 1.207 (xmp2)
     - 1.137 (xmp2)
   * - ss, bcs, 1.26 V, -40 C
     - 1.374
     - 0.581
     - 0.992 (xmp2)
     - 1.188 (xmvp)
   * - ff, wcs, 1.14 V, 125 C
     - 1.277
     - 0.283
     - 1.157 (xmp2)
     - 1.086 (xmp2)

The lowest drain is 0.283 V with fast devices at 1.14 V and 125 C, where
the swing is largest and vrest lowest, so the drains still stay clear of
ground. An off drain now settles after a code change through its 20 kOhm
and the 16 kOhm of the vrest divider, which has not been run yet.

4. Metal2 under the minimum area in the first layout
====================================================

The first GDS of layout/bank.py failed DRC on M2.d only. Every Metal1 to
Metal3 via stack leaves a Metal2 pad of its own via size, under the
0.144 um2 minimum area, and the routing crosses on Metal2 only at a few of
them. The script now draws a 0.4 by 0.4 um Metal2 pad over each such stack,
and the next run of signoff/bank.toml showed no DRC violation and an LVS
match.

5. Extracted switches slow and heavy finger by finger
=====================================================

Magic gives each finger of a switch as a device of its own, so the
extracted bank held 244 switch devices where the schematic has 8. An
oscillator run at band 7 and 0.35 V at typical took 24.0 s instead of
9.4 s, which would have put the osc bench near its 30-minute limit, and the
off switches came out heavier. The kit's sg13_lv_nmos divides its outer
fringe capacitance by ng, so 64 devices of one finger carry 64 times the
fringe term of one device of 64 fingers. An AC run of the bit-3 switch alone
(off, drain at 0.96 V, 4 GHz, typical) gave 193.6 fF on the drain finger by
finger, 130.8 fF for one device of w=320u ng=64 with the same extracted
areas, and 164.2 fF for the schematic device, whose areas the model
computes and whose pre_layout=1 lengthens the overlap. Without junction
areas the first two differ by 63 fF, all of it the fringe term.

The benches of the PLL therefore simulate the extracted bank with the
fingers of each switch merged into one device of the schematic's w and ng,
with the extracted areas and perimeters summed on their own nets and every
wiring capacitor kept (layout/merge_fingers.py). The bank's own
configuration signs off the code steps on Magic's netlist as it stands,
the heavier of the two: code 0 at 179.0 fF against 145.0 fF merged, a mean
step of 33.35 fF against 35.62 fF, and a worst step 0.028 LSB from the mean
against 0.023 LSB at typical.
