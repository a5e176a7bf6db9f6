.. ==============================================================================
.. budget.rst             jitter and phase-noise budget of the loop
.. ==============================================================================

Jitter budget
=============

1 Design
--------

The budget bench (``benches/budget.py``, bench ``budget``) estimates the
random jitter of the locked loop at one corner. It fits the loop model of
``doc/model.rst`` to the block runs of the corner, exactly as the model
bench does, and takes the bands that the band search can end on with their
lock voltages. Each noise source is then carried to the 4.0 GHz output
through the closed loop of Valenta, Baudoin and Villegas, "Phase Noise
Behaviour of Fractional-N Synthesizers with Sigma-Delta Dithering for
Multi-Radio Mobile Terminals" (PRIME 2008, section II, Eq. 2 and 3, and
section III, Eq. 4 to 10). With G the sampled open-loop gain of the model,
sources at the pfd input see the low-pass N G/(1+G), and the oscillator sees
the high-pass 1/(1+G). The output phase noise L(f) of all sources is summed
and integrated from 10 kHz to 62.5 MHz into rms jitter at 4.0 GHz, and the
worst band of the search gives the figures.

ngspice has no periodic noise analysis, and its devices are silent in a
transient. Every jitter and phase-noise figure in this document is
therefore an estimate, built from simulated sensitivities and from device
noise of .noise runs at fixed bias points. The jitter is the random jitter
that these sources would give. A noiseless transient has none.

2 Sources
---------

The sources and their paths to the output are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 47 35

   * - Source
     - Origin
     - Path to the output
   * - Reference
     - Crystal oscillator assumed by the budget, -130 dBc/Hz at 10 kHz falling
       20 dB a decade to a -150 dBc/Hz floor from 100 kHz
     - Low-pass, N = 32
   * - Oscillator
     - Free-running phase noise from the impulse sensitivity function (ISF)
       and device noise, the amplitude loop included, section 4
     - High-pass
   * - R1
     - 4kT/R1 across R1 at the corner's temperature, through the filter's
       transimpedance R1 C1 / ((C1 + C2') (1 + s R1 C1 C2' / (C1 + C2')))
       to vctrl, then Kv
     - High-pass
   * - Pump
     - Output noise current of the pump (.noise, bias cell included) at the
       lock voltage with both sides on, weighted by the fraction of the
       period they are on (the reset pulse), plus the off state for the rest
     - Low-pass, pfd and pump gain Icp / 2 pi
   * - Dividers and pfd
     - Not simulated. Their white phase noise at the 125 MHz pfd input is
       bounded at -150 dBc/Hz, about 0.45 ps rms per fb edge over the band
     - Low-pass, N = 32

Weighting the on-state PSD by the on-time fraction is exact for white
noise. For the pump's flicker noise, which changes little within a period,
the fraction squared would apply, so the pump figure is a bound there.

3 Results
---------

The budget by source at slow and typ is given in the following table, with
the plan's allocation beside it. The shares add as squares, and the
amplitude loop's share is part of the oscillator's. Every figure is an
estimate from the model fitted to the block runs of the schematic with the
extracted bank, from the budget bench at slow and at typ of the clean-clone
CI run of commit c9bce60.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Source
     - Allocation (ps)
     - slow (ps)
     - typ (ps)
     - Figure
   * - Reference
     - 0.35
     - 0.166
     - 0.175
     - budget.jitter_ref_ps
   * - Oscillator
     - 0.30
     - 0.077
     - 0.057
     - budget.jitter_vco_ps
   * - Of which amplitude loop
     -
     - 0.006
     - 0.012
     - budget.jitter_regulation_ps
   * - Pump
     - 0.30
     - 0.282
     - 0.241
     - budget.jitter_pump_ps
   * - R1
     - 0.25
     - 0.173
     - 0.146
     - budget.jitter_r1_ps
   * - Dividers and pfd (bound)
     - 0.20
     - 0.158
     - 0.168
     - budget.jitter_div_ps
   * - Total
     - 0.65
     - 0.410
     - 0.376
     - budget.jitter_ps

The specification allows 1.5 ps at slow (10 kHz to 62.5 MHz), and the
estimate is 0.410 ps. The pump sets the in-band floor (-113.9 dBc/Hz
at 1 MHz at slow, -115.5 dBc/Hz at typ), and the oscillator gives
-126.2 and -128.8 dBc/Hz at 1 MHz at the output. The amplitude loop's share
of the jitter is 0.006 ps at slow and 0.012 ps at typ, against 0.226 and
0.231 ps with the wide loop (clean-clone CI run of commit 2da019e). The total
stays below the plan's 0.65 ps at both corners. At slow the search ends in
band 6 at 0.551 V (Kv 342 MHz/V, Icp 144 uA, R1 15.5 kOhm), and at
typ in band 8 at 0.570 V (Kv 367 MHz/V, Icp 166 uA, R1 13.8 kOhm).

.. figure:: phase_noise_slow.png
   :width: 80 %

   Output phase noise by source at slow, an estimate (drawn by
   ``doc/phase_noise.py`` from the arrays of the budget run at slow of the
   clean-clone CI run of commit c9bce60).

4 Oscillator
------------

4.1 Method
~~~~~~~~~~

The oscillator runs at the preset band and its lock voltage, on
transistors with the bank and coils of the oscillator runs. Each state of
the traps (in place or shorted) first gets a settled start. Runs of 10 ns
at the lock voltage start the tail gate at a level, from the level of the
preset band's run at 0.6 V, and a secant over them finds the level at which
the narrow transconductor's output current is zero (rep less pk plus the
transconductor's rest offset at that level), where the loop rests. The
tail-gate capacitor holds the gate there within microvolts for the length
of a run. Every kick run starts from that state, and its tail gate must
stay within 1 mV of its start level, averaged over each cycle, until the
first kick at 6 ns.

In one transient for each source, 20 charge kicks of 50 fC (a 6 ps
triangle) land 12 cycles apart, each a twentieth of a cycle later in the
cycle than the one before. The zero crossings of the tank over five cycles
before the kick and from six cycles after it are fitted by lines, and the
step between them at the kick gives the phase shift. The phase shift per
charge, at the phase of each kick, is the ISF in rad/C (Hajimiri and Lee's
Gamma over the peak charge).

Kicks are placed where the devices' drain noise flows: from ptrap into tankp
(pMOS pair), from ntrap into tankp (nMOS pair), into the tail node (tail
device), and into ptrap and ntrap (trap coils). The drain current noise of
one transistor of each pair and of the tail device, and the tail device's
transconductance, come from .noise at 24 bias points of one cycle of the
same transient, with the terminals held at the node voltages of that point.
Per Hajimiri and Lee, the white part enters through the mean of the ISF
squared times the noise PSD over the cycle, and the flicker part through the
square of the mean of the ISF times the noise amplitude. The second device
of each pair is the first one half a cycle later and adds the same again.
The series resistance of each coil, at the run's temperature with its
temperature coefficient (+0.39 %/K from 27 C), adds a stationary noise
current 4kT R / (R^2 + (omega L)^2), taken at the harmonics of the ISF from
the first upwards. The tank coil's ISF is the pMOS kick less its mirror half
a cycle later. The oscillator noise of the preset band stands for every band
of the search, which lie within a bank step or two of it.

4.2 Amplitude loop
~~~~~~~~~~~~~~~~~~

The amplitude loop sets the tail current, so its own noise reaches the tank
as a slow noise current at the tail device's drain. Two kinds of run at each
state of the traps measure it, and a closure combines them.

- Loop run. The bias cell and the vco are held at the running levels of the
  settled start (tank nodes at their common mode, tail, ptrap and ntrap at
  their means). The detector's gates sit above vhold by the offset that
  holds the tail gate at its running level (a bench servo that is open
  above a few microhertz). The followers then carry the sink current, which
  they carry on average at the peaks of the swing, and pk comes within
  0.5 mV of its running level. The loop is open at the oscillator, since
  the tank does not move. .ac gives the forward gain A(f) from pk to the
  tail gate, and .noise gives the open-loop noise at the tail gate of the
  followers, sinks, replica, both transconductors (the boost off), the
  gate switches and the bias cell, the divider included as seen at the
  vamp and vhold pins. The forward gain is the narrow transconductor's
  current into the tail gate's capacitance, an integrator above a few
  hundred hertz.
- Forced runs. Two oscillator runs of 24 ns hold the tail gate 5 mV above
  and below its running level with a bench source. The change of pk over
  the last 2 ns gives the plant K' = dv(pk)/dv(nbias), and the time at
  which the difference of the two pk traces reaches 63 % of its final value
  gives the lag of the oscillator and detector. The change of frequency
  gives the pushing df/dv(nbias) as a check.
- Closure. The loop gain is L(f) = -A(f) K' / (1 + j 2 pi f lag). The
  closed-loop noise at the tail gate is the open-loop noise over
  |1 + L(f)|^2.

The closed-loop noise at the tail gate is slow against the carrier, so it
enters as a cyclostationary current whose modulation is the tail device's
transconductance at each of the 24 bias points. It reaches the phase
through the mean over the cycle of the tail ISF times that
transconductance, like flicker noise. The pushing of the forced runs gives
the same path directly (budget.vco_pn_1mhz_regulation_pushing_dbc) as a
check, and the budget takes the ISF's figure.

The loop figures with the traps in place are given in the following table.
The plant is given in terms of tail current, with the tail device's mean
transconductance.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Amplitude loop
     - slow
     - typ
     - Figure (budget.)
   * - Loop gain at 1 kHz (dB)
     - 16.4
     - 26.6
     - regulation_loop_gain_db
   * - Crossover (kHz)
     - 6.6
     - 21.5
     - regulation_crossover_khz
   * - Phase margin (degrees)
     - 90.1
     - 88.5
     - regulation_phase_margin_deg
   * - Plant at DC, tail current to pk (V/mA)
     - 0.035
     - 0.066
     - regulation_plant_v_per_ma
   * - Lag of oscillator and detector (ns)
     - 4.1
     - 3.1
     - regulation_lag_ns
   * - Pushing, forced runs (MHz/V on the tail gate)
     - -307
     - -889
     - regulation_pushing_mhz_per_v
   * - Pushing, tail ISF (MHz/V on the tail gate)
     - -247
     - -680
     - regulation_isf_pushing_mhz_per_v
   * - Detector gate offset above vhold (mV)
     - 110
     - 138
     - regulation_gate_offset_mv
   * - Tail gate noise at 1 MHz, open loop (nV/rtHz)
     - 0.90
     - 0.85
     - regulation_open_nv_rthz_1mhz
   * - Tail gate noise at 1 MHz, closed loop (nV/rtHz)
     - 0.90
     - 0.85
     - regulation_closed_nv_rthz_1mhz
   * - Tail current noise at 1 MHz (nA/rtHz)
     - 0.019
     - 0.026
     - regulation_tail_na_rthz_1mhz

The open-loop noise at the tail gate at 1 MHz is given by part in the
following table (traps in place, nV/rtHz, the figures
budget.regulation_open_nv_rthz_1mhz_ with the part's name). The parts add as
squares.

.. list-table::
   :header-rows: 1
   :widths: 34 34 16 16

   * - Part
     - Devices
     - slow
     - typ
   * - Narrow transconductor
     - xmnr, xrsr, xmnf, xmnd, xmnt, xmna, xmnb, xmnla, xmnlb
     - 0.819
     - 0.821
   * - Detector
     - xmdp, xmdn, xrdp, xrdn
     - 0.0794
     - 0.0802
   * - Replica
     - xmr
     - 0.0637
     - 0.0626
   * - Sinks and their reference
     - xmdk, xmrk, xmref
     - 0.0412
     - 0.0395
   * - Boost transconductor, off
     - xmbr to xmbpb and the output switches
     - 0.0566
     - 0.00494
   * - Gate switches
     - xoff, xmpre, xmcon
     - 0.352
     - 0.183
   * - Divider
     - xsw, xrd1 to xrd6
     - 0.0191
     - 0.0199
   * - Rest of the bias cell
     -
     - 0.013
     - 0.0141

Above the crossover the transconductor's output noise current is integrated
on the tail-gate capacitor, and the loop no longer holds pk on rep, so the
noise at the tail gate falls with frequency. At 1 MHz the loop gives
-127.7 dBc/Hz at typ and -136.0 dBc/Hz at slow, 10.9 and 20.9 dB under the
rest of the core (-116.9 and -115.1 dBc/Hz), which the project row
regulation_noise_margin_db holds to at least 10 dB. With the wide loop (clean-clone CI
run of commit 98be868) it gave -103.7 dBc/Hz at typ, 13 dB above the rest
of the core.

4.3 Phase noise with and without the traps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The traps of Yang, Zhang, Li and Min, "A 4.8 GHz CMOS Fully Integrated LC
Balanced Oscillator with Symmetrical Noise Filter Technique and Large Tuning
Range" (Chinese Journal of Semiconductors, 2005, section 3), sit at the
sources of both pairs and resonate at twice the oscillation frequency. With
LUGTANK_TRAP_BENEFIT=1, which `make budget` sets, the bench repeats the
oscillator, its settled start and its amplitude loop with each trap coil
replaced by a short. The sign-off run leaves that state out, because no row
reads it, and so makes three kick runs fewer at each corner. The
free-running phase noise with and without the traps is given in the
following table (estimates, runs named in section 3).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Free-running L(f) (dBc/Hz)
     - 100 kHz
     - 1 MHz
     - 10 MHz
   * - slow, traps
     - -89.6
     - -115.1
     - -135.6
   * - slow, traps shorted
     - -87.5
     - -114.8
     - -135.2
   * - typ, traps
     - -83.7
     - -116.5
     - -138.3
   * - typ, traps shorted
     - -82.7
     - -115.8
     - -137.4

The specification's stretch row asks for at most -110 dBc/Hz at 1 MHz at
typ (budget.vco_pn_1mhz_dbc), and the design target is -115 dBc/Hz. The
estimate is -116.5 dBc/Hz at typ and -115.1 dBc/Hz at slow, against -103.5 and
-103.0 dBc/Hz with the wide loop. The contributions at 1 MHz are given by
source in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - L(1 MHz) (dBc/Hz)
     - slow, traps
     - slow, shorted
     - typ, traps
     - typ, shorted
   * - Amplitude loop
     - -136.0
     - -132.1
     - -127.7
     - -126.5
   * - pMOS pair
     - -119.1
     - -119.4
     - -121.7
     - -121.7
   * - nMOS pair
     - -121.8
     - -121.1
     - -124.8
     - -123.5
   * - Tail device
     - -128.8
     - -124.8
     - -122.8
     - -121.1
   * - Tank coil
     - -120.1
     - -120.1
     - -123.1
     - -123.1
   * - Trap coils, p and n
     - -134.2, -134.6
     - none
     - -136.2, -136.9
     - none
   * - Differential tank amplitude (V)
     - 0.562
     - 0.556
     - 0.600
     - 0.593
   * - Amplitude loop crossover (kHz)
     - 6.6
     - 10.8
     - 21.5
     - 19.7

The traps gain 0.7 dB at 1 MHz at typ and 0.2 dB at slow, and at 100 kHz
1.0 and 2.0 dB. The pMOS and nMOS pairs' parts move little with the
traps, and the tank coil sets a floor beside them. At 125 C the coils'
series resistance is 1.38 times its 27 C value, and the tank coil's part at
slow rises with it. The 100 kHz figures rest on the DC part of the ISF,
which the kick method gives less exactly than its rms, so they are rougher
than the 1 MHz figures.

The oscillator runs use the preset band and its lock voltage, band
6 at 0.551 V at slow and band 8 at 0.570 V at typ.

5 Limits of the estimate
------------------------

The estimate leaves out the noise of the bank switches, the varactor's gate
resistors and the coils' substrate resistors, the low-frequency noise of the
trap coils (a supply-like voltage of 4kTR on the pMOS sources), the
reference buffer and the supply. The amplitude loop also holds down the tail
device's own slow noise below its crossover, which the budget does not take,
so the tail device's figure is a bound. The loop run biases the detector's
followers at DC with the sink current that they carry in pulses at the
peaks. For devices in weak inversion both give the same mean noise. If the
pulses reach moderate inversion the detector's part reads low, and the bench
does not check this. The plant is taken as one gain with one lag, measured
with steps of 5 mV on the tail gate.

6 Commands
----------

The bench runs at one corner with ``make budget CORNER=slow``
(``signoff sim`` into ``build/budget/slow``). It took 11.8 minutes at slow
and 10.8 minutes at typ with two ngspice runs at a time, and saves the phase
noise by source in ``phase_noise.npz`` in its run folder. The plot is
redrawn from a run with
``make phase-noise-plot RUN_DIR=build/budget/slow RUN="name of the run"``.
