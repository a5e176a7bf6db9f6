.. ==============================================================================
.. design_review.rst      review findings and the runs that cover them
.. ==============================================================================

Design review
=============

1 Scope
-------

The plan was reviewed before any circuit was designed, by working concrete
cases through it (headroom, range, stability and start-up at the worst corner,
the logic's sequences and the run time of the longest run). The plan was then
fixed. A second reading of the plan and the specification later added the
cases S-1 to S-3. The table below keeps each finding with its severity, its
fix and the run that covers it. A figure named here comes from the run given
in its row; "schematic" means the SPICE netlists of the blocks with estimated
wire loads, not an extracted layout.

2 Findings
----------

The findings and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A pump current from the beta multiplier scales as 1/(mu R^2), so Icp R1
       spreads about 3 to 1 over the corners and the crossover reaches
       8.4 MHz with 43 degrees at slow.
     - blocks a limit
     - Icp is set by a V/I converter forcing vhold across rppd units of the
       same width and orientation as R1.
     - Loop bench, pump part: @DR1@. The model's bandwidth and phase margin
       rows are not run yet.
   * - DR-2
     - With the varactor gates on the tank common mode the C-V step falls at
       vctrl 0.2 to 0.3 V, below the lock window.
     - blocks a limit
     - Gates AC-coupled through cap_cmim and biased at vgate (5/6 vdd)
       through rppd.
     - Loop bench, oscillator part: @DR2@.
   * - DR-3
     - The varactor's channel capacitance on vctrl beside a 0.7 pF C2 cuts
       the phase margin to 50 to 54 degrees.
     - blocks a limit
     - C2 cut to 0.30 pF; the vctrl capacitance is measured and loads the
       phase-domain oscillator of the settling run.
     - Loop bench, oscillator part: @DR3@. It is above the 0.25 to 0.6 pF
       that the plan assumed at 0.35 V, so the model's phase margin must be
       taken with the measured values (model not run yet).
   * - DR-4
     - The fb Gray count is sampled on the clk_ref edge that fb aligns to.
     - blocks relock
     - Sample on the falling edge of clk_ref, then synchronise.
     - Not run yet (logic not built).
   * - DR-5
     - A two-count window threshold misses a railed loop 0.25 % off.
     - blocks relock
     - Count difference accumulated from loop closure, lock after eight
       clean windows, loss of lock on any later difference.
     - Not run yet (logic not built).
   * - DR-6
     - The four search trials never measure band 0.
     - blocks cold start at a corner
     - A search ending at code 0 or 15 still closes the loop.
     - Not run yet (logic not built).
   * - DR-7
     - A buffer on ref alone adds 50 to 120 ps of static phase error.
     - blocks a limit
     - Identical buffers with identical loads on ref and fb inside the pfd.
     - Loop bench, settling run: @DR7@.
   * - DR-8
     - At vctrl 0.85 V and 1.14 V a single-type replica amplifier loses
       regulation over half the window.
     - blocks a limit
     - Rail-to-rail replica amplifier (two complementary input pairs),
       long-channel sources.
     - Loop bench, pump part, up/down mismatch at typ: @DR8@. The pump
       block bench also ran slow and cold (doc/failures/pump.rst).
   * - DR-9
     - Off bank drains follow the tank below ground.
     - costs margin
     - Drain resistors driven by the inverted bit.
     - Oscillator block bench: off drains never below 0.70 V at any corner
       run. The frequency 50 ns and 1 us after a code change is not run yet.
       The off drains now peak at up to 1.69 V at fast, above the kit's
       1.6 V rating; listed as open.
   * - DR-10
     - Hold on vctrl alone leaves C1 charging through R1 and vctrl sagging
       about 40 mV in the first count window.
     - costs margin
     - Hold switches connect vhold to both vctrl and C1.
     - Pump block bench: C1 within 5 mV of vhold 155 ns after hold at slow
       and cold from 0 V (doc/failures/pump.rst). The full power-up
       sequence with the logic is not run yet.
   * - DR-11
     - A behavioural 4 GHz oscillator and dividers need millions of steps
       for a 5 us settling run.
     - costs the CI budget
     - One phase-domain block emits only the fb edge after the fitted
       divider delay.
     - Loop bench, settling run: @DR11@.
   * - S-1
     - Before lock, fb can cross the falling clk_ref sampling edge while the
       loop pulls it in, which leaves a permanent one-count difference in an
       accumulator that runs from loop closure, so lock is never declared and
       a full search follows.
     - blocks lock
     - Before lock, clear the accumulator and restart the eight windows
       whenever a difference appears; accumulate without clearing only after
       lock. The logic bench sweeps the fb phase at closure over 8 ns.
     - Not built yet (logic); listed as pending.
   * - S-2
     - A loop railed 0.2 % off slips one count in up to 500 cycles, fewer than
       the 256 cycles of the eight windows can show, so lock can be declared
       and relock from the same stale code repeats without a search.
     - false lock
     - Require the absence of UP or DN pulses longer than about 1 ns through
       the eight windows (a flag from the pfd), and count a loss of lock soon
       after lock as a failed relock.
     - Not built yet (logic and pfd flag); listed as pending.
   * - S-3
     - out_sel is launched by clk_ref and sampled in the 2 GHz domain. With
       the encoding 0, 1, 2 a change from 1 GHz to 500 MHz can be sampled as
       00 for a cycle and send 2 GHz pulses to a tree timed for 1 GHz. The
       first suggested fix, 00, 01 and 1x for 2 GHz, 1 GHz and 500 MHz,
       still passes through 00 on a change from 01 to 10.
     - blocks the clock tree
     - The postdiv decodes 00, 01, 11 as 2 GHz, 1 GHz, 500 MHz and the
       unused 10 as 500 MHz, synchronises each bit and changes the ratio
       only where the counter wraps. The logic must step out_sel one bit
       at a time along 00, 01, 11, so no mixed sample selects a clock faster
       than the faster of the old and new settings.
     - Postdiv block bench (doc/failures/postdiv.rst); the logic rule is
       not built yet and is listed as pending.
