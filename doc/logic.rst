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
holds a small register block. In fractional-N mode it also runs the
delta-sigma modulator of the fractional divider, clocked by the divider's
output fbf, applies the spread-spectrum profile to the modulator's word and
switches the loop to its narrow settings once the integer settings have
acquired. Every flop has an asynchronous reset from rst_n, which is released
synchronously in each clock domain (clk_ref, fb and fbf).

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
     - CTRL, STATUS, BAND, FRAC, NINT and MODE registers, out_sel stepping
   * - pll_dsm
     - MASH 1-1-1 modulator in the fbf domain and the handshake of its word
   * - pll_ssc
     - Spread-spectrum profile on the NI.F word
   * - pll_sync, pll_capture, pll_reset_sync
     - Synchronisers for fb counts, slip, vlow, vhigh and the handshake, and
       the resets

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
     - Feedback clock from fbmux (div8 in integer mode, fbf in fractional
       mode), asynchronous
   * - fbf
     - in
     - Output of the fractional divider (mmd), asynchronous. Clocks pll_dsm,
       and stops in integer mode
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
   * - frac_en
     - out
     - Fractional mode. Selects fbf at fbmux, enables the fractional divider
       and selects the pfd's long slip threshold
   * - ratio[3:0]
     - out
     - Division ratio less 28 (0 to 8) for mmd, launched on the rising edge
       of fbf
   * - cp_eighth
     - out
     - Pump at an eighth of Icp (narrow setting)
   * - cp_offset
     - out
     - Pump offset current on, equal to frac_en
   * - lf_r1x
     - out
     - Series section of R1 in (narrow setting)
   * - lf_c1x
     - out
     - C1 extension connected (narrow setting)
   * - lf_r3
     - out
     - R3 in series (narrow setting)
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
   * - reg_addr[2:0], reg_wdata[7:0], reg_we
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
   * - FRAC0
     - 3
     - 7:0
     - 0
     - F[7:0], staged
   * - FRAC1
     - 4
     - 7:0
     - 0
     - F[15:8], staged
   * - FRAC2
     - 5
     - 7:0
     - 0
     - F[23:16]; a write commits F and NI
   * - NINT
     - 6
     - 7:0
     - 32
     - NI, staged; a write below 31 is stored as 31 and above 32 as 32
   * - MODE
     - 7
     - 0
     - 0
     - frac_en: fractional-N mode; a write that changes it starts a relock
   * -
     -
     - 1
     - 0
     - ssc_en: spread-spectrum profile on
   * -
     -
     - 2
     - 0
     - spread: 0.25 % (0) or 0.5 % (1) down-spread

A write to CTRL changes every field, so software must write back the
out_sel setting with a request.

In fractional mode the output is fref (NI + F / 2^24), in steps of 7.45 Hz.
FRAC0, FRAC1 and NINT are staged, and a write of FRAC2 commits the staged
bytes, its own byte and NI together, so the modulator never receives a torn
word. FRAC0, FRAC1 and NINT read back the staged values and FRAC2 the
committed F[23:16]. A change of frac_en changes the feedback path, so it
requests a relock like CTRL's relock request. The sequencer takes that
request only while the loop tracks, so frac_en should be changed while the
loop tracks or is disabled, and a search should be requested when the new
frequency needs another band.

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
whose count reaches 128. A band that falls up to one count (31 MHz) short of
4.0 GHz at vhold can be that band, since a window can hold 128 fb edges from
a band that reaches 127/128 of 4.0 GHz, so the loop may lock above vhold.

Code 0 is never measured, because its trial would need a fifth step. A search
that ends at code 0 or 15 closes the loop like any other, and cal_fail is set
only when no lock follows.

At the end of the search the code is stored, hold falls, pump_en rises and the
lock detector starts.

amp_fast boosts the oscillator's amplitude loop so that the swing settles
quickly for the count windows. It rises with enable, after reset or a write
of CTRL.enable from 0 to 1, and falls with hold. It rises again for every
later search and falls with hold at its end, but it stays low during a
relock, because the band and the swing do not change. A register of the
sequencer marks the time from the rise of enable to the first fall of hold,
so no delay but the sequence sets the boost. After reset, and after a write
of CTRL.enable from 0 to 1, the bias starts on the same enable as the core,
so the first count window can open before the swing has settled.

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

5 Fractional-N mode
-------------------

5.1 Modulator
.............

pll_dsm is a MASH 1-1-1 modulator with three 24-bit accumulators, clocked by
the rising edge of fbf. At every edge, with each value on the right taken
before the edge, the following registers are loaded.

- The ratio register takes NI + y, where
  y = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2] lies in -3
  to +4 and c1 to c3 are the carry registers of the three stages.
- The first stage adds F and the dither bit, the second stage adds the first
  stage's accumulator and the third adds the second's. Each carry is bit 24
  of the 25-bit sum.
- Each carry passes into a delay line of two registers.
- The 23-bit dither register (x^23 + x^18 + 1) shifts left and takes
  bit 22 XOR bit 17. Its bit 0 is the dither bit.

The ratio register holds the ratio less 28 (0 to 8), the word that mmd loads
for its next division. After reset it holds 4 (ratio 32), the accumulators,
carries and delay lines are 0, the dither register holds 5D2B1 (hex), F is 0
and NI is 32. The class Mash111 of ``model/dsm.py`` describes the same
sequence bit for bit. The parameter DITHER = 0 removes the dither for the
modulator's own cases, and pll_ctrl uses the default of 1.

fbf does not run in integer mode, so every flop of the fbf domain takes rst_n
asynchronously. Its reset synchroniser releases the domain at the second fbf
edge, and the ratio therefore stays at 4 over the first two fbf edges after
reset.

5.2 Word transfer
.................

The NI.F word reaches the fbf domain through a toggle handshake. The clk_ref
side loads the word into a hold register and toggles request, but only while
the returned toggle (acknowledge) equals request. A word that changes while a
transfer is in flight waits, so the newest word is sent once the handshake
is free. On the fbf side request passes three flops. The edge at which the
second and third flops differ loads F and NI from the hold register, and the
modulator uses them from the next edge on. That edge is the third fbf edge
after the toggle, so the held word has been stable for two fbf periods. The
third flop returns to clk_ref through a two-flop synchroniser as
acknowledge. NI is 31 or 32, so the transfer carries F and bit 29 of the
word (25 bits).

A transfer takes about six reference cycles from the toggle to the return of
acknowledge. While fbf stops in integer mode, a transfer waits and completes
once fractional mode starts.

5.3 Spread-spectrum profile
...........................

pll_ssc forms the word sent to the modulator from the committed word W
(NI.F, 30 bits). With ssc_en clear the word is W. With ssc_en set it is
W less position x step, clamped to no less than 31.0, where
step = (W >> 16) + (W >> 18) + (W >> 21), doubled when spread is set. 128
steps take about 0.25 % (0.5 %) off the word, a down-spread.

The position (0 to 128) moves by one every 16 reference cycles in a triangle,
which turns at 128 and at 0 and takes 4096 cycles (30.5 kHz) a period. The
position is held at 64, the centre of the sweep, while ssc_en is low and
while the loop is not running closed with its narrow settings in (hold high,
a search, a relock and the cycles before the narrow switch). The band search
and the acquisition therefore run at the centre of the sweep (design review,
DR-17). When the narrow settings switch in, the triangle starts from 64 with
the position rising (frequency falling). The function ssc_offsets of
``model/dsm.py`` (start_step 64, falling first) gives the same position in
every cycle, its cycle 0 being the reference cycle that begins at the edge
where the narrow settings switch in.

The product position x step is formed by shift and add in eight cycles after
each change of the position, of W or of MODE. The new word leaves pll_ssc
nine cycles after that change, and no word that mixes an old step or
position with a new one is sent. A new W committed in the middle of a sweep
keeps the position and takes its step from the new W. Each step's word
passes the handshake well within the 16 cycles of a step.

5.4 Narrow loop settings
........................

In fractional mode the loop acquires and relocks with the integer settings
while the modulator runs. cp_eighth, lf_r1x, lf_c1x and lf_r3 then rise
together 250 reference cycles (2 us) after the loop closes, counted from
the edge at which hold falls and pump_en rises. The switch is made by count
and not at the lock flag, which comes at least 2.05 us after closure (design
review, DR-26). The four outputs fall at once when the loop stops running
closed (hold rises for a relock or a search, or the loop is disabled) or
frac_en falls.

The four outputs are retimed on the falling edge of clk_ref, so they change
4 ns after the reference edge. In fractional mode the pump's offset is a sink
current after the reference edge and the loop rests with fb about 0.7 ns
late, so all pump current flows within the first 1.5 ns of the cycle and
none flows at the switch.

frac_en follows MODE.frac_en one cycle after the write, on the edge where the
relock that the write requests raises hold, so fbmux changes while the loop
is held. cp_offset equals frac_en, so the offset also flows during
acquisition and the rest phase is the same in the integer and narrow
settings. frac_en also selects the pfd's long slip threshold. With frac_en
low every integer-mode output behaves exactly as without the fractional
logic, and the narrow settings stay low.

5.5 Band search
...............

The band search counts edges of fb as in integer mode. In fractional mode fb
carries fbf, whose mean ratio is NI + F / 2^24 at the centre of the sweep
(W less 64 steps with ssc_en set). The 128-cycle count therefore reaches the
same threshold of 128 when the oscillator runs above fref times that ratio,
and the threshold follows NI + F without a change to the search.

6 Timing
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
   * - Narrow settings after loop closure
     - 250
     - 2 us
   * - Spread profile step, period
     - 16, 4096
     - 128 ns, 32.8 us
   * - Word from a change of position, W or MODE to pll_dsm's hold register
     - 9 + 1
     - 80 ns
   * - Handshake from the toggle to the load in pll_dsm
     - 3 fbf edges
     - about 24 ns

7 Verification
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

The bench drives fbf low, so frac_en stays low in every case. It was run
again by hand (``build/work/logic/bench``) after the fractional logic was
added. All 65 cases passed with no unknown output, the new outputs included,
and every figure it printed equal to the run before the change.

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

The modulator's cases (``tb/dsm_cases.py``, function run_cases) run pll_dsm
alone in Icarus with cocotb, in one build with the dither and one with
DITHER = 0. clk_ref runs at 125 MHz, and fbf comes from a model of the
divider whose period after each edge is the ratio just launched, in
oscillator cycles of 250 ps. The expected word at every fbf edge is replayed
from the recorded edge times of both clocks through the rules of the
handshake and the class Mash111 of ``model/dsm.py``. The cases are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Checks
   * - dsm_reset
     - ratio is known and 4 at 100 ps into reset, with fbf idle after
       release, over the first two fbf edges, and 100 ps into a reset with
       fbf stopped.
   * - dsm_exact_third, dsm_exact_half, dsm_exact_edge, dsm_exact_top
     - NI.F of 31 + 555555, 31 + 800007, 32 + 000003 and 32 + FFFFFD (F in
       hex) written before reset release. Every word of 10,000 fbf edges
       equals the reference.
   * - dsm_reload
     - Seven word changes over 4000 edges, among them an unchanged word and
       three changes one cycle apart. Every word equals the reference, the
       word overtaken in flight is never loaded and the last word is loaded.
   * - dsm_slope
     - 32,768 edges at 31 + 555555 with the dither. The spectrum of the
       accumulated phase (Welch, Hann segments of 4096, linear detrend)
       rises 40 +/- 3 dB/decade from 0.003 to 0.03 cycles per division.
   * - dsm_exact_plain_third
     - As dsm_exact_third, without the dither.
   * - dsm_mean_five_sixteenths, dsm_mean_three_sixty_fourths
     - Without the dither at 31 + 5/16 and 32 + 3/64. The mean ratio over
       four windows of one full period each (32 and 128 edges, the period of
       the model's state) equals NI + F / 2^24 exactly.

The cases were run by hand (``build/work/dsm``). All 10 passed in 8 s on one
core, with no mismatch over 54,000 compared edges, a slope of 39.3 dB/decade
and mean ratios of exactly 31.3125 and 32.046875. The slope estimate, the
exact mean and the replay of the handshake have their own pytest cases
(``tests/test_dsm_cases.py``). Runs on copies of pll_dsm with one rule
changed each gave the results below. These copies are not part of the bench.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Changed
     - Result
   * - c2[n-1] and c2[n-2] swapped in y
     - Every exact case, dsm_reload and dsm_slope fail.
   * - Dither register tap at bit 18 instead of 17
     - The exact cases with the dither and dsm_reload fail.
   * - No dither in the build with DITHER = 1
     - The exact cases with the dither and dsm_reload fail.
   * - Word loaded one fbf edge early
     - Every exact case and dsm_reload fail.
   * - Third stage adding the second stage's new sum
     - Every exact case, dsm_reload and dsm_slope fail.
   * - New word sent without waiting for acknowledge
     - dsm_reload fails.

8 Synthesis
-----------

``yosys -p "read_slang rtl/*.sv; synth -top pll_ctrl"`` reads the sources
without warnings and maps the controller to 424 flip-flops and 1574 generic
cells, with no latch. ABC prints its usual note on a combinational network, which is
informational. The routed implementation, its constraints and its slack at
the slow and fast corners are described in ``doc/flow.rst``.

9 Fractional-mode verification
------------------------------

9.1 Closed loop
...............

``tb/run_logic.py --frac`` (signoff bench ``frac_logic``) closes the loop
around pll_ctrl in fractional mode and then runs the modulator's own cases of
section 7. Its figure ``failures`` counts the failed cases of both. A case
that cannot run (a model error, an unknown output, no record or a crash of
Icarus) makes the bench exit non-zero.

The fractional cases (``tb/frac_cases.py``) drive the loop model of
``model/frac.py`` (class FracLoop, narrow settings from FracSettings.plan)
through the driver of the integer bench, with frac_en and the narrow outputs
of the RTL as further model inputs. The model is told that the narrow
settings are in only while cp_eighth, lf_r1x, lf_c1x and lf_r3 are all high.
It takes them at the rising edge after the RTL moves them, 4 ns late, and no
pump current flows in those 4 ns. fbf is driven with the same edges as fb
whenever the model's division was set by the fractional divider, and stays
low otherwise.

The ratio of each division comes from a mirror of pll_dsm in Python
(``tb/frac_loop.py``): class Mash111 of ``model/dsm.py``, stepped at every
fbf edge that the bench drives. After each rising clk_ref edge the mirror
reads request and the held word of pll_dsm through the hierarchy. It loads the
word at the third fbf edge after a toggle of request and uses it from the
next edge on, and it ignores the first two fbf edges after reset. At every
rising edge the RTL's ratio must equal the word that the mirror launched last,
and a single difference fails the case. A copy of the mirror that loads one
edge early failed frac_write_in_sweep with 2411 differing cycles, and one
without the dither failed frac_cold_third_typ with 532. These copies are not
part of the bench.

Every case also checks the narrow outputs against the rule of section 5.4,
with the count replayed from the recorded pump_en and frac_en. The four
outputs must change together, at falling clk_ref edges only, exactly 250.5
cycles after the rising edge at which pump_en rises and half a cycle after
the one at which it falls. cp_offset must equal frac_en in every cycle.

9.2 Cases
.........

The cases run with the parameter sets of ``tests/cases/`` and the words in
the following table. Each word's frequency lies in the 3.9 to 4.1 GHz range.

.. list-table::
   :header-rows: 1
   :widths: 16 12 20 52

   * - Word
     - NI
     - F (hex)
     - Output at 125 MHz
   * - third
     - 31
     - 555555
     - 3.9167 GHz
   * - edge
     - 32
     - 000003
     - 4.0 GHz plus 22 Hz
   * - half
     - 31
     - 800007
     - 3.9375 GHz, widest modulator excursion

The cases and their checks are listed in the following table. A cold start
disables the loop, writes NINT, FRAC0 to FRAC2 and MODE, and then enables it.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Case
     - Checks
   * - frac_reset
     - New outputs at their reset values, no output bit x or z from reset on
       through a fractional lock with the spread on and a reset in it, reset
       values 100 ps into that reset, integer mode after it.
   * - frac_cold_<word>_<corner>
     - third and edge at typ, slow and fast. One search, frac_en high
       throughout, lock declared within 1000 ppm of the word and held, no
       cal_fail, no slip flag in lock, the band among those that the model's
       search can choose for the word.
   * - frac_relock_<word>_<corner>
     - A CTRL relock request in lock. Relock on the same band without a
       search, lock and no slip flag in lock.
   * - frac_half_slip
     - Cold start with F near one half at slow, the corner with the widest
       pfd reset pulse, held 640 cycles. No slip flag in lock (design review,
       DR-15).
   * - frac_mode_switch
     - Integer lock at typ, then MODE.frac_en set and cleared. Each change
       makes exactly one relock, on the same band and without a search, with
       frac_en moving at the edge where hold rises, and lock follows. fbf runs
       in fractional mode, stops within two edges of the switch back, and the
       narrow outputs stay low in integer mode.
   * - frac_narrow_switch
     - third at typ, cold start and relock. The narrow outputs rise 250.5
       cycles after each closure and fall 0.5 cycles after the relock opens
       the loop.
   * - frac_ssc_cold_cal, frac_ssc_hot_cal
     - edge with the 0.25 % spread, calibrated at the other temperature end
       (table below), a drift back over 1500 cycles and one sweep period of
       4096 cycles. vctrl inside vmon's thresholds, lock held from the first
       lock on, the words loaded in the modulator following ssc_offsets from
       the centre, and at least 255 profile steps in the period.
   * - frac_railed_150ppm, frac_railed_300ppm, frac_railed_0p2pct
     - The railed cases of section 7 with the edge word in fractional mode.
   * - frac_write_in_sweep
     - third with the spread at typ, F raised by 4000 (hex) LSB 512 cycles
       after lock. No relock or search, lock held, and the loaded words below
       the old and then the new word along one profile, through the turn at
       the bottom of the sweep.

The drift of the calibration is emulated as in the model bench. The search
runs on every band frequency times a ratio, which then returns to 1 over
1500 cycles, so the loop ends in the band chosen at the other end. The lock
voltages after calibration at the other temperature end are taken from the
oscillator bench (rows lock_cold_calibration and lock_hot_calibration,
schematic with the extracted bank, clean-clone CI run of de68fc0). At the
corner where each lies nearest to an end of 0.35 to 0.85 V, the band whose
lock voltage at the sweep's centre lies nearest to it is taken. The ratio
sets that band surely fast and the next one surely slow for the search, as
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 12 14 12 18 16

   * - Case
     - Corner
     - Drift figure
     - Band
     - Lock voltage
     - Ratio
   * - frac_ssc_cold_cal
     - fast
     - 0.7652 V
     - 11
     - 0.808 V
     - 1.01135
   * - frac_ssc_hot_cal
     - fast
     - 0.6573 V
     - 10
     - 0.635 V
     - 1.00132

9.3 Results
...........

The figures come from the fractional logic bench of the clean-clone CI run
of commit 8df05b1 (``signoff run signoff/frac.toml``), with the parameter
sets of ``tests/cases/`` and the model's narrow settings. 31 of the 32 cases
passed, and frac_railed_150ppm failed as the bench's one listed miss (design
failures of the logic, note 8), so the bench printed failures = 0 and
listed_misses = 1. The RTL's ratio equalled the mirror in every cycle of
every case. The main figures (model) are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - typ
     - slow
     - fast
   * - Lock flag after the enable write, third
     - 7.21 us
     - 7.02 us
     - 6.72 us
   * - Lock flag after the enable write, edge
     - 7.05 us
     - 6.82 us
     - 6.82 us
   * - Lock flag after a relock request (third and edge)
     - 2.17 us
     - 2.17 us
     - 2.17 us
   * - Widest UP pulse in lock, cold start (third, edge)
     - 1.03, 1.11 ns
     - 1.07, 1.17 ns
     - 0.99, 1.09 ns
   * - Widest UP pulse in lock, F near one half
     -
     - 1.30 ns
     -
   * - Narrow switch after closure, cold start and relock
     - 250.5 cycles
     -
     -
   * - vctrl over the sweep, calibrated cold (vmon margin)
     -
     -
     - 0.779 to 0.839 V (119 mV)
   * - vctrl over the sweep, calibrated hot (vmon margin)
     -
     -
     - 0.614 to 0.658 V (279 mV)
   * - Widest UP pulse in the sweep, calibrated cold, hot
     -
     -
     - 1.52, 1.32 ns

The widest UP pulse of the spread after a cold calibration leaves 77 ps to
the 1.6 ns slip threshold, the least margin of any case. An earlier run, in
which pll_dsm added a loaded NI to the ratio three edges before the F loaded
with it, failed both spread cases where the sweep crosses 32.0 (design
failures of the logic, note 7).

The whole fractional bench took 61 s of wall time in the same CI run, beside
the PLL's configuration (32 cases, the modulator's included). The reference
cycles of each case are listed in the following table. They are set by
counts in the case file, and the bench prints them with each case's time on
stderr.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Case
     - Cycles
     - Time
   * - frac_reset
     - 1350
     - 1.38 s
   * - frac_cold_<word>_<corner>
     - 1017 to 1078
     - 0.64 to 0.98 s
   * - frac_relock_<word>_<corner>
     - 1449 to 1510
     - 0.99 to 1.36 s
   * - frac_half_slip
     - 1515
     - 1.02 s
   * - frac_mode_switch
     - 1925
     - 1.51 s
   * - frac_narrow_switch
     - 1510
     - 1.22 s
   * - frac_ssc_cold_cal, frac_ssc_hot_cal
     - 6482, 6506
     - 5.0, 4.4 s
   * - frac_railed_<offset>
     - 5539
     - 4.0 to 4.3 s
   * - frac_write_in_sweep
     - 2433
     - 1.67 s
   * - The modulator's ten cases
     -
     - 13.3 s
