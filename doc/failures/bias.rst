==============================
Bias block: design failures
==============================

Each entry gives the symptom, its cause, the fix and the run that showed it.
The runs are the block testbench (benches/blocks/bias.sp) or a short
operating-point deck on the block, at the named corner. Slow and cold is
ss 1.14 V -40 C, fast and hot is ff 1.14 V 125 C.

1. Divider switch too resistive
===============================

With a 20 um pMOS switch on top of six equal 1.07 kOhm rppd units, vhold came
out at 0.5906 V instead of 0.600 V at typical (operating point of the block
with 0.5 V on the outputs). The width of a kit transistor is the total over
all fingers, so the switch had about 100 Ohm. The switch was widened to 40 um
(50 Ohm, 10 mV drop) and the top unit shortened from 8 um to 7.6 um to absorb
it. vhold/vdd is now 0.4993 to 0.5009 at every corner run.

2. Slow start-up and poor compliance with the first mirror
==========================================================

The first cut used a 16/2 um pMOS unit and a 4/2 um nMOS pair with K = 4. The
testbench gave a start-up of 410 ns at slow, close to the 0.5 us limit, and an
output that fell 7.2 % at slow and 10.3 % at fast and hot when the output was
moved from 0.6 V to 0.9 V. The pMOS unit saturated only at about 0.23 V, while
1.14 V less 0.9 V leaves 0.24 V. The start-up tail was the pgate pole (about
420 um2 of gate) slowed by a loop gain of about 2/3 in the reference.

A 24/1.5 um unit (0.19 V saturation at typical) brought the drop at 0.9 V to
2.5 to 5.1 % but left the start-up at 368 ns at slow. Moving the pair near
weak inversion (8/1 um, K = 8) lowered the loop gain and cut the start-up to
180 to 252 ns over all corners, with the output drop at 0.9 V at 2.4 to 4.6 %.

3. Stronger start-up pull-up held the kick on
=============================================

Pull-ups of 1/10, 1/4 and 2/3 um on the kick node (instead of 0.3/10 um) cut
the start-up to 53 to 297 ns but did not let the kick turn off. With 1/10 um
the kick node stayed at 0.67 V at slow and cold, and with 2/3 um the reference
current rose from 20.9 to 30.6 uA at typical. The pull-up must stay well below
what xkickn sinks at the final current, which is a quarter of the reference
current. The 0.3/10 um pull-up (about 1 uA, a third of the sink at slow and
cold) was kept, and the kick transistor now carries under 10 pA when running.

4. Supply current read through trap ringing
===========================================

The first testbench read -17 uA of supply current 1.9 us after enable fell, at
typical. The capacitor currents alternated in sign from one time step to the
next after the enable edges, which trap integration does not damp. The
testbench now reads every current as a mean over a window of a linearized copy
of the transient (0.1 us when on, 0.9 us when off), and reads the off state
before the first edge from the operating point. The off supply current after
enable falls now matches the operating point (43 nA at typical).

5. Varactor bias fixed while the tank drifts with temperature
=============================================================

The band is chosen at power-up, so the lock voltage must stay inside 0.35 to
0.85 V when the die then moves to the other end of -40 to 125 C. With vgate
at 5/6 of vdd from the divider, band 7 at vctrl 0.6 V read 4.0605 GHz at
-40 C, 4.0244 GHz at 27 C and 3.9908 GHz at 125 C at typical (oscillator bench,
5 ps steps without the step correction of oscillator note 11). The
varactor's threshold falls by about 0.7 mV/K, and the tank swing grows from
0.68 to 0.96 V between the two ends as the tail current rises. The band
chosen at -40 C locked at 0.852 V at 125 C, and the band chosen at 125 C at
0.331 V at -40 C. At slow, the band chosen at -40 C reached only 3.964 GHz
at 0.85 V at 125 C.

vgate now comes from three diode-connected copies of the varactor unit
(2/1 um, rfmode=1) in series, 24 units each, fed with 40 uA from two mirror
units. The divider keeps only vhold. The operating point of the block gives
the vgate values below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Process and supply
     - -40 C (V)
     - 27 C (V)
     - 125 C (V)
   * - tt, 1.2 V
     - 1.063
     - 0.984
     - 0.869
   * - ss, 1.14 V
     - 1.108
     - 1.061
     - 0.965
   * - ff, 1.26 V
     - 0.949
     - 0.874
     - 0.769

Band 7 at 0.6 V and typical then reads 4.0346, 4.0292 and 4.0186 GHz at
-40, 27 and 125 C (5 ps steps, uncorrected). The oscillator bench gives
the lock voltages below for the bands that the search can choose at one end
and that are then run at the other, at the process and supply of each run.
The worst band is given first and the range over the bands in brackets.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Run
     - Chosen at -40 C, run at 125 C (V)
     - Chosen at 125 C, run at -40 C (V)
   * - typ: tt, 1.2 V
     - 0.719 (bands 7, 8: 0.508 to 0.719)
     - 0.470 (bands 7, 8: 0.470 to 0.625)
   * - slow: ss, wcs, 1.14 V
     - 0.518 (band 6)
     - 0.537 (band 6)
   * - fast: ff, bcs, 1.26 V
     - 0.902 (bands 9, 10: 0.609 to 0.902)
     - 0.524 (band 9)
   * - ss, wcs, 1.14 V
     - 0.517 (band 6)
     - 0.536 (band 6)
   * - ff, bcs, 1.14 V
     - 0.733 (bands 9, 10: 0.515 to 0.733)
     - 0.473 (bands 9, 10: 0.473 to 0.606)
   * - ss, bcs, 1.26 V
     - 0.745 (bands 10, 11: 0.566 to 0.745)
     - 0.684 (bands 10, 11: 0.545 to 0.684)
   * - ff, wcs, 1.14 V
     - 1.14, railed (bands 5, 6: band 5 at 0.533)
     - 0.448 (band 5)

The fast corner still misses, and so do fast devices with wcs passives at
1.14 V, where band 6 chosen at -40 C cannot reach 4.0 GHz at 125 C below the
supply. At fast, band 10 falls by 22 MHz at 0.6 V but by 46 MHz at 0.85 V
between -40 and 125 C, because its swing grows from 0.84 to 1.19 V with the
tail current and flattens the top of the tuning curve (140 MHz/V from 0.6 to
0.85 V at 125 C). With fast devices and wcs passives band 6 falls by 39 MHz
at 0.6 V and 66 MHz at 0.85 V, with 100 MHz/V at the top at 125 C. vhold is
0.63 V at 1.26 V, so a band chosen up to 31 MHz below 4.0 GHz at -40 C must
climb that much and the drift within 0.22 V. The replica follows the
threshold, but not the swing, which follows the beta-multiplier current (the
block draws 44 % more at 125 C than at -40 C at typical). A stronger slope
(60 units a copy, vgate 0.843 V at -40 C and 0.564 V at 125 C at fast) made
it worse, because band 11 then peaked at 3.966 GHz at 0.85 V and 125 C.
These cases are open. A tail current, or a swing, held over temperature
would address the cause.

The mirror xogate leaves saturation with ss devices at 1.14 V and -40 C,
where vgate comes within 32 mV of vdd, and pgate then follows vgate as it
rises. The mirror outputs settle to 2 % in 0.373 us there, against
0.235 us with the divider, and in 0.224 to 0.302 us at typical, slow and
fast (block testbench, with the varactor gate network of 1 kOhm and 4.2 pF
as vgate's load). vgate settles in 0.226 to 0.322 us over the same runs.
The replica stack has about 2.7 kOhm of output resistance, against 0.9 kOhm
at the divider tap.
