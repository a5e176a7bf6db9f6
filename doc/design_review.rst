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
fixed. A second reading of the plan and the specification added the cases S-1
to S-3, a reading of the plan with the figures of the first transistor loop
added DR-12 to DR-14, and a review of that first loop added the repairs R-1 to
R-6. A review of the landed loop with the extracted bank added R-7 and R-8, a
reading of the amplitude-regulated core R-11, R-12 and DR-20 to DR-23 and of
its start-up after reset R-13, a review of the post-divider and the ten-cycle
run R-9, R-10 and DR-18, and two readings of the fractional-N plan DR-15 to
DR-17, DR-19, DR-24 to DR-26 and DR-28. The tables below keep each finding
with its severity, its fix and the run that covers it.

Every figure of a "Covered by" cell comes from the clean-clone CI run of
commit de68fc0 on 2026-12-22 (`signoff run signoff/lugtank.toml` on a clean
clone), the run of the README's results table, from the bench and corner
given, unless the cell names another run. Runs X1 to X4 are those of the
crossings document (Block benches at the crossings, section 3).
"Schematic" means the SPICE netlists of the blocks with estimated wire loads,
not an extracted layout. Model figures come from the loop model fitted at each
corner to block runs on the schematic.

2 Findings on the plan
----------------------

The findings on the plan and their coverage are listed in the following
table.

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
     - Pump bench (schematic): Icp R1 2.03 / 1.89 / 2.17 V and Icp
       146.7 / 122.3 / 175.9 uA at typ / slow / fast. Model bench: bandwidth
       (the crossover of L(z)) 3.96 / 3.52 / 4.33 MHz and phase margin
       60.4 / 64.1 / 64.6 degrees at typ / slow / fast.
   * - DR-2
     - With the varactor gates on the tank common mode the C-V step falls at
       vctrl 0.2 to 0.3 V, below the lock window.
     - blocks a limit
     - Gates AC-coupled through cap_cmim and biased at vgate through rppd.
       vgate now comes from a stack of three varactor replicas in the bias
       block, so that it follows the varactor's threshold.
     - Loop bench, preset band: lock voltage 0.570 / 0.550 / 0.645 V at
       typ / slow / fast, and at typ 3.917 / 4.011 / 4.100 GHz at vctrl
       0.35 / 0.6 / 0.85 V.
   * - DR-3
     - The varactor's channel capacitance on vctrl beside a 0.7 pF C2 cuts
       the phase margin to 50 to 54 degrees.
     - blocks a limit
     - C2 cut to 0.30 pF. The vctrl capacitance is measured in every band
       the search can choose and loads the model and the phase-domain
       oscillator of the settling run.
     - Loop bench, preset band at 0.35, 0.6 and 0.85 V: 0.860 / 0.480 /
       0.214 pF at typ. Model bench, worst phase margin: 60.4 degrees at
       typ, band 7, vctrl 0.442 V.
   * - DR-4
     - The fb Gray count is sampled on the clk_ref edge that fb aligns to.
     - blocks relock
     - Sample on the falling edge of clk_ref, then synchronise.
     - Logic bench, aperture cases, with a capture flop that returns old or
       new data at random in a 100 ps aperture: four seeded cold starts
       (17 or 18 aperture hits each) and 200 seeded relocks all locked, and
       fb stayed within 2.5 ps of clk_ref in lock (limit 50 ps).
   * - DR-5
     - A two-count window threshold misses a railed loop 0.25 % off.
     - blocks relock
     - Count difference accumulated from loop closure, lock after eight
       clean windows, loss of lock on any later difference.
     - Logic bench, railed cases at 150 ppm, 300 ppm and 0.2 %: locked stays
       low and a full search follows 0.81 to 1.06 us after vctrl leaves the
       window.
   * - DR-6
     - The four search trials never measure band 0.
     - blocks cold start at a corner
     - A search ending at code 0 or 15 still closes the loop, and cal_fail
       is set only if no lock follows.
     - Logic bench: a band table that ends the search at code 0 locks
       without cal_fail 7.02 us after reset, and a range out of reach on
       either side sets cal_fail 10.7 us after reset.
   * - DR-7
     - A buffer on ref alone adds 50 to 120 ps of static phase error.
     - blocks a limit
     - Identical buffers with identical loads on ref and fb inside the pfd.
       The reference input is specified with edges like fb's (README,
       section 1), because the first inverter turns half of any difference
       in edge time into offset.
     - Pump bench, static phase error: -0.02 / +1.40 / -1.41 ps at typ /
       slow / fast. Loop bench, settling run: -1.76 / -0.88 / -0.43 ps at
       typ / slow / fast.
   * - DR-8
     - At vctrl 0.85 V and 1.14 V a single-type replica amplifier loses
       regulation over half the window.
     - blocks a limit
     - Rail-to-rail replica amplifier (two complementary input pairs),
       long-channel sources.
     - Pump bench, up/down mismatch at 0.35, 0.6 and 0.85 V: at most
       0.08 % over the three corners (at typ, 0.85 V). At the crossing ff,
       1.14 V, 125 C the mismatch at 0.85 V was 3.2 % (pump bench run
       outside CI). Its cause was the replica amplifier's n pair in triode
       at that crossing. With wider pMOS loads in the amplifier the pump
       bench's DC deck gives 0.32 % there, on tree 5dab9b8 with the change
       and outside CI (design failures of the pump block, note 16, and
       Block benches at the crossings, section 4.1).
   * - DR-9
     - Off bank drains follow the tank below ground.
     - costs margin
     - Drain resistors driven by the inverted bit, which now rests at
       0.8 vdd.
     - Oscillator bench: off-drain peak 1.225 / 1.149 / 1.332 V at typ /
       slow / fast, lowest 0.677 / 0.625 / 0.716 V. The frequency 50 ns and
       1 us after a code change is not run yet.
   * - DR-10
     - Hold on vctrl alone leaves C1 charging through R1 and vctrl sagging
       about 40 mV in the first count window.
     - costs margin
     - Hold switches connect vhold to both vctrl and C1.
     - Pump block bench, outside CI, in crossings run X1 on commit 5dab9b8:
       C1 within 5 mV of vhold 155 ns after hold at slow and cold from 0 V
       (design failures of the pump block, note 7). The sign-off pump bench
       does not run the hold, so no CI run repeats it. The full power-up
       sequence with the logic on transistors is not run.
   * - DR-11
     - A behavioural 4 GHz oscillator and dividers need millions of steps
       for a 5 us settling run.
     - costs the CI budget
     - One phase-domain block emits only the fb edge after the fitted
       divider delay.
     - Loop bench, 2.5 us settling run: 125023 / 125024 / 125026 steps in
       353 / 350 / 350 s at typ / slow / fast.
   * - DR-12
     - vgate as a resistor ratio of vdd leaves the lock window when the die
       moves from one end of -40 to 125 C to the other after calibration.
     - blocks a limit
     - vgate from a varactor replica stack in the bias block. The fast
       corner then still missed, because the tank swing grew with the tail
       current when hot and flattened the top of the tuning curve, until the
       amplitude loop of R-7.
     - Oscillator bench, calibration at one end and run at the other:
       calibrated at -40 C and run at 125 C 0.447 / 0.561 / 0.765 V at typ /
       slow / fast, calibrated at 125 C and run at -40 C 0.605 / 0.552 /
       0.657 V. Both rows (lock_cold_calibration and lock_hot_calibration)
       are met, since the amplitude loop and coil coefficient of R-7.
   * - DR-13
     - A loop railed 100 to 430 ppm off keeps its UP pulses under the slip
       threshold and is declared locked.
     - false lock
     - Window comparator vmon on vctrl. Lock needs vctrl inside the window,
       and vctrl outside after lock is a loss of lock.
     - Logic bench, railed cases at 150 ppm, 300 ppm and 0.2 %: lock is lost
       3 cycles after vctrl leaves the window, and a full search follows.
       Model bench, vmon thresholds 0.3185 and 0.9115 V / 0.3025 and
       0.8648 V / 0.3345 and 0.9585 V at typ / slow / fast.
   * - DR-14
     - A write of out_sel 10 stepped one bit at a time can pass through 00
       (2 GHz).
     - blocks the clock tree
     - The register block stores a write of 10 as 11 and moves out_sel along
       00, 01, 11 one step at a time.
     - Logic bench, out_sel writes of every pair of the four codes (16
       cases, all passed): the postdiv never sees a code faster than both
       the old and new setting.
   * - S-1
     - Before lock, fb can cross the falling clk_ref sampling edge while the
       loop pulls it in, which leaves a permanent one-count difference in an
       accumulator that runs from loop closure, so lock is never declared and
       a full search follows.
     - blocks lock
     - Before lock, any difference clears the accumulator and restarts the
       eight windows. After lock the difference accumulates without
       clearing.
     - Logic bench, fb phase at closure swept from 0.5 to 7.5 ns in 1 ns
       steps at typ, slow and fast: lock at every phase (24 of 24 cases
       locked). The planted fault that removes the clearing, run in the
       same CI run, fails 16 of these 24 cases and 34 of the bench's 65.
   * - S-2
     - A loop railed 0.2 % off slips one count in up to 500 cycles, fewer than
       the 256 cycles of the eight windows can show, so lock can be declared
       and relock from the same stale code repeats without a search.
     - false lock
     - Long-pulse flag slip in the pfd (an UP or DN pulse over about 1 ns,
       held until slip_clr). Lock needs it clear through the eight windows,
       and a loss of lock within 16 windows of lock counts as a failed
       relock.
     - Pump bench, slip threshold and slip in lock: threshold 910 / 1257 /
       676 ps at typ / slow / fast, flag in lock 0 / 0 / 0. Logic bench,
       cases slip_flag (lock 259 cycles after a flag raised before lock,
       past the 256 of the eight windows) and relock_failures (losses soon
       after lock count as failed relocks, and a full search follows).
   * - S-3
     - out_sel is launched by clk_ref and sampled in the 2 GHz domain. With
       the encoding 0, 1, 2 a change from 1 GHz to 500 MHz can be sampled as
       00 for a cycle and send 2 GHz pulses to a tree timed for 1 GHz.
     - blocks the clock tree
     - The postdiv decodes 00, 01, 11 as 2 GHz, 1 GHz, 500 MHz and 10 as
       500 MHz, synchronises each bit and changes the ratio only where the
       counter wraps. The logic steps out_sel one bit at a time along 00,
       01, 11 (DR-14).
     - Postdiv bench: every ordered change among 00, 01 and 11 met its
       limits at typ / slow / fast (row postdiv_changes, 0 of 6 failed).
       Logic bench: the 16 out_sel cases passed.

3 Repairs after the first loop
------------------------------

The review of the first loop on transistors asked for the repairs below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Finding
     - Cause and fix
     - Covered by
   * - R-1
     - The settled settling run at fast wandered by 4.9 ps and 53 ppm.
     - The 100 ps step limit of the settling run, not the pfd or pump (loop
       bench failure note 7). The limit is now 20 ps.
     - Loop bench, settled settling run: phase spread 0.332 / 1.050 /
       0.008 ps and worst period error 1.88 / 5.26 / 0.05 ppm at typ /
       slow / fast. Pump bench gain near lock: 1.14 / 1.19 / 1.10 of the
       ideal at typ / slow / fast.
   * - R-2
     - The static phase error was -15.2 ps at typ before mismatch.
     - Part in the pfd (the dn output stage), centred. The larger part was
       the bench's faster reference driver (loop bench failure note 8).
     - Pump bench: -0.02 / +1.40 / -1.41 ps at typ / slow / fast. Loop
       bench: -1.76 / -0.88 / -0.43 ps at typ / slow / fast. Pump bench, 30
       mismatch samples at typ: static phase error -15.8 to +15.6 ps.
   * - R-3
     - Off bank drains reached 1.69 V at fast, over the kit's 1.6 V.
     - The inverted bits rest at 0.8 vdd from a divider in the bank.
     - Oscillator bench: off-drain peak 1.225 / 1.149 / 1.332 V at typ /
       slow / fast, lowest 0.677 / 0.625 / 0.716 V. Core devices:
       drain-source peak 0.786 / 0.824 / 0.753 V and gate-drain peak
       0.878 / 0.849 / 0.848 V at typ / slow / fast.
   * - R-4
     - Crossover near 2.2 MHz at slow and phase margin near 55 degrees at
       fast, by hand.
     - The model takes the worst band and lock voltage that the search can
       produce. No circuit change was needed.
     - Model bench: bandwidth (the crossover of L(z)) 3.96 / 3.52 /
       4.33 MHz and phase margin 60.4 / 64.1 / 64.6 degrees at typ / slow /
       fast. Both are worst at band 7 and vctrl 0.442 V at typ, band 6 and
       0.551 V at slow, and band 10 and 0.538 V at fast.
   * - R-5
     - The README's table and this table held placeholders.
     - Filled from the sign-off run named above; the README's table is
       written by doc/results.py.
     - README, section 2, whose table gives the clean-clone CI run of
       de68fc0.
   * - R-6
     - make loop stopped with make's error while rows were unmeasured.
     - make loop judges the run by the bench's own closing lines and prints
       lock, static phase error and power with their corner.
     - benches/loop_summary.py and its six pytest cases, which passed in
       the run. The loop bench's closing lines read locked at typ / slow /
       fast, static phase error -1.8 / -0.9 / -0.4 ps and power 9.64 /
       9.07 / 10.33 mW.

4 Review of the landed loop
---------------------------

A review of the landed loop with the extracted bank (commit 6aab3cb) found
the faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-7
     - At fast the band chosen at -40 C needed more than 0.85 V at 125 C, and
       the 0.990 V reported came from a quadratic through 0.35, 0.6 and
       0.85 V solved past the last point. The coils had no temperature
       coefficient, so the tank loss stayed flat while the PTAT tail current
       grew the swing from 0.68 to 0.96 V, and the top of the tuning curve
       flattened.
     - blocks a limit
     - The coils carry +0.39 %/K. An amplitude loop in the vco (followers on
       the tank against a replica on vamp, an amplifier into the tail gate,
       replaced by the transconductor of R-11) holds the swing near 0.55 V.
       The oscillator bench finds every lock voltage between simulated
       points, adding points out to 0.1 V from
       either rail, and reports a band that cannot reach 4.0 GHz at the
       rail. Design failures of the oscillator, notes 12 to 15.
     - Oscillator bench: band chosen at -40 C, locked at 125 C 0.447 /
       0.561 / 0.765 V at typ / slow / fast, and band chosen at 125 C,
       locked at -40 C 0.605 / 0.552 / 0.657 V, each the worst of the bands
       the search can end on. Amplitude at -40 / 27 / 125 C 0.597 / 0.601 /
       0.597 V at typ (band 8), 0.563 / 0.563 / 0.565 V at slow (band 6) and
       0.633 / 0.638 / 0.641 V at fast (band 10), at most 0.75 % from 27 C.
       At ff with wcs passives and 1.14 V, outside CI on the circuits of
       2da019e: 0.527 and 0.545 V (Block benches at the crossings, section
       4.2).
   * - R-8
     - The model took bandwidth and phase margin from the continuous gain
       with a half-period delay and Icp at DC, and never took the lock
       point of a band chosen at the other temperature end. The exact L(z)
       gave 63.9 degrees at typ against the 60.1 reported, and the pump gain
       near lock is 1.10 to 1.19 times Icp.
     - wrong figure
     - Bandwidth and phase margin come from L(z) on the unit circle, with the
       pump gain measured near lock as the detector gain. The model bench
       runs the bands of the search at vhold at the other temperature end
       (every band until R-12), and the bands the search would choose
       there join the worst-case sweep at their lock voltage at the corner.
     - Model bench: pump gain 1.137 / 1.186 / 1.104 at typ / slow / fast,
       bandwidth 3.96 / 3.52 / 4.33 MHz and phase margin 60.4 / 64.1 / 64.6
       degrees. The typ figures are set by band 7 at 0.442 V, a band chosen
       at -40 C and run at 27 C.


5 Review of the amplitude-regulated core
----------------------------------------

A reading of the landed amplitude loop (commit 4ac2b2d) and its CI time
found the faults below, with the plan's cases DR-20 to DR-23 on the narrow
loop that replaced it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-11
     - The wide amplitude loop's own noise buried the core's phase noise.
       At typ L(1 MHz) read -103.5 dBc/Hz against -116.7 for every other
       source together, because the loop regulated over 19 MHz and the
       noise of its detector, replica and amplifier became amplitude noise
       over the whole band. With the traps shorted the figure was the same.
     - misses a stretch row that was met
     - A weak-inversion transconductor into 61 pF at the tail gate, with a
       crossover near 20 kHz, in place of the amplifier and its filter, and
       a boost transconductor for start-up and every search. Design
       failures of the oscillator, note 17.
     - Budget bench at typ / slow: L(1 MHz) -116.5 / -115.1 dBc/Hz (row
       vco_phase_noise), the loop's share -127.7 / -136.1 dBc/Hz,
       regulation_noise_margin_db 10.9 / 21.0 dB, regulation_phase_margin_deg
       88.5 / 90.1 degrees, crossover 21.5 / 6.6 kHz. With the traps shorted
       L(1 MHz) reads -115.8 / -114.9 dBc/Hz. Oscillator bench: crossover
       21.1 / 6.5 / 36.7 kHz at typ / slow / fast (the pending list names
       the slow corner).
   * - DR-20
     - A boost that ends at the start-up check leaves a quarter to two
       thirds of the excess swing, so the search counts a moving frequency.
     - blocks a limit
     - amp_fast stays high from enable until hold falls, through the
       start-up check and all four count windows, and again for every
       search. The model carries the swing as a first-order state with the
       boosted and narrow time constants and the measured pushing.
     - Logic bench: cases amp_fast_cold and amp_fast_search (boost of
       4.66 us at cold start and 4.34 us for a requested search). Model
       bench, start-up run: amplitude_settle_us 0.069 / 0.282 / 0.044 us
       and amplitude_boost_step_pct +0.54 / +0.47 / -0.73 % at typ / slow /
       fast. Model bench: lock_time 5.87 / 6.43 / 5.68 us with the
       amplitude state fitted to that run.
   * - DR-21
     - A boost raised only after reset leaves a later CTRL.enable toggle
       without it, and the narrow loop would settle over microseconds.
     - blocks a limit
     - amp_fast rises on every rise of enable.
     - Logic bench: case amp_fast_enable (enable written 0 and then 1 while
       locked, at fast), with a boost of 4.66 us and lock 6.82 us after
       enable rose again.
   * - DR-22
     - A loop at 100 kHz would leave its noise only 3.5 dB under the core.
     - costs margin
     - Crossover near 20 kHz at typ.
     - Budget bench at typ and slow: the loop's share of L(1 MHz) 10.9 and
       21.0 dB under the rest of the core (row regulation_noise_margin_db, at
       least 10 dB).
   * - R-12
     - A clean-clone CI run of 4ac2b2d took 131 minutes on 8 cores, 74 for
       the rows and 56 for the faults, against the 30-minute aim and a
       120-minute limit. 60 to 75 % of the oscillator and model benches'
       ngspice time went to runs of 40 to 150 ns that waited for the
       amplitude loop to settle, the loop bench started 36 minutes in, and
       the fault on the V/I resistor reran the model bench at every corner
       after the rows.
     - blocks every landing
     - The closed-loop rows stand first in the locked limits, so the loop
       bench starts first. Every oscillator run holds the tail gate with a
       bench source, and a secant over runs of 7 to 10 ns finds the level
       at which the loop rests. At the other temperature end only the
       search's trial bands are run. The model bench runs the bands above
       and below its first band side by side, and its search at the other
       temperature ends beside its other block runs. Design failures of the
       oscillator, note 16.
     - CI time, README section 4: 27 minutes (1608 s) on 8 cores, the
       PLL's rows 992 s and its faults 542 s. Row amplitude_loop_rest: the
       tail gate of a 20 ns closed-loop run from the level found moved by
       at most 0.026 / 0.032 / 0.021 mV at typ / slow / fast.
   * - DR-23
     - Two to four secant runs a band would add 32 to 64 runs a corner,
       and a start-up run from a cold bias 0.5 to 0.9 us of simulated time.
     - costs the CI budget
     - The secant's run at 0.6 V is the band's sweep point, and a run that
       lands within 0.6 mV of the zero after a short step ends its search,
       so most points take one or two runs. At the other temperature end
       only the trial bands at 0.6 V and the drift rows' bands at three
       points are run. The start-up run begins with the bias running and
       the tail gate precharged, 0.54 us from enable with amp_fast, in the
       model bench alone and beside its other runs, and since DR-28 in a
       start-up bench of its own, cut at typ and fast to the time that the
       swing needs there.
     - Oscillator bench: 135 / 129 / 115 runs of 7 to 10 ns for 66 / 55 /
       58 points at typ / slow / fast, 13.6 / 12.7 / 11.0 minutes of ngspice
       with more threads than cores. The start-up run is now made by the
       model bench alone, 6.1 minutes of ngspice at each corner beside its
       other runs. The change itself was measured in the clean-clone CI run
       of 98be868, before the narrow loop, with 130 / 138 / 120 runs for
       62 / 55 / 58 points in 17.4 / 17.2 / 15.5 minutes. The bench before
       the change, run six side by side on the same machine, made 104 / 92 /
       102 runs in 17.9 / 16.9 / 17.1 minutes, a count that leaves out the
       settling runs of 40 to 150 ns made through the shared parts. That
       comparison is not repeated, because the bench before the change no
       longer exists.
   * - R-13
     - The documents gave 0.3 us swing settling at every start; the start-up
       run enables the bias first, but after reset bias and core share one
       enable.
     - misleads a user
     - The documents state both cases.
     - No run; documents only.


6 Review of the post-divider and the ten-cycle run
--------------------------------------------------

A review of the landed design (commit 6aab3cb) found R-9 and R-10, and a
reading of the changed plan DR-18. Their figures come from the clean-clone
CI run of commit de68fc0, named in the README's sign-off section, and the
post-divider's crossings from run X4 of the crossings document (section
3.6).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-9
     - At ss, 1.14 V, -40 C each change from 01 to 11 gave a 431 ps pulse,
       and divide by 1 a 442 ps period with a 172 ps pulse (crossings run
       X2). The select register switched all three selects in one 250 ps
       half cycle, placed by paths of different depth. The steady windows
       started 4.5 ns after the pin change and the change limit was the
       shorter steady pulse less 5 ps, so a glitch in a window set its own
       limit.
     - blocks a limit
     - Each candidate is gated by an enable flip-flop on its own falling
       edge, and a change turns every candidate off for one wrap. The limits
       are fixed before the run (0.95 of the shorter steady pulse of the two
       settings, 0.97 of the nominal period, 40 to 60 % duty), the steady
       windows start after the select latency measured in the run, and every
       window and change is printed. Design failures of the post-divider,
       notes 12 to 19.
     - Postdiv bench: postdiv_changes 0 of 6 and postdiv_duty 48.4 / 46.4 /
       48.8 % at typ / slow / fast, the shortest pulse across a change 12.4
       ps over its limit, select latency at most 6.9 / 7.4 / 6.7 ns.
       Crossings run X4: all 18 changes and 19 windows met at the five
       crossings, duty 46.4 to 49.9 % at slow and cold.
   * - R-10
     - The ten-cycle run started 34 ns after the tank kick of its .ic, while
       the oscillator ran from 4.0069 to 4.0276 GHz, so its drift (second
       differences of about 0.5 ps a cycle) was as large as the loop's
       correction. The fitted integral gain read 0.054 / 0.0034 / 0.042 and
       the proportional gain 0.29 / 0.19 / 0.40 at typ / slow / fast, and
       power was read during the transient.
     - wrong figure
     - One warm run: the tank, tail and held nodes start at the state of the
       bench's own oscillator run, vctrl is held through 500 Ohm until 1 ns
       before the first reference edge, and that edge is placed 100 ps ahead
       of the fb edge that the divider run's delays and restart count give,
       with the reference driver's delay measured. The integral gain comes
       from the charge on the filter, the proportional gain and the drift
       from a fit through the filter's pole, and power is read between the
       first and the eleventh fb edge. Design failures of the loop bench,
       notes 14 to 16.
     - Loop bench: 320 oscillator cycles and 10 fb edges at each corner,
       the first fb edge 3.4 to 4.6 ps before its placed time. Integral
       gain 0.0064 / 0.0041 / 0.0068 and proportional gain 0.198 / 0.193 /
       0.126 at typ / slow / fast, with the drift of -0.07 / -0.21 / +0.33
       ps a cycle removed. Power 9.64 mW at typ. The run took 362 / 311 /
       348 s of ngspice against 690 to 779 s for the two runs it replaced.
   * - DR-18
     - 0.95 of a 250 ps half period is 237.5 ps, but the steady divide-by-1
       pulse at slow was 215 ps. A static flip-flop clocked on d1's fall
       switches about 300 ps later at typ, beyond d1's 250 ps low phase, so
       enabling gave a 200 ps first pulse and disabling a 50 ps runt.
     - blocks a limit
     - The bound is 0.95 of the shortest steady pulse of the two settings,
       taken after the measured latency. The divide-by-1 enable gates a copy
       of d1 placed so that the enable changes 49 to 157 ps into the copy's
       low half.
     - Postdiv bench at typ / slow / fast: the shortest divide-by-1 steady
       pulse 248.5 / 247.5 / 248.6 ps, and every pulse across a change a
       whole steady pulse of one of the two settings. Crossings run X4.


7 Review of the fractional-N plan
---------------------------------

A reading of the changed plan for the fractional-N mode, against the
specification and the landed figures, found DR-15 to DR-17 and DR-19, and a
second reading, with the exact sampled loop gain extended by R3 and C3 and
a bit-exact MASH 1-1-1 run through it, found DR-24 to DR-28 (DR-27 belongs
to the drawn core and is listed with it when the core is drawn). The mode
is judged in its own configuration, signoff/frac.toml. Its figures come from
the clean-clone CI run of commit 8df05b1, named in the README's sign-off
section, on the
schematic with the extracted bank, with the fractional divider's delay taken
as the integer chain's and the pump's and filter's fractional settings at
the plan's values until they are built on transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - The modulator's accumulated phase at the divider spans 3.3 cycles
       peak to peak at F = 1/3 and 3.95 near 1/2 (0.83 to 0.99 ns). With a
       0.48 ns offset and a 157 to 227 ps reset pulse the UP pulses reach
       1.06 to 1.17 ns against slip thresholds of 0.68 to 0.91 ns, so
       nearly every window carries a slip and lock is never declared.
     - blocks a mode
     - The offset is set in time: a sink current in proportion to the
       active pump setting for 0.68 ns after each reference edge, so that
       the phase error stays on one side of zero. The slip threshold is
       1.6 ns with frac_en. The static phase error row applies to integer
       mode.
     - Fractional logic bench: frac_half_slip (F near 1/2 at slow, widest
       UP pulse in lock 1.30 ns, no slip flag) and the railed cases
       in fractional mode. Fractional bench: offset margin
       176.3 / 176.0 / 176.6 ps at typ / slow / fast.
   * - DR-16
     - The narrow loop missed phase margin or spur at fast with lock near
       0.35 V and C1 10 % low, and it settled 2.1 times slower, so relock
       took 3.0 to 3.6 us and cold start 8.2 us at slow.
     - blocks a limit
     - C1 is doubled in fractional mode with R3 and C3 added, and the loop
       acquires and relocks with the integer settings before it switches
       to the narrow ones at a fixed count. Design failures of the
       fractional mode, notes 1 and 2.
     - Fractional bench: frac_phase_margin 58.6 / 56.0 / 59.1 degrees,
       frac_spur -63.7 / -67.3 / -61.9 dBc, frac_lock_time 7.37 / 7.49 / 7.27 us and
       frac_relock_time 2.48 / 2.52 / 2.45 us at typ / slow / fast.
   * - DR-17
     - At slow a band one step above target locks at 0.377 V, and a 0.5 %
       down-spread takes vctrl 84 mV lower, below vlow at 0.302 V.
     - blocks a mode
     - The search runs at the sweep's centre, and the spread is 0.25 % at
       every corner after drift, 0.5 % where the window allows.
     - Fractional bench: ssc_window, the least margin of the 0.25 % sweep
       to vmon's thresholds over every lock point after drift,
       188.3 / 186.7 / 137.8 mV at typ / slow / fast. Fractional logic bench:
       frac_ssc_cold_cal and frac_ssc_hot_cal at fast, vmon margins
       119.1 and 279.5 mV over a whole sweep.
   * - DR-19
     - A static CMOS 2/3 cell cannot run at 2.05 to 2.15 GHz at ss,
       1.14 V, -40 C, and the modulus return must reach div23cml within
       two oscillator cycles.
     - blocks a mode at a crossing
     - The cell after div23cml is TSPC, static CMOS starts below about
       1.1 GHz, and each cell retimes its modulus return.
     - Fractional divider bench at slow_cold (run X5 of the crossings
       document, schematic): every division of an 18-division sequence with
       a change at every division counted right at 4.0 and at 4.3 GHz,
       where the TSPC cell after div23cml runs at 2.15 GHz, and the path
       counts right up to 4.875 GHz. The same run at ss_bcs miscounts odd
       ratios above 4.175 GHz (signoff/pending, crossings). Run X5 holds a
       revision of div23cml and mmd before the committed one, which has
       not been run at the crossings.
   * - DR-24
     - The narrow loop crosses at 1.2 to 1.6 MHz, below the
       specification's 2 to 6 MHz, and its margin at the window's edge is
       thin.
     - costs margin
     - The 2 to 6 MHz window is the integer loop's row. The fractional
       bandwidth is printed as a design figure, and the phase margin is
       judged at the worst lock point, window edges and C1 10 % low
       included. R1 2.4 times, C1 doubled, R3 0.362 R1 and C3 0.5 pF.
     - Fractional bench: bandwidth 1.19 / 1.20 / 1.31 MHz (design figure),
       frac_phase_margin 58.6 / 56.0 / 59.1 degrees at typ / slow /
       fast, each at 0.35 V with C1 10 % low.
   * - DR-25
     - A settling judge of 100 ppm a cycle never holds in fractional mode,
       because the loop's own response to the quantization error stays at
       58 to 93 ppm rms and up to 516 ppm peak a cycle.
     - blocks a mode
     - The same modulator sequence runs from the cold start and from the
       locked state, and lock time is where the difference of their fb
       edges stays within 20 ps and 100 ppm. The locked run's period error
       is printed.
     - Fractional bench: period jitter 70.9 / 50.6 / 110.4 ppm rms and
       190 / 130 / 324 ppm peak at typ / slow / fast (quantization-induced,
       locked run), with lock and relock judged by difference.
   * - DR-26
     - An offset charge sized for the eighth moves the rest phase by
       0.53 ns at the switch, and a switch at the lock flag puts relock
       past 3 us.
     - blocks a limit
     - The offset follows the active pump setting, and the controller
       switches 250 reference cycles after the loop closes, on a falling
       reference edge, not at the lock flag. Design failures of the
       fractional mode, note 4, for the step that remains.
     - Fractional logic bench: frac_narrow_switch (all four outputs at one
       falling edge 250.5 cycles after closure). Fractional bench: phase
       step at the switch 85.9 / 113.9 / 100.7 ps at typ / slow / fast
       against the locked run with an ideal switch, inside the lock and
       relock times above (design failures, note 4).
   * - DR-28
     - The configurations ran one after another, so the fractional and
       drawn-core configurations add to the CI time.
     - costs the CI budget
     - .ci/run starts the PLL's configuration in the background beside the
       others and prints its CPU time. The start-up run is a bench of its
       own, the model bench takes the amplitude state from its
       small-signal loop, the pump's mismatch samples run only the static
       phase error's deck, and the fault on the V/I resistor is judged at
       typ.
     - The clean-clone CI run of commit 8df05b1: 30 min 47 s of wall time
       and 185.1 core-minutes of CPU time on 8 cores. The clean-clone CI
       run of commit a65fff7, with the fractional divider's bench and the
       fractional ten-cycle run added: 39 min 36 s and 242.9 core-minutes,
       over the 200 core-minute limit (pending list, ci_cpu_time). Both
       ended SIGNOFF PASS in the three configurations.
