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
fixed. A second reading of the plan and the specification added the cases
S-1 to S-3, a reading of the plan with the figures of the first transistor
loop added DR-12 to DR-14, and a review of that first loop added the repairs
R-1 to R-6. A review of the landed loop with the extracted bank added R-7
and R-8, and a reading of the amplitude-regulated core R-11, R-12 and DR-20
to DR-23. The tables below keep each finding with its severity, its fix and the run that
covers it.

Every figure of sections 2 and 3 comes from the clean-clone CI run of commit
af83b2a on 2026-12-20 (`signoff run signoff/lugtank.toml` on a clean clone),
from the bench and corner given. The figures of section 4 come from the
clean-clone CI run of commit 2da019e on 2026-12-21, and those of R-12 and
DR-23 in section 5 from that of commit 98be868 on the same day.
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
     - Pump bench (schematic): Icp R1 2.03 / 1.90 / 2.18 V at typ / slow / fast, Icp 147.2 / 123.0 / 176.3 uA at typ / slow / fast. Model bench: crossover 2.55 / 2.56 / 2.74 MHz at typ / slow / fast, phase margin 58.4 / 61.4 / 57.4 degrees at typ / slow / fast.
   * - DR-2
     - With the varactor gates on the tank common mode the C-V step falls at
       vctrl 0.2 to 0.3 V, below the lock window.
     - blocks a limit
     - Gates AC-coupled through cap_cmim and biased at vgate through rppd.
       vgate now comes from a stack of three varactor replicas in the bias
       block, so that it follows the varactor's threshold.
     - Loop bench, preset band: lock voltage 0.636 / 0.511 / 0.654 V at typ / slow / fast; at typ 3.910 / 3.990 / 4.047 GHz at vctrl 0.35 / 0.6 / 0.85 V.
   * - DR-3
     - The varactor's channel capacitance on vctrl beside a 0.7 pF C2 cuts
       the phase margin to 50 to 54 degrees.
     - blocks a limit
     - C2 cut to 0.30 pF. The vctrl capacitance is measured in every band
       the search can choose and loads the model and the phase-domain
       oscillator of the settling run.
     - Loop bench, preset band at 0.35, 0.6 and 0.85 V: 0.767 / 0.513 / 0.245 pF at typ. Model bench,
       worst phase margin: 57.4 degrees at fast, band 9, vctrl 0.514 V.
   * - DR-4
     - The fb Gray count is sampled on the clk_ref edge that fb aligns to.
     - blocks relock
     - Sample on the falling edge of clk_ref, then synchronise.
     - Logic bench, aperture case: fb within 50 ps of clk_ref, with a capture
       flop that returns old or new data at random in a 100 ps aperture,
       200 seeded relocks, every one locked.
   * - DR-5
     - A two-count window threshold misses a railed loop 0.25 % off.
     - blocks relock
     - Count difference accumulated from loop closure, lock after eight
       clean windows, loss of lock on any later difference.
     - Logic bench, railed cases at 150 ppm, 300 ppm and 0.2 %: locked stays
       low and a full search follows.
   * - DR-6
     - The four search trials never measure band 0.
     - blocks cold start at a corner
     - A search ending at code 0 or 15 still closes the loop, and cal_fail
       is set only if no lock follows.
     - Logic bench: a band table that ends the search at code 0 locks
       without cal_fail, and a range out of reach on either side sets
       cal_fail.
   * - DR-7
     - A buffer on ref alone adds 50 to 120 ps of static phase error.
     - blocks a limit
     - Identical buffers with identical loads on ref and fb inside the pfd.
       The reference input is specified with edges like fb's (README,
       section 1), because the first inverter turns half of any difference
       in edge time into offset.
     - Pump bench, static phase error: +0.28 / +1.84 / -1.15 ps at typ / slow / fast. Loop bench, settling run:
       -0.81 / -1.70 / -0.22 ps at typ / slow / fast.
   * - DR-8
     - At vctrl 0.85 V and 1.14 V a single-type replica amplifier loses
       regulation over half the window.
     - blocks a limit
     - Rail-to-rail replica amplifier (two complementary input pairs),
       long-channel sources.
     - Pump bench, up/down mismatch at 0.35, 0.6 and 0.85 V: at most 0.55 % over the three corners (at slow, 0.85 V). At the
       crossing ff, 1.14 V, 125 C the mismatch at 0.85 V was 3.2 % (pump
       bench run outside CI). Its cause was the replica amplifier's n pair
       in triode at that crossing; with wider pMOS loads in the amplifier
       the pump bench's DC deck gives 0.32 % there (design failures of the
       pump block, note 16; Block benches at the crossings).
   * - DR-9
     - Off bank drains follow the tank below ground.
     - costs margin
     - Drain resistors driven by the inverted bit, which now rests at
       0.8 vdd.
     - Oscillator bench: off-drain peak 1.369 / 1.302 / 1.418 V at typ / slow / fast, lowest 0.484 / 0.465 / 0.525 V. The frequency 50 ns and 1 us after a code
       change is not run yet.
   * - DR-10
     - Hold on vctrl alone leaves C1 charging through R1 and vctrl sagging
       about 40 mV in the first count window.
     - costs margin
     - Hold switches connect vhold to both vctrl and C1.
     - Pump block bench (benches/blocks/pump.sp, run outside CI, pump failure note): C1 within 5 mV of vhold 155 ns after hold at slow
       and cold from 0 V. The full power-up sequence with the logic on
       transistors is not run.
   * - DR-11
     - A behavioural 4 GHz oscillator and dividers need millions of steps
       for a 5 us settling run.
     - costs the CI budget
     - One phase-domain block emits only the fb edge after the fitted
       divider delay.
     - Loop bench, settling run: 150023 steps in 725 s / 150024 steps in 694 s / 150025 steps in 684 s at typ / slow / fast.
   * - DR-12
     - vgate as a resistor ratio of vdd leaves the lock window when the die
       moves from one end of -40 to 125 C to the other after calibration.
     - blocks a limit
     - vgate from a varactor replica stack in the bias block. The fast
       corner still misses because the tank swing grows with the tail
       current when hot and flattens the top of the tuning curve.
     - Oscillator bench, calibration at one end and run at the other:
       calibrated at -40 C and run at 125 C 0.719 / 0.518 / 0.902 V at typ / slow / fast; calibrated at 125 C and run at -40 C 0.470 / 0.537 / 0.524 V at typ / slow / fast. Listed as open.
   * - DR-13
     - A loop railed 100 to 430 ppm off keeps its UP pulses under the slip
       threshold and is declared locked.
     - false lock
     - Window comparator vmon on vctrl. Lock needs vctrl inside the window,
       and vctrl outside after lock is a loss of lock.
     - Logic bench, railed cases at 150 ppm, 300 ppm and 0.2 %: lock is lost
       3 cycles after vctrl leaves the window, and a full search follows.
       Model bench, vmon thresholds 0.319 and 0.912 V / 0.302 and 0.865 V / 0.335 and 0.959 V at typ / slow / fast.
   * - DR-14
     - A write of out_sel 10 stepped one bit at a time can pass through 00
       (2 GHz).
     - blocks the clock tree
     - The register block stores a write of 10 as 11 and moves out_sel along
       00, 01, 11 one step at a time.
     - Logic bench, out_sel writes of every pair of the four codes: the
       postdiv never sees a code faster than both the old and new setting.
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
       steps at typ, slow and fast: lock at every phase (24 of 24 cases locked). The planted
       fault that removes the clearing fails 13 of these 24 cases, and 16 of the bench's 60.
   * - S-2
     - A loop railed 0.2 % off slips one count in up to 500 cycles, fewer than
       the 256 cycles of the eight windows can show, so lock can be declared
       and relock from the same stale code repeats without a search.
     - false lock
     - Long-pulse flag slip in the pfd (an UP or DN pulse over about 1 ns,
       held until slip_clr). Lock needs it clear through the eight windows,
       and a loss of lock within 16 windows of lock counts as a failed
       relock.
     - Pump bench, slip threshold and slip in lock: threshold 910 / 1257 / 676 ps at typ / slow / fast, flag in lock 0 / 0 / 0. Logic bench, slip
       and early-loss cases.
   * - S-3
     - out_sel is launched by clk_ref and sampled in the 2 GHz domain. With
       the encoding 0, 1, 2 a change from 1 GHz to 500 MHz can be sampled as
       00 for a cycle and send 2 GHz pulses to a tree timed for 1 GHz.
     - blocks the clock tree
     - The postdiv decodes 00, 01, 11 as 2 GHz, 1 GHz, 500 MHz and 10 as
       500 MHz, synchronises each bit and changes the ratio only where the
       counter wraps. The logic steps out_sel one bit at a time along 00,
       01, 11 (DR-14).
     - Postdiv block bench, and the logic bench's out_sel cases.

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
     - Loop bench, settled settling run: phase spread 0.011 / 0.078 / 0.002 ps at typ / slow / fast, worst period error 0.1 / 0.5 / 0.0 ppm at typ / slow / fast. Pump bench gain near lock:
       1.14 / 1.18 / 1.10 of the ideal at typ / slow / fast.
   * - R-2
     - The static phase error was -15.2 ps at typ before mismatch.
     - Part in the pfd (the dn output stage), centred. The larger part was
       the bench's faster reference driver (loop bench failure note 8).
     - Pump bench: +0.28 / +1.84 / -1.15 ps at typ / slow / fast. Loop bench: -0.81 / -1.70 / -0.22 ps at typ / slow / fast. 30 mismatch samples at typ:
       30 samples, static phase error -15.5 to +15.9 ps.
   * - R-3
     - Off bank drains reached 1.69 V at fast, over the kit's 1.6 V.
     - The inverted bits rest at 0.8 vdd from a divider in the bank.
     - Oscillator bench: off-drain peak 1.369 / 1.302 / 1.418 V at typ / slow / fast, lowest 0.484 / 0.465 / 0.525 V. Core devices: drain-source peak 1.094 / 1.048 / 1.101 V at typ / slow / fast, gate-drain peak 1.015 / 0.977 / 1.040 V.
   * - R-4
     - Crossover near 2.2 MHz at slow and phase margin near 55 degrees at
       fast, by hand.
     - The model takes the worst band and lock voltage that the search can
       produce. No circuit change was needed.
     - Model bench: typ: crossover 2.55 MHz (band 8), phase margin 58.4 degrees (band 7, vctrl 0.476 V) ; slow: crossover 2.56 MHz (band 6), phase margin 61.4 degrees (band 6, vctrl 0.511 V) ; fast: crossover 2.74 MHz (band 10), phase margin 57.4 degrees (band 9, vctrl 0.514 V).
   * - R-5
     - The README's table and this table held placeholders.
     - Filled from the sign-off run named above; the README's table is
       written by doc/results.py.
     - README, section 2.
   * - R-6
     - make loop stopped with make's error while rows were unmeasured.
     - make loop judges the run by the bench's own closing lines and prints
       lock, static phase error and power with their corner.
     - benches/loop_summary.py and its pytest cases.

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
       the tank against a replica on vamp, an amplifier into the tail gate)
       holds the swing near 0.55 V. The oscillator bench finds every lock
       voltage between simulated points, adding points out to 0.1 V from
       either rail, and reports a band that cannot reach 4.0 GHz at the
       rail. Design failures of the oscillator, notes 12 to 15.
     - Oscillator bench: band chosen at -40 C, locked at 125 C 0.548 /
       0.534 / 0.681 V at typ / slow / fast; band chosen at 125 C, locked at
       -40 C 0.706 / 0.540 / 0.524 V. Amplitude at -40 / 27 / 125 C 0.554 /
       0.553 / 0.544 V at typ, 0.519 / 0.516 / 0.512 V at slow, 0.590 /
       0.588 / 0.583 V at fast (at most 1.5 % from 27 C). ff, wcs passives,
       1.14 V, outside CI: 0.527 and 0.545 V (doc/crossings.rst).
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
     - Model bench: pump gain 1.137 / 1.186 / 1.104 at typ / slow / fast;
       bandwidth 3.99 / 3.67 / 4.40 MHz, phase margin 63.2 / 62.6 / 63.2
       degrees, the fast figures set by band 10 at 0.516 V, a band chosen at
       125 C and run at -40 C.


5 Review of the amplitude-regulated core
----------------------------------------

A reading of the landed amplitude loop (commit 4ac2b2d) and its CI time
found the faults below, with the plan's cases DR-20 to DR-23 on the narrow
loop that replaced it. The figures of R-11 and DR-20 to DR-22 come from the
clean-clone CI run named in the README's sign-off section.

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
       vco_phase_noise), the loop's share -127.7 / -136.0 dBc/Hz,
       regulation_noise_margin_db 10.9 / 20.9 dB, regulation_phase_margin_deg
       88.5 / 90.1 degrees, crossover 21.5 / 6.6 kHz. With the traps shorted
       L(1 MHz) reads -115.8 / -114.8 dBc/Hz. Oscillator bench: crossover
       21.1 / 6.5 / 36.7 kHz at typ / slow / fast (signoff/pending lists the
       slow corner).
   * - DR-20
     - A boost that ends at the start-up check leaves a quarter to two
       thirds of the excess swing, so the search counts a moving frequency.
     - blocks a limit
     - amp_fast stays high from enable until hold falls, through the
       start-up check and all four count windows, and again for every
       search. The model carries the swing as a first-order state with the
       boosted and narrow time constants and the measured pushing.
     - Logic bench: cases amp_fast_cold and amp_fast_search (boost of
       4.66 us at cold start). Model bench: lock_time 5.87 / 6.43 / 5.68 us at
       typ / slow / fast with the amplitude state fitted to the start-up
       run. Oscillator bench: amplitude_settle_us 0.069 / 0.282 / 0.044 us
       and amplitude_boost_step_pct +0.54 / +1.04 / +0.59 %.
   * - DR-21
     - A boost raised only after reset leaves a later CTRL.enable toggle
       without it, and the narrow loop would settle over microseconds.
     - blocks a limit
     - amp_fast rises on every rise of enable.
     - Logic bench: case amp_fast_enable (enable written 0 and then 1 while
       locked, at fast).
   * - DR-22
     - A loop at 100 kHz would leave its noise only 3.5 dB under the core.
     - costs margin
     - Crossover near 20 kHz at typ.
     - Budget bench at typ and slow: the loop's share of L(1 MHz) 10.9 and
       20.9 dB under the rest of the core (row regulation_noise_margin_db, at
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
     - CI time, README section 4: 36 minutes (rows 1572 s, faults 515 s).
       Row amplitude_loop_rest: the tail gate of a 20 ns closed-loop run
       from the level found moved by at most 0.29 / 0.66 / 0.16 mV at typ /
       slow / fast.
   * - DR-23
     - Two to four secant runs a band would add 32 to 64 runs a corner,
       and a start-up run from a cold bias 0.5 to 0.9 us of simulated time.
     - costs the CI budget
     - The secant's run at 0.6 V is the band's sweep point, and a run that
       lands within 0.6 mV of the zero after a short step ends its search,
       so most points take one or two runs. At the other temperature end
       only the trial bands at 0.6 V and the drift rows' bands at three
       points are run. The start-up run begins with the bias running and
       the tail gate precharged, 0.54 us from enable with amp_fast, beside
       the other runs of the bench.
     - Oscillator bench: 130 / 138 / 120 runs of 7 to 10 ns for 62 / 55 / 58
       points at typ / slow / fast, 17.4 / 17.2 / 15.5 minutes of ngspice
       with more threads than cores. Before the change, run six side by
       side on the same machine: 104 / 92 / 102 runs and 17.9 / 16.9 / 17.1
       minutes, the count leaving out the settling runs of 40 to 150 ns
       made through the shared parts. With the narrow loop (clean-clone CI run
       of c9bce60): 135 / 129 / 115 runs for 66 / 55 / 58 points, 16.2 /
       15.1 / 13.3 minutes of ngspice, the start-up run 8.0 / 7.5 / 8.2
       minutes of it beside the sweeps.
