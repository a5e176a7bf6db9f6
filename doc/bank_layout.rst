.. ==============================================================================
.. bank_layout.rst        layout of the switched-capacitor bank
.. ==============================================================================

Bank layout
===========

1 Design
--------

The bank is the one drawn block of lugtank-pll. ``layout/bank.py`` draws it
with KLayout from the kit's PCells (cmim, nmos, pmos, rppd, ptap1, ntap1 and
via stacks), with every size equal to ``circuits/bank.sp``. The tank axis
runs vertically through the middle. The tankp half (xcp, xsp, xrdp of each
bit) lies to its left and the tankn half is its mirror image, so both tank
nodes see the same wiring. The common source bus and gate link of each bit
sit on the axis between its two switches, and each switch has its MIM
directly outside it, its drain bus stacked up to the MIM's bottom plate over
the whole finger length. Bit 3 is at the bottom and bit 0 at the top, so
that every drain resistor runs down its own track to the resistor rows and
inverters below the bits. The tank rails are 6 um of TopMetal1 along the
outer edge of the MIM top plates. A ptap1 ring with Metal1 over it ties the
substrate to vss, and a bar under each MIM column keeps every switch finger
within 12 um of a tie.

.. figure:: bank_layout.png
   :width: 60 %

   The bank as drawn by ``layout/bank.py`` (plot by ``doc/layout_plot.py``
   from the GDS of the run named in the picture).

2 Ports
-------

The ports are labelled on metal in the top cell, as listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Port
     - Layer
     - Function
   * - tankp, tankn
     - TopMetal1
     - Tank nodes, on the rails
   * - band0 to band3
     - Metal2
     - Band bits from the controller, 1 adds capacitance
   * - vdd
     - Metal1
     - Supply of the inverters and the vrest divider, and the NWell tie
   * - vss
     - Metal1
     - Substrate ring and ground

3 Figures
---------

The figures below come from the clean-clone CI run of commit 5dab9b8 on
2026-12-21 (``signoff run signoff/bank.toml``, extracted layout). The bank
covers 6032 um2 (55.66 by 108.37 um) and carries 524 fF of extracted wiring
capacitance in all, of which most lies on the resistor bodies, the gate and
source nets and the drains. The wiring on the nets that set the code steps
is given in the following table, summed from Magic's netlist of that run.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Net
     - Wiring (fF)
     - Net
     - Wiring (fF)
   * - tankp
     - 17.84
     - tankn
     - 17.84
   * - dp0
     - 9.54
     - dn0
     - 9.53
   * - dp1
     - 17.03
     - dn1
     - 17.05
   * - dp2
     - 30.02
     - dn2
     - 30.07
   * - dp3
     - 58.60
     - dn3
     - 58.54

The two halves agree within 0.06 fF on every net. Most of the drain wiring
is coupling to the source strips (4.4, 8.8, 17.7 and 35.3 fF), which doubles
from bit to bit, so it leaves the code steps binary.

The bank bench places the extracted bank between the tank nodes of the
oscillator (bias, core, coils and divider input as schematics, vctrl at
0.6 V), drives the band bits through 1 kOhm, and reads the bank's own
differential capacitance at 4 GHz for each of the 16 codes. Its results on
Magic's netlist are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Code 0 (fF)
     - Code 15 (fF)
     - Mean step (fF)
     - Worst step (LSB)
   * - typ
     - 178.99
     - 679.28
     - 33.35
     - 0.028 (7 to 8)
   * - slow
     - 185.81
     - 744.47
     - 37.24
     - 0.024 (7 to 8)
   * - fast
     - 172.16
     - 613.02
     - 29.39
     - 0.033 (7 to 8)

The limit is 0.5 LSB. On the schematic the same bench gives a mean step of
36.13 fF and a worst step of 0.027 LSB at typ.

4 Checks
--------

signoff's bank configuration runs the kit's KLayout DRC deck (no violation),
Magic's extraction and netgen's match against ``circuits/bank.sp`` (45
devices and 8 ports match), and the bank bench at typ, slow and fast. The
planted layout fault leaves out the via at the gate end of every switch gate
resistor, and LVS of the bank fails on it.

The PLL's benches take the same extraction with the fingers of each switch
merged into one device (``layout/merge_fingers.py``), because the kit's
model divides its outer fringe capacitance by ng and finger by finger an
oscillator run takes about four times as long. The design failures of the
bank block, note 5, give the figures.
