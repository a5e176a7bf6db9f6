.. ==============================================================================
.. crossings.rst          block benches at the crossings of the ranges
.. ==============================================================================

Block benches at the crossings
==============================

1 Crossings
-----------

The sign-off corners pair the slow devices with the hot end at low supply and
wcs passives (slow), and the fast devices with the cold end at high supply
and bcs passives (fast). The specification's ranges (1.14 to 1.26 V, -40 to
125 C, device and passive corners apart) also allow the crossings in the
following table. Each analog block's shortest bench runs once at each of
them, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 15

   * - Crossing
     - Devices
     - Passives
     - Supply
     - Temperature
   * - slow_cold
     - ss
     - wcs
     - 1.14 V
     - -40 C
   * - fast_hot
     - ff
     - bcs
     - 1.14 V
     - 125 C
   * - ss_bcs
     - ss
     - bcs
     - 1.14 V
     - 125 C
   * - ff_wcs
     - ff
     - wcs
     - 1.26 V
     - -40 C
   * - ff_wcs_hot
     - ff
     - wcs
     - 1.14 V
     - 125 C

ff_wcs_hot is the other end of ff devices with wcs passives, with the
lower bands and the least headroom. The oscillator's calibration across
temperature fails there (section 4.2).

2 Benches
---------

``make crossings`` runs ``benches/crossings.py``, which writes each model
header with ``benches/corner_header.py`` (device corner, temperature, supply
and passive corner given apart) and runs the block decks of
``benches/blocks`` with one ngspice thread each, two runs at a time. The
table of figures goes to ``build/crossings/table.md``. A run that fails
stays in the table as failed. The runs and the figures read from them are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Block
     - Deck
     - Figures
   * - vco, bank
     - osc.sp, twice
     - Frequency of band 0 at 0.85 V and of band 15 at 0.35 V, amplitude,
       time from enable to 90 % and first to 98 % of the amplitude, div2cml
       ratio on the tank, highest bank drain
   * - div2cml, cml2cmos, div2tspc, div8
     - divchain.sp
     - Ratio from a 4 GHz tank stand-in to fb, restart count, duty cycle of
       both converters at 2 GHz, delay and current
   * - cp, pfd, lf
     - pump.sp
     - Icp, up and dn currents and mismatch at 0.35, 0.6 and 0.85 V, gain
       near lock, static phase error, ripple, reset pulses, hold
   * - bias
     - bias.sp
     - Start-up, output currents, vhold, vgate, off state, compliance
   * - vmon
     - vmon.sp
     - Thresholds and current
   * - postdiv
     - postdiv.sp
     - Every ordered change among out_sel 00, 01 and 11, three times at
       three phases of the wrap: frequency, period, pulses, duty and current
       of each steady window, pulses across each change, select latency
   * - div23cml, cml2cmos, mmd
     - ``benches/fracdiv.py --crossing``
     - Tank cycles of every division of a word sequence at 4.0 and 4.3 GHz,
       highest counted tank, delay from tank to fbf, restart count and
       current

The fractional path runs as a bench script, not as a deck, because its word
sources are placed from a restart run and its highest counted tank is found
by bisection. Each run drives div23cml from the tank stand-in of the divider
chain's deck, through the existing cml2cmos into mmd, with words from PWL
sources. The sequence holds every ratio from 28 to 36 twice with a
change at every division, and each division is judged against the word
present just before the fbf edge that starts it. The highest counted tank is
bisected from 4.0 to 5.4 GHz to 25 MHz on a sequence of nine divisions, one
of each ratio. The run at 4.3 GHz clocks the cell after div23cml at
2.15 GHz, the case of design review DR-19 at slow_cold. The script's ngspice
runs go one at a time, so that the job takes one core like the decks.

osc.sp enables the vco at 1 ns with amp_fast high, as the controller starts
it, and reads its figures from 242 ns, when the boosted amplitude loop has
settled. ``make crossings`` also runs ``benches/startup_crossings.py``,
which finds the narrow loop's rest of band 8 (the band register's reset
code) at 0.6 V by the benches' secant and then runs the oscillator from the
core's enable, with the bias already running and amp_fast high, for 0.5 us,
as the start-up bench does at the corners. It gives the time until the swing
stays within 2 % of its boosted rest and the step that amp_fast leaves when
it falls, both held to the project rows amplitude_settle_us (at most 0.3 us)
and amplitude_boost_step_pct (-2 to 2 %).

The limits are the specification's rows where a block figure carries one
(band edges, bank drain, static phase error) and otherwise the block's job
in the architecture: mismatch under 2 %, reset pulse 150 to 250 ps, bias
start-up within 0.5 us, cml2cmos duty 45 to 55 %, postdiv duty 40 to 60 %,
thresholds outside 0.35 and 0.85 V, and a divider that divides. The
post-divider's limits are fixed before the run. Each steady window starts at
the first edge of the new setting after the pin change, from which every
period lies within 3 % of nominal, and the time to it is the select latency,
at most 9 ns. No steady period may be under 97 % of nominal, and no pulse
across a change may be shorter than 0.95 of the shorter steady pulse of the
two settings. ``benches/postdiv.py --block`` reads the waveforms that the deck
writes and prints every window and change, and ``benches/crossings.py`` adds
its figures to the run's log.

3 Results
---------

All figures are from schematic blocks. The oscillator decks hold the
extracted bank with its switch fingers merged. The runs are these, X1 to X3
of 2026-12-21 and X4 and X5 of 2026-12-22:

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Run
     - Tree
     - Benches
   * - X1
     - commit 5dab9b8, circuits as committed
     - osc, divchain, pump
   * - X2
     - commit 5dab9b8 with the cp_amp change of section 4.1
     - bias, vmon, postdiv (none of them holds cp), pump at fast_hot and
       ff_wcs_hot
   * - X3
     - commit c2377ce, the circuits of the narrow amplitude loop
     - osc (osc_top and osc_bottom), start-up from enable
   * - X4
     - commit bbe59a6 with the post-divider of section 3.6 and its bench
     - postdiv
   * - X5
     - commit 067095d with a revision of the fractional divider of section
       3.7 (tree 067095d+ff169b1) and its bench; the revisions of div23cml
       and mmd committed in 53c03b1 have not been run at the crossings
     - fracdiv at all five crossings

3.1 Oscillator
~~~~~~~~~~~~~~

The bands cover 4.0 GHz with room at every crossing, and the divider on the
tank divides in both end bands (run X3, with the narrow amplitude loop). The
figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 11 11 11 11

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
     - ff_wcs_hot
   * - Band 0 at 0.85 V (GHz)
     - at least 4.10
     - 4.545
     - 4.579
     - 4.688
     - 4.467
     - 4.391
   * - Band 15 at 0.35 V (GHz)
     - at most 3.90
     - 3.545
     - 3.735
     - 3.767
     - 3.510
     - 3.518
   * - Amplitude, band 0 (V)
     -
     - 0.550
     - 0.583
     - 0.569
     - 0.599
     - 0.563
   * - Amplitude, band 15 (V)
     -
     - 0.540
     - 0.582
     - 0.532
     - 0.604
     - 0.567
   * - Enable to 90 %, band 0 (ns)
     -
     - 62.5
     - 9.5
     - 101.5
     - 10.7
     - 10.2
   * - Enable to 90 %, band 15 (ns)
     -
     - 92.3
     - 17.1
     - 148.1
     - 15.6
     - 21.2
   * - div2cml ratio on the tank, both bands
     - 2
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
   * - Highest bank drain (V)
     - at most 1.6
     - 1.118
     - 1.034
     - 1.117
     - 1.240
     - 1.018
   * - Supply current, band 15 (mA)
     -
     - 2.79
     - 5.64
     - 4.91
     - 3.42
     - 5.61

Amplitude is the differential peak, boosted (amp_fast stays high in these
runs). It lies within 0.53 to 0.61 V at every crossing, against 0.43 to
1.14 V before the amplitude loop (run X1). A first run of X3 with the
earlier swing (replica sink at 1.5 times the detector's, 0.50 V in band 15
at fast_hot) found div2cml free-running at 1.99 GHz there against 1.87 GHz
from the tank, ratio 1.761. The regulated swing was raised by the replica
sink of 7/6 (design failures of the oscillator, note 17), and the divider
now divides at every crossing.

The start-up from enable (``benches/startup_crossings.py``, run X3) is
given in the following table. The run enables the bias before the core, as
the start-up bench does: the core's enable rises at 2 ns with the bias
already running. The step is the larger, with its sign, of the
swing just after amp_fast falls and the narrow loop's rest, each against
the boosted swing.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 11 11 11 11

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
     - ff_wcs_hot
   * - Swing within 2 % of its boosted rest (us)
     - at most 0.3
     - 0.129
     - 0.037
     - 0.251
     - 0.073
     - 0.051
   * - Boosted swing (V)
     -
     - 0.559
     - 0.584
     - 0.572
     - 0.621
     - 0.565
   * - Swing at the narrow loop's rest (V)
     -
     - 0.555
     - 0.573
     - 0.574
     - 0.611
     - 0.556
   * - Step just after amp_fast falls (%)
     -
     - +0.55
     - +0.51
     - +0.37
     - +0.40
     - +0.36
   * - Step to the narrow loop's rest (%)
     -
     - -0.59
     - -1.96
     - +0.49
     - -1.71
     - -1.56
   * - Step, the larger (%)
     - -2 to 2
     - -0.59
     - -1.96
     - +0.49
     - -1.71
     - -1.56
   * - Tail gate at the narrow rest (V)
     -
     - 0.500
     - 0.353
     - 0.494
     - 0.389
     - 0.357

With the bias enabled before the core, the swing settles within 0.251 us at
every crossing, 0.129 us at slow and cold. After reset the bias starts on
the core's enable, and the swing then settles later. The step that amp_fast
leaves comes from the two transconductors' different rests, and at fast_hot
it comes within 0.04 % of the 2 % limit. These runs were made on the
circuits of commit c2377ce. The wider precharge switch and the smaller
narrow tail of commit c9bce60 leave the boosted loop as it was and move the
narrow loop's rest only through its offset. The runs were not repeated.

3.2 Dividers
~~~~~~~~~~~~

The chain divides the 4 GHz tank stand-in (0.9 V differential peak) by 32
at every crossing, and the restart takes the same four div8 clock edges
everywhere (run X1).

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 11 11 11 11

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
     - ff_wcs_hot
   * - Ratio, tank to fb
     - 32
     - 32.00
     - 32.00
     - 32.00
     - 32.01
     - 32.01
   * - Restart, div8 edges
     -
     - 4
     - 4
     - 4
     - 4
     - 4
   * - cml2cmos duty, I and Q (%)
     - 45 to 55
     - 51.5 to 51.5
     - 50.0 to 50.0
     - 50.4 to 50.5
     - 50.7 to 51.0
     - 50.6 to 50.6
   * - Delay, tank to fb (ns)
     -
     - 0.977
     - 0.636
     - 0.973
     - 0.523
     - 0.646
   * - Supply current (mA)
     -
     - 2.54
     - 3.29
     - 2.60
     - 3.45
     - 3.18

The ratio is the first fb period after the restart times 4 GHz, so a
miscount would read 31 or 33.

3.3 Pump and phase detector
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump bench drives the pump from an ideal 20 uA bias and holds vhold at
half the supply, so its Icp follows the V/I converter alone. The table gives
run X1, with the circuits as committed.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 11 11 11 11

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
     - ff_wcs_hot
   * - Icp at 0.6 V (uA)
     -
     - 123.0
     - 154.4
     - 147.8
     - 146.4
     - 128.5
   * - Mismatch, worst of 0.35, 0.6, 0.85 V (%)
     - -2 to 2
     - 0.06
     - 1.42
     - 0.28
     - 0.06
     - 1.19
   * - Gain near lock over Icp
     -
     - 1.12
     - 1.11
     - 1.20
     - 1.01
     - 1.06
   * - Static phase error (ps)
     - -30 to 30
     - -0.48
     - -1.62
     - 2.47
     - -1.70
     - -1.26
   * - Ripple spur at 300 MHz/V (dBc)
     -
     - -73.1
     - -71.9
     - -70.9
     - -75.0
     - -72.7
   * - Hold, C1 within 5 mV (ns)
     -
     - 155
     - 91
     - 98
     - 113
     - 111
   * - Reset pulse, up and dn (ps)
     - 150 to 250
     - 221 to 227
     - 157 to 163
     - 200 to 203
     - 163 to 164
     - 174 to 179

The mismatch at 0.85 V of the hot crossings at 1.14 V is the one traced in
section 4.1. This bench shows less than half of it, because its bias is
ideal.

3.4 Bias
~~~~~~~~

The bias starts within 0.5 us at every crossing and holds vhold at half the
supply (run X2, where the bias block is unchanged).

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 11 11 11 11

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
     - ff_wcs_hot
   * - Start-up, slowest output (ns)
     - at most 500
     - 373
     - 245
     - 285
     - 256
     - 262
   * - ib_vco and ib_cml (uA)
     -
     - 66.2
     - 164.8
     - 156.9
     - 74.5
     - 127.6
   * - ib_cp (uA)
     -
     - 13.2
     - 32.9
     - 31.3
     - 14.9
     - 25.5
   * - vhold over vdd
     - 0.49 to 0.51
     - 0.4999
     - 0.5001
     - 0.4982
     - 0.5015
     - 0.5008
   * - vgate (V)
     -
     - 1.108
     - 0.758
     - 0.997
     - 0.918
     - 0.696
   * - Largest output when off (nA)
     -
     - 0.01
     - 40.7
     - 15.3
     - 0.25
     - 40.5
   * - ib_vco change, 0.6 to 0.9 V out (%)
     -
     - -3.6
     - -4.6
     - -4.7
     - -2.5
     - -3.8

The off currents at 125 C are junction and channel leakage, under 0.03 % of
the on currents.

3.5 Window comparator
~~~~~~~~~~~~~~~~~~~~~

Both thresholds lie outside the lock window at every crossing (run X2).

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 11 11 11 11

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
     - ff_wcs_hot
   * - Low threshold (V)
     - below 0.35
     - 0.303
     - 0.302
     - 0.302
     - 0.335
     - 0.302
   * - High threshold (V)
     - above 0.85
     - 0.866
     - 0.866
     - 0.863
     - 0.959
     - 0.867
   * - Supply current (uA)
     -
     - 36.9
     - 49.4
     - 42.5
     - 51.7
     - 42.6

3.6 Post-divider
~~~~~~~~~~~~~~~~

The post-divider meets every limit at the five crossings, in each of the 18
ratio changes and 19 steady windows of its bench (run X4). Each candidate
clock is gated by an enable flip-flop on its own falling edge, and a change
turns every candidate off for one wrap, so clk_out rests high for 1.19 to
3.55 ns between the last pulse of the old setting and the first of the new.
The shortest pulse across every change is therefore a whole pulse of one of
the two settings. The steady figures, worst over the windows of each
setting, are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 11 11 11 11

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
     - ff_wcs_hot
   * - Divide by 1, 2, 4 (GHz)
     - 2, 1, 0.5
     - 2.000, 1.001, 0.500
     - 2.000, 1.000, 0.500
     - 2.000, 1.001, 0.500
     - 2.000, 1.000, 0.500
     - 2.000, 1.000, 0.500
   * - Shortest period, divide by 1, 2, 4 (ps)
     - 485, 970, 1940
     - 499.7, 995.7, 2000
     - 499.7, 997.7, 2000
     - 499.8, 996.7, 2000
     - 499.6, 997.8, 2000
     - 499.7, 997.7, 2000
   * - Shortest pulse, divide by 1, 2, 4 (ps)
     -
     - 247.9, 463.4, 986.4
     - 249.5, 482.2, 994.8
     - 247.5, 462.9, 988.9
     - 248.6, 488.4, 995.0
     - 249.5, 482.2, 994.8
   * - Duty, all settings (%)
     - 40 to 60
     - 46.4 to 49.9
     - 48.3 to 50.0
     - 46.4 to 49.5
     - 48.8 to 50.2
     - 48.3 to 50.0
   * - Supply current, divide by 1, 2, 4 (mA)
     - 1.5
     - 1.053, 0.756, 0.606
     - 1.109, 0.798, 0.639
     - 1.046, 0.752, 0.604
     - 1.222, 0.871, 0.700
     - 1.109, 0.798, 0.639
   * - Select latency (ns)
     - at most 9
     - 4.55 to 7.40
     - 5.12 to 6.81
     - 4.59 to 7.43
     - 4.94 to 6.68
     - 5.12 to 6.81
   * - Steady windows failed
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Ratio changes failed
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The bench runs each ordered change three times. The following table gives
the shortest pulse across each change, its limit and the longest select
latency, each the worst of the three, at slow_cold and fast_hot. Every change
met its limit in all three passes at all five crossings. The figures at ss_bcs
and ff_wcs lie within 2 % of these, and ff_wcs_hot, which differs from
fast_hot only in passives that the post-divider does not use, repeats
fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Change
     - slow_cold pulse (ps)
     - slow_cold limit (ps)
     - slow_cold latency (ns)
     - fast_hot pulse (ps)
     - fast_hot limit (ps)
     - fast_hot latency (ns)
   * - 00 to 01
     - 249.1
     - 236.1
     - 7.38
     - 249.6
     - 237.2
     - 6.07
   * - 00 to 11
     - 249.1
     - 236.0
     - 7.36
     - 249.7
     - 237.0
     - 6.31
   * - 01 to 00
     - 463.4
     - 236.0
     - 4.77
     - 482.2
     - 237.0
     - 5.34
   * - 01 to 11
     - 463.4
     - 440.2
     - 6.07
     - 482.2
     - 458.1
     - 6.81
   * - 11 to 00
     - 986.4
     - 236.1
     - 5.02
     - 994.8
     - 237.0
     - 5.59
   * - 11 to 01
     - 986.3
     - 440.2
     - 7.40
     - 994.7
     - 458.1
     - 6.33

3.7 Fractional divider
~~~~~~~~~~~~~~~~~~~~~~

The fractional path counts every division of its sequence right at 4.0 and
4.3 GHz at four of the five crossings, slow_cold among them, the case of
design review DR-19, in which the cell after div23cml runs at 2.15 GHz (run
X5, schematic). At ss_bcs it miscounts: every trial from 4.175 to 5.4 GHz
counted each odd ratio two cycles long (29 as 31, 35 as 37), and the bench
stopped on a trial at 4.075 GHz, whose fbf edges no longer fell between the
tank's crossings as placed, before it printed the sequences' figures
(section 4.7). The highest counted tank is bisected to 25 MHz from 4.0 to
5.4 GHz, and 5.4 GHz means that the top of the bracket counted. The figures
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 11 11 11 11

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
     - ff_wcs_hot
   * - Divisions counted wrong at 4.0 GHz, of 18
     - 0
     - 0
     - 0
     - failed
     - 0
     - 0
   * - Divisions counted wrong at 4.3 GHz, of 18
     - 0
     - 0
     - 0
     - failed
     - 0
     - 0
   * - Highest counted tank (GHz)
     -
     - 4.875
     - 5.4
     - under 4.175
     - 4.975
     - 5.4
   * - Delay, tank to fbf, median at 4.0 GHz (ps)
     -
     - 594.7
     - 394.6
     - failed
     - 323.7
     - 398.1
   * - Delay spread over the sequence at 4.0 GHz (ps)
     -
     - 4.5
     - 1.9
     - failed
     - 4.0
     - 7.3
   * - Restart at 4.0 GHz (tank cycles)
     -
     - 4
     - 4
     - failed
     - 6
     - 4
   * - Supply current, div23cml and mmd (mA)
     -
     - 1.90, 0.20
     - 2.49, 0.21
     - failed
     - 2.70, 0.23
     - 2.41, 0.22
   * - Supply current of the path, cml2cmos included (mA)
     -
     - 2.38
     - 3.13
     - failed
     - 3.31
     - 3.02

The restart count differs between tanks, so at slow_cold the first fbf
edge at 4.3 GHz came 0.72 ns later than the restart run at 4.0 GHz placed
it, and the word changes kept 1.28 ns from the edges there.

4 Failures
----------

4.1 Pump mismatch at 0.85 V, fast and hot (mended)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump bench of the sign-off, with the bias block on transistors, gave
3.2 % at ff, 1.14 V, 125 C and vctrl 0.85 V. Its DC deck, run again on
tree 5dab9b8 on 2026-12-21 (schematic), gave 161.0 uA up against 155.8 uA
dn (3.30 %). The up source had 0.216 V across it against a saturation
voltage of 0.313 V there, so it ran in triode with 0.30 mS of output
conductance. The replica amplifier held vrep 21 mV above vctrl, because
its n input pair, with its inputs at 0.85 V and its source at 0.58 V,
faced drains held at 0.62 and 0.66 V by 2 um pMOS diode loads carrying
tails raised by the 33 uA that the bias block gives there. The pair ran in
triode and left a systematic offset, which the source's conductance turned
into 5.2 uA more up current.

Widening the diode loads of cp_amp and their mirrors (xPX1, xPX2, xPC and
xPO) from 2 um to 6 um lifts x1 and x2 to 0.75 and 0.78 V, keeps the n pair
in saturation, and brings vrep to 2.2 mV above vctrl. Two wider up paths (source and switches doubled) were tried first and left
1.39 % at best. The DC deck of the sign-off pump bench gives the following
mismatches at 0.85 V before and after the change (same tree and date,
schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner or crossing
     - Before
     - After
     - Icp after
   * - typ
     - 0.12 %
     - 0.07 %
     - 146.7 uA
   * - slow
     - 0.69 %
     - 0.09 %
     - 122.3 uA
   * - fast
     - 0.05 %
     - 0.03 %
     - 175.9 uA
   * - slow_cold
     - 0.10 %
     - 0.10 %
     - 122.6 uA
   * - fast_hot
     - 3.30 %
     - 0.32 %
     - 153.7 uA
   * - ss_bcs
     - 0.77 %
     - -0.14 %
     - 146.6 uA
   * - ff_wcs
     - 0.05 %
     - 0.03 %
     - 146.4 uA
   * - ff_wcs_hot
     - 1.79 %
     - 0.31 %
     - 128.1 uA

The block bench at the two hot crossings at 1.14 V gives the figures below
before (run X1) and after (run X2) the change.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - fast_hot before
     - fast_hot after
     - ff_wcs_hot before
     - ff_wcs_hot after
   * - Icp at 0.6 V (uA)
     - 154.4
     - 153.5
     - 128.5
     - 127.8
   * - Mismatch, worst (%)
     - 1.42
     - 0.25
     - 1.19
     - 0.28
   * - Gain near lock over Icp
     - 1.11
     - 1.11
     - 1.06
     - 1.07
   * - Static phase error (ps)
     - -1.62
     - -2.20
     - -1.26
     - -2.13
   * - Charge with pump_en low (fC)
     - 0.62
     - 0.76
     - 0.93
     - 1.07
   * - Reset pulse, up and dn (ps)
     - 157 to 163
     - 157 to 163
     - 174 to 179
     - 174 to 179

The block bench at the sign-off corners, before and after the change, is
given in section 5. The design failures of the pump keep the attempts
(note 16).

4.2 Lock window after calibration, ff with wcs passives at 1.14 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The shortest oscillator bench shows the band edges only. The oscillator
bench of the sign-off (``benches/osc.py``), which also calibrates at one end
of the temperature range and runs at the other, ran at ff_wcs_hot on tree
5dab9b8 on 2026-12-21 (extracted bank, 66 runs, 9.2 minutes). Band 6,
chosen at -40 C, could not reach 4.0 GHz at 125 C, and vctrl went to the
rail. The tank amplitude then grew with the tail current from -40 to
125 C, and the coils had no temperature coefficient (design failures of
the oscillator, notes 12 and 13).

With the amplitude loop in the oscillator and tc1 on the coils, the same
bench ran again at ff_wcs_hot on 2026-12-21, on the circuits of commit
2da019e with an earlier cut of its oscillator bench that settled the
amplitude loop by frequency drift alone (extracted bank, 142 runs,
9.8 minutes of ngspice). The bands span 3.530 to 4.420 GHz with at least
51 MHz of overlap, and band 6, the only band the search can select, locks
at 0.527 V. Chosen at -40 C it locks at 0.527 V at 125 C, and chosen at
125 C it locks at 0.545 V at -40 C, so the loop holds lock from a
calibration at either end. The amplitude of band 6 at 0.6 V is 0.521,
0.514 and 0.499 V at -40, 27 and 125 C (-3.0 % at 125 C). The case is
closed.

4.3 Thresholds of vmon against the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The thresholds must lie between the lock window and the rails, the low one
from 0.1 to 0.35 V and the high one from 0.85 V to vdd less 0.15 V. At the
five crossings (run X2) the low threshold is 0.302 to 0.335 V and the high
threshold 0.863 to 0.867 V at 1.14 V (0.99 V allowed) and 0.959 V at
ff_wcs with 1.26 V (1.11 V allowed). The high threshold stays 13 mV above
0.85 V at the least (ss_bcs), about three sigma of the input pair's offset.
The model bench checks the same window at the three corners (rows
vmon_low_threshold, vmon_high_threshold and vmon_high_headroom).

4.4 Post-divider at slow and cold (mended)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In run X2 each of the three changes from divide by 2 to divide by 4 gave a
431 ps pulse at slow_cold, and a divide-by-1 window held a 442 ps period and
a 172 ps pulse. The landed select register switched all three selects in
one 250 ps half-cycle, placed by the relative delays of paths of different
depth, and the bench took its change limit from steady windows that could
hold the glitch. The enable flip-flops of section 3.6 replace that register,
the bench's limits are fixed before the run, and its steady windows start
after the latency measured in the run. Notes 12 to 19 of the post-divider's
design failures give the steps. Run X4 met every limit at the first attempt
at all five crossings.

4.5 Reset pulse of the pump bench at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block bench gives reset pulses of 146 to 147 ps at the fast corner,
below the 150 ps of the pfd's job, while the sign-off pump bench, whose
drivers copy the div8 output stage, gives 153 to 156 ps there. The
crossings are inside the window (157 ps at the least, fast_hot).

4.7 Fractional divider at ss with bcs passives (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run X5 at ss_bcs (ss, bcs passives, 1.14 V, 125 C) miscounted every trial
of the highest-tank bisection from 4.175 to 5.4 GHz. At 4.175 GHz ratios
28, 30, 32, 34 and 36 counted right, and every odd ratio counted two tank
cycles long
(29 as 31, 31 as 33, 33 as 35, 35 as 37), with the word changes 0.1 to
0.7 ns from the misplaced fbf edges. In an odd ratio div23cml divides by
3 once, so two more tank cycles mean three divide-by-3 cycles in place of
one, a reading of the counts that the waveforms have not been traced to
confirm. The crossing differs from the sign-off corner slow (ss, wcs
passives, 1.14 V, 125 C), which counts right up to 4.62 GHz, only in its
passives: the bcs rppd loads of div23cml's latches are 10 % lower, which
lowers their swing by as much at the same tail current. The cause is not
isolated further and no fix has been run, so the crossing stays listed in
``signoff/pending`` (key crossings).

5 Pump at the sign-off corners
------------------------------

The block bench ran at the sign-off corners before and after the change of
section 4.1, on tree 5dab9b8 on 2026-12-21 (schematic), as listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - typ before
     - typ after
     - slow before
     - slow after
     - fast before
     - fast after
   * - Icp at 0.6 V (uA)
     - 147.2
     - 146.6
     - 123.1
     - 122.5
     - 176.0
     - 175.6
   * - Mismatch, worst (%)
     - 0.12
     - 0.08
     - 0.44
     - -0.05
     - 0.05
     - 0.03
   * - Gain near lock over Icp
     - 1.113
     - 1.114
     - 1.153
     - 1.154
     - 1.025
     - 1.026
   * - Static phase error (ps)
     - 0.20
     - -0.09
     - 1.78
     - 1.36
     - -2.16
     - -2.42
   * - Reset pulse, up and dn (ps)
     - 178 to 179
     - 178 to 179
     - 220 to 223
     - 220 to 223
     - 146 to 147
     - 146 to 147
   * - Ripple spur at 300 MHz/V (dBc)
     - -73.1
     - -73.1
     - -71.9
     - -71.8
     - -73.7
     - -73.7
   * - Charge with pump_en low (fC)
     - 0.62
     - 0.72
     - 0.60
     - 0.72
     - 0.67
     - 0.77
   * - Hold, C1 within 5 mV (ns)
     - 105
     - 105
     - 119
     - 119
     - 93
     - 93

4.6 Divider on the tank at fast and hot with the first narrow loop (mended)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the regulated swing of the first narrow loop, 0.50 V in band 15 at
0.35 V (3.745 GHz) at fast_hot, div2cml ran free at 1.99 GHz instead of
dividing the tank's 3.745 GHz by two, and the bench read a ratio of 1.761.
Before the amplitude loop the swing there was 0.92 V. The replica sink of
7/6 of the detector's raised the swing to 0.58 V there, and the divider
divides at every crossing (section 3.1). Its lock range at low swing was
not measured apart.
