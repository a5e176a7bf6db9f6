.. ==============================================================================
.. flow.rst               pll_ctrl implementation on ihp-sg13g2
.. ==============================================================================

pll_ctrl implementation
=======================

1 Design
--------

The controller pll_ctrl is taken from its SystemVerilog sources to a routed
layout by the stock OpenROAD flow scripts for ihp-sg13g2, with the settings in
``flow/config.mk``. Synthesis reads the sources with the slang front end and
maps them at the 8 ns period of the constraints. The layout is placed in a
square core at 40 % utilisation inside a 20 um margin that holds the power
ring. Timing is repaired at the slow corner (1.08 V, 125 C) and the fast corner
(1.32 V, -40 C) of the platform's Liberty together, with a hold margin of
50 ps.

The constraints (``flow/constraint.sdc``) define clk_ref as an 8 ns clock
(125 MHz) and fb and fbf as 6 ns clocks. In fractional mode fb carries fbf,
whose shortest division is 28 oscillator cycles, 6.5 ns on a trial band at
4.3 GHz. fb clocks only the 4-bit Gray counter and its reset synchroniser.
Its count reaches clk_ref through a capture on the falling edge and a two-flop
synchroniser. The paths from fb to clk_ref are bounded to one 6 ns period
with the clock latencies left out, so that the Gray count's bits arrive
within one fb period of each other, and their hold is not timed. fbf clocks
the modulator, whose word crosses from clk_ref by a toggle handshake. The
paths both ways between clk_ref and fbf are bounded to 6 ns in the same way,
and the ratio output carries an output delay of 2.0 ns on fbf. The fb
domain takes only its reset from outside, so no path into it is timed. slip, vlow and
vhigh enter through two-flop synchronisers and rst_n through the reset
synchronisers, so no path from these ports is timed. The register port has an
input delay of 2.0 ns (at least 0.1 ns) and every output an output delay of
2.0 ns (at least 0 ns) on clk_ref. Each input is driven by sg13g2_buf_4, each
output carries 10 fF, and the clock uncertainty is 0.20 ns for setup and
0.05 ns for hold. Every cell and net delay is derated by 5 % (0.95 early,
1.05 late).

2 Flow settings and results
---------------------------

The bench ``flow/run.py`` (signoff bench ``flow``) runs the flow from a clean
work folder in ``build/flow``. It then times the routed layout with its
extracted parasitics in OpenSTA (``flow/slack.tcl``), with both corners
defined and the 5 % derate applied, and reads the flow's metrics. A failed
step or a missing or unreadable report ends the bench with an error.
violations is the sum of the routing DRC errors, the antenna violating nets
and pins, and the slew, capacitance and fanout violations of the finished
layout.

The settings and the figures of the flow bench of the clean-clone CI run of
commit 8df05b1 on 2026-12-22, with the modulator in, are given in the
following table. The figures
come from the routed layout with extracted parasitics.

.. list-table::
   :header-rows: 1
   :widths: 56 44

   * - Setting or figure
     - Value
   * - CORE_UTILIZATION, CORE_MARGIN, PLACE_DENSITY
     - 40 %, 20 um, 0.60
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 60 um
   * - Routing tracks, Metal1 to Metal5 (x, y pitch)
     - 0.48 um, 0.42 um
   * - Global routing layer adjustment, Metal2 to Metal5
     - 0.3
   * - Fill cells
     - sg13g2_fill_1, sg13g2_fill_2
   * - OR_SEED, NUM_CORES
     - 1, 4
   * - violations
     - 0
   * - Worst setup slack, slow and fast
     - 0.554 ns, 1.276 ns
   * - Worst hold slack, slow and fast
     - 0.217 ns, 0.065 ns
   * - Core area (die area)
     - 109866 um² (140149 um²)
   * - Standard cell area, utilisation
     - 48689 um², 44 %
   * - Cells (flip-flops, clock buffers, repair buffers)
     - 2859 (427, 103, 236)
   * - Run time on 4 cores
     - 4.9 min

The modulator's 24-bit registers and the fraction registers make most of
the growth over the integer controller (138 flip-flops in 29883 um² of core
before). In a development run of the flow on 2 cores, made before the NI delay
registers were added,
the worst setup path at slow ran from the falling-edge flop of the narrow
settings to the lf_r3 output, whose output delay leaves half a period, and
the modulator's adders (acc1 to acc2) kept 1.17 ns of slack at 6 ns, so they
need no pipeline. The flow's own worst slack over both corners agrees with
the OpenSTA figures to 0.1 ps.
