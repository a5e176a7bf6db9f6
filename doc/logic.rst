.. ==============================================================================
.. logic.rst              pll_ctrl controller datasheet
.. ==============================================================================

pll_ctrl controller
===================

1 Design
--------

pll_ctrl is the synchronous controller of lugtank-pll, written in
SystemVerilog in ``rtl/`` and clocked from the 125 MHz reference (clk_ref).
It powers the loop up, selects the oscillator band by a binary search on fb
counts, detects lock and loss of lock, relocks from a stored band code and
holds a small register block. Every flop has an asynchronous reset from
rst_n, which is released synchronously in each clock domain.

The top level contains the blocks listed below, one block a file.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - pll_seq
     - Start-up sequencer, stored band code, relock and failure count
   * - pll_search
     - Four-step binary band search on fb counts
   * - pll_fbcount
     - Gray-coded fb counter in the fb domain, its sampling and transfer
   * - pll_lockdet
     - Lock and loss-of-lock detector, lock timeout, slip flag clear
   * - pll_regs
     - CTRL, STATUS and BAND registers, out_sel stepping
   * - pll_sync, pll_capture, pll_reset_sync
     - Synchronisers for fb counts, slip, vlow and vhigh, and the resets

The fb counter is a 4-bit Gray counter clocked by fb. Its value is sampled on
the falling edge of clk_ref, which lies 4 ns from the rising edge that fb
aligns to in lock, and then passes a two-flop synchroniser. The difference of
successive samples is the fb advance of each reference cycle, which the search
and the lock detector use.

2 Ports
-------

The ports are listed in the following table. Asynchronous inputs are
synchronised inside the block.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - 125 MHz reference clock
   * - rst_n
     - in
     - Reset, asserted low, asynchronous
   * - fb
     - in
     - Divided oscillator clock from div8, asynchronous
   * - enable
     - out
     - Bias, oscillator and dividers on
   * - amp_fast
     - out
     - Boosts the oscillator's amplitude loop, from each rise of enable until
       hold falls and during each search
   * - band[3:0]
     - out
     - Bank code, 0 is the highest frequency
   * - hold
     - out
     - Connects vhold to vctrl and C1 through the hold switches
   * - pump_en
     - out
     - Charge pump enabled
   * - div_rst
     - out
     - Restarts div8 at the start of each search step
   * - out_sel[1:0]
     - out
     - Post-divider select, 00, 01 and 11 for 2, 1 and 0.5 GHz
   * - vlow, vhigh
     - in
     - vctrl window comparator outputs, asynchronous
   * - slip
     - in
     - Long-pulse flag of the pfd, asynchronous, latched until slip_clr
   * - slip_clr
     - out
     - Clears the slip flag, high while the loop is open
   * - locked
     - out
     - Lock declared
   * - cal_fail
     - out
     - A band search was not followed by lock
   * - reg_addr[1:0], reg_wdata[7:0], reg_we
     - in
     - Register write port, sampled on the rising edge of clk_ref
   * - reg_rdata[7:0]
     - out
     - Register read data, selected by reg_addr

3 Registers
-----------

The register map is given in the following table. Reserved bits read 0.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 56

   * - Register
     - Address
     - Bits
     - Reset
     - Function
   * - CTRL
     - 0
     - 0
     - 1
     - enable: the sequencer runs; 0 turns the loop off
   * -
     -
     - 1
     - 0
     - Relock request, write 1 (reads 0)
   * -
     -
     - 2
     - 0
     - Search request, write 1 (reads 0)
   * -
     -
     - 5:4
     - 11
     - out_sel setting; a write of 10 is stored as 11
   * - STATUS
     - 1
     - 0
     - 0
     - locked
   * -
     -
     - 1
     - 0
     - cal_fail
   * -
     -
     - 2
     - 0
     - searching
   * -
     -
     - 5:4
     - 11
     - out_sel as driven (read only)
   * - BAND
     - 2
     - 3:0
     - 1000
     - Stored band code; a write overrides it and starts a relock

A write to CTRL changes every field, so software must write back the
out_sel setting with a request.

4 Sequences
-----------

4.1 Start-up and band search
............................

After reset the sequencer asserts enable and hold together, so C1 and vctrl
are charged to vhold before the loop closes. The search starts once the fb
count has advanced by 8, which takes eight reference cycles with the
oscillator running near 4 GHz. Each of the four search steps sets a trial code
from the MSB down, restarts div8 for one cycle, waits 4 cycles and counts fb
over 128 cycles. The count window runs from the falling clk_ref edge of the
last wait cycle to the falling edge 128 cycles later. Its samples reach the
search two cycles late through the synchroniser, so a step takes 135 cycles.
A count of 128 or more means the oscillator is fast, so the trial bit is kept
and adds capacitance. The search therefore ends on the lowest-frequency band
that still reaches 4.0 GHz at vhold.

Code 0 is never measured, because its trial would need a fifth step. A search
that ends at code 0 or 15 closes the loop like any other, and cal_fail is set
only when no lock follows.

At the end of the search the code is stored, hold falls, pump_en rises and the
lock detector starts.

amp_fast boosts the oscillator's amplitude loop so that the swing settles
before and during the count windows. It rises with enable, after reset or a
write of CTRL.enable from 0 to 1, and falls with hold. It rises again for
every later search and falls with hold at its end, but it stays low during a
relock, because the band and the swing do not change. A register of the
sequencer marks the time from the rise of enable to the first fall of hold,
so no delay but the sequence sets the boost.

4.2 Lock detection
..................

The lock detector compares the fb advance with one count a cycle from loop
closure, in 32-cycle windows. A window is clean when it shows no count
difference, no slip flag and vctrl inside the vmon window (vlow and vhigh
low). Lock is declared after eight consecutive clean windows.

Before lock, any count difference, slip flag or vctrl outside the window
clears the accumulated difference and restarts the eight windows. fb may cross
the falling sampling edge once while the loop pulls in, and the difference
that this leaves must not block lock. After lock, the difference accumulates
without clearing, and any difference, a slip flag or vctrl outside the window
is a loss of lock.

slip_clr is high while the loop is open. After a slip flag has been seen it
is pulsed for one cycle, and the flag is ignored for three cycles while the
synchroniser still holds the old value.

4.3 Loss of lock and relock
...........................

A loss of lock starts a relock from the stored code: 13 cycles (0.1 us) of
hold, then the loop closes again. A relock has failed when lock is lost again
within 16 windows of being declared, or when vctrl stays outside the vmon
window for a whole window while the relock waits for lock. A loss after a lock held longer than
16 windows clears the failure count. The second failed relock in a row starts
a full search.

If no lock is declared within 750 cycles (6 us) of loop closure, a full
search starts. When that closure followed a search, cal_fail is also set. It
stays set until lock is declared, while the search repeats.

A write to BAND stores the written code and relocks from it. A relock or
search request in CTRL starts the same sequences. Clearing CTRL.enable turns
the loop off at once.

4.4 Output select
.................

The postdiv samples out_sel in its 2 GHz domain and takes up to four
reference cycles to pass a change. out_sel therefore moves one step at a time
along 00, 01, 11, with at least four cycles between steps, and a write of 10
is stored as 11. No mixed sample can then select a clock faster than both the
old and the new setting.

5 Timing
--------

The sequence timing, in reference cycles of 8 ns, is given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Interval
     - Cycles
     - Time
   * - Search step (restart, wait, synchroniser, count)
     - 1 + 4 + 2 + 128
     - 1.080 us
   * - Four search steps
     - 540
     - 4.320 us
   * - Lock window
     - 32
     - 0.256 us
   * - Clean windows for lock
     - 8
     - 2.048 us
   * - Early-loss span after lock
     - 16 windows
     - 4.096 us
   * - Lock timeout from loop closure
     - 750
     - 6 us
   * - Relock hold
     - 13
     - 0.104 us
   * - Minimum time between out_sel steps
     - 4
     - 32 ns

6 Verification
--------------

The logic bench (``tb/run_logic.py``, signoff bench ``logic``) closes the loop
around pll_ctrl in Icarus with cocotb. At every rising clk_ref edge it steps
the event-driven loop model once with the controller's outputs, drives fb at
the model's edge times, latches the model's slip flag until slip_clr, and
drives vlow and vhigh at the end of the cycle. The parameter sets at typ, slow
and fast are generated by ``tb/make_cases.py`` from the model bench runs. A
second build replaces every capture flop by a model that returns old or new
data at random when the input changes within 50 ps of the sampling edge.

The cases are listed in the following table. Each one passes only when every
check in its row holds.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Case
     - Checks
   * - reset
     - No output bit is x or z from the first edge in reset on, through
       start-up and a reset in the middle of a search; reset values 100 ps
       into an asynchronous reset.
   * - cold_<corner>
     - One search, lock declared and held, no cal_fail, the band equal to
       the model's own search and among the bands it allows.
   * - phase_<corner>_<n>ns
     - As cold start, with the fb phase at closure swept over 8 ns in 1 ns
       steps (0.5 to 7.5 ns) at each corner.
   * - railed_150ppm, railed_300ppm, railed_0p2pct
     - A 12 us drift leaves the stored band railed that far from 4.0 GHz.
       locked must be low from 4 cycles after vctrl leaves the window until
       a full search starts, and lock must follow the search.
   * - range_below_reach, range_above_reach
     - Every band shifted 1 % out of reach. The search ends at code 0 or 15,
       cal_fail is set and locked never rises.
   * - search_code_0
     - Band 0 locks at vhold and band 1 is one count short. The search ends at
       code 0 and locks without cal_fail.
   * - relock_step
     - A 3 % frequency step for 16 cycles loses lock. A relock from the
       stored code follows, without a search, and locks.
   * - relock_failures
     - Three such steps, the last two four windows after lock. The first two
       losses relock, the third starts a full search.
   * - slip_flag
     - A slip flag in lock is a loss of lock within 5 cycles. A flag before
       lock delays lock by at least eight windows.
   * - band_override
     - A BAND write relocks on the written code, which reads back.
   * - register_requests
     - CTRL search and relock requests, disable and enable.
   * - amp_fast_cold
     - Cold start at fast. amp_fast rises with enable, stays high through
       start-up and the four trials and falls with hold, once.
   * - amp_fast_failures
     - As relock_failures, on to lock. amp_fast stays low in both relocks and
       is high from the full search's start until hold falls.
   * - amp_fast_search
     - CTRL search request in lock. amp_fast is high from the search's start
       until hold falls, and lock follows.
   * - amp_fast_relock
     - As relock_step. amp_fast stays low from the first lock on.
   * - amp_fast_enable
     - CTRL.enable written 0 and then 1 in lock at fast. amp_fast rises with
       enable and falls with hold after the new search, and lock follows.
   * - out_sel_<old>_to_<new>
     - All 16 pairs of written codes. No order in which the postdiv can see
       the bit changes gives a code faster than both settings, and the
       stored setting reads back.
   * - aperture_seed_<seed>
     - Cold start at typ in the aperture build with four seeds; in lock fb
       lies within 50 ps of clk_ref.
   * - aperture_relocks
     - 200 relocks at typ in the aperture build, each with its own seed.

The bench was run by hand (``build/work/logic/bench``) and through
``signoff sim`` (``build/work/logic/signoff-typ``) with the parameter sets of
the model bench runs at typ, slow and fast. All 65 cases passed, with no
unknown output, in about 40 s on one core. The amp_fast cases compare the
output with the rule of section 4.1 in every cycle from reset release on. The
parameter sets hold estimates of the amplitude state (start value, both time
constants and pushing) until the model bench measures them. The main figures
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure (model parameters)
     - typ
     - slow
     - fast
   * - Lock flag after reset release, cold start
     - 6.92 us
     - 7.42 us
     - 6.72 us
   * - Lock flag over the fb phase sweep
     - 6.77 to 7.50 us
     - 6.82 to 7.54 us
     - 6.73 to 7.34 us
   * - Band chosen at fb phase 0
     - 8
     - 6
     - 10
   * - Lock flag after a relock (relock_step)
     - 2.26 us
     -
     -
   * - cal_fail after reset release, range out of reach
     - 10.7 us
     -
     -

The lock flag comes eight windows (2.05 us) after the last disturbance of a
window, so it is not the lock time of the specification, which the model
bench reports.

The planted fault ``tests/faults/logic_no_prelock_clear.patch`` removes the
clearing of the count difference before lock. In a copy of the project with
the fault applied, the bench reported 14 failures: 11 cases of the fb phase sweep
(4 at typ, 3 at slow and 4 at fast), cold_slow, and two railed cases whose
full search was not followed by lock.

Runs on copies of the logic with one rule removed each gave the results
below. These copies are not part of the bench.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Removed
     - Result
   * - Falling-edge sampling of the fb count (sampled on the rising edge)
     - All aperture cases fail; the RTL build without the aperture still
       passes its cold starts.
   * - vmon in the lock detector
     - The three railed cases fail, locked high 865, 821 and 339 cycles.
   * - Slip flag in the lock detector
     - slip_flag fails.
   * - Early loss counted as a failed relock
     - relock_failures fails.
   * - Storing a write of 10 as 11
     - out_sel cases to and from 10 fail, the postdiv can see 00.

7 Synthesis
-----------

``yosys -p "read_slang rtl/*.sv; synth -top pll_ctrl"`` reads the sources
without warnings and maps the controller to 138 flip-flops and 615 generic
cells. ABC prints its usual note on a combinational network, which is
informational. The routed implementation, its constraints and its slack at
the slow and fast corners are described in ``doc/flow.rst``.
