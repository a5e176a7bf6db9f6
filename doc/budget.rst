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
       and device noise, section 4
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
the plan's allocation beside it. The shares add as squares. Every figure is
an estimate from the model fitted to the block runs of the schematic with
the extracted bank, from the budget bench at slow and typ of the clean-clone
CI run of commit f342e50 on 2026-12-21.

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
     - 0.139
     - 0.154
     - budget.jitter_ref_ps
   * - Oscillator
     - 0.30
     - 0.068
     - 0.044
     - budget.jitter_vco_ps
   * - Pump
     - 0.30
     - 0.288
     - 0.249
     - budget.jitter_pump_ps
   * - R1
     - 0.25
     - 0.163
     - 0.142
     - budget.jitter_r1_ps
   * - Dividers and pfd (bound)
     - 0.20
     - 0.129
     - 0.146
     - budget.jitter_div_ps
   * - Total
     - 0.65
     - 0.387
     - 0.360
     - budget.jitter_ps

The specification allows 1.5 ps at slow (10 kHz to 62.5 MHz). The pump
sets the in-band floor (-112 dBc/Hz at 1 MHz at slow, -114 dBc/Hz at typ)
and takes most of the budget at both corners, and its flicker noise lifts the total below 100 kHz.
At slow the search ends in band 6 at 0.552 V (Kv 268 MHz/V, Icp 122 uA,
R1 15.5 kOhm). At typ it can end in band 7 or 8, and band 7 at 0.506 V
(Kv 315 MHz/V, Icp 145 uA, R1 13.8 kOhm) gives the figures. The total stays
below the plan's 0.65 ps at both corners.

.. figure:: phase_noise_slow.png
   :width: 80 %

   Output phase noise by source at slow, an estimate (drawn by
   ``doc/phase_noise.py`` from the arrays of the slow run named above).

4 Oscillator
------------

4.1 Method
~~~~~~~~~~

The oscillator runs at the preset band and its lock voltage, on
transistors with the bank and coils of the oscillator runs, started warm. In
one transient for each source, 20 charge kicks of 50 fC (a 6 ps triangle)
land 12 cycles apart, each a twentieth of a cycle later in the cycle than the
one before. The zero crossings of the tank over five cycles before the kick
and from six cycles after it are fitted by lines, and the step between them
at the kick gives the phase shift. The phase shift per charge, at the phase
of each kick, is the ISF in rad/C (Hajimiri and Lee's Gamma over the peak
charge).

Kicks are placed where the devices' drain noise flows: from ptrap into tankp
(pMOS pair), from ntrap into tankp (nMOS pair), into the tail node (tail
device), and into ptrap and ntrap (trap coils). The drain current noise of
one transistor of each pair and of the tail device comes from .noise at 24
bias points of one cycle of the same transient, with the terminals held at
the node voltages of that point. Per Hajimiri and Lee, the white part
enters through the mean of the ISF squared times the noise PSD over the
cycle, and the flicker part through the square of the mean of the ISF
times the noise amplitude. The second device of each pair is the first one
half a cycle later and adds the same again. The series resistance of each
coil adds a stationary noise current 4kT R / (R^2 + (omega L)^2), taken at
the harmonics of the ISF from the first upwards. The tank coil's ISF is the
pMOS kick less its mirror half a cycle later. The oscillator noise of the
preset band stands for every band of the search, which lie within a bank
step or two of it.

4.2 Phase noise with and without the traps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The traps of Yang, Zhang, Li and Min, "A 4.8 GHz CMOS Fully Integrated LC
Balanced Oscillator with Symmetrical Noise Filter Technique and Large Tuning
Range" (Chinese Journal of Semiconductors, 2005, section 3), sit at the
sources of both pairs and resonate at twice the oscillation frequency. The
bench repeats the oscillator with each trap coil replaced by a short. The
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
     - -90.9
     - -117.0
     - -138.7
   * - slow, traps shorted
     - -94.3
     - -117.6
     - -138.1
   * - typ, traps
     - -94.0
     - -120.0
     - -141.5
   * - typ, traps shorted
     - -89.9
     - -116.5
     - -138.5

The specification's stretch row asks for at most -110 dBc/Hz at 1 MHz at
typ (budget.vco_pn_1mhz_dbc), and the design targets -115 dBc/Hz. The
contributions at 1 MHz are given by device in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - L(1 MHz) (dBc/Hz)
     - slow, traps
     - slow, shorted
     - typ, traps
     - typ, shorted
   * - pMOS pair
     - -119.4
     - -121.2
     - -126.5
     - -122.2
   * - nMOS pair
     - -125.4
     - -122.9
     - -127.5
     - -124.0
   * - Tail device
     - -130.5
     - -127.3
     - -124.5
     - -119.9
   * - Tank coil
     - -123.7
     - -125.3
     - -126.5
     - -126.7
   * - Trap coils, p and n
     - -137.8, -138.1
     - none
     - -138.4, -138.8
     - none
   * - Differential tank amplitude (V)
     - 0.764
     - 0.858
     - 0.834
     - 0.904

At typ the traps lower the phase noise by 3.5 dB at 1 MHz. The pMOS pair's
share falls by 4.3 dB, the nMOS pair's by 3.5 dB and the tail device's by
4.6 dB, and the tank coil's is unchanged. At slow they gain nothing at
1 MHz (0.6 dB worse), and 3.4 dB is lost at 100 kHz. The nMOS pair and the
tail still gain 2.5 and 3.2 dB there, but the pMOS pair loses 1.8 dB and
the tank coil 1.6 dB. With both traps the tank amplitude is lower at both
corners (0.83 against 0.90 V at typ, 0.76 against 0.86 V at slow), and at
slow the ptrap node swings 0.18 V peak to peak at twice the oscillation
frequency. The trap coils are sized for the trap node capacitances at
typical (``circuits/coils.lib``), and the bench does not show whether their
resonance moves at slow. The 100 kHz figures rest on the DC part of the
ISF, which the kick method gives less exactly than its rms, so they are
rougher than the 1 MHz figures.

The oscillator runs use the preset band and its lock voltage, band 6 at
0.552 V at slow and band 8 at 0.667 V at typ.

5 Limits of the estimate
------------------------

The estimate leaves out the noise of the bank switches, the varactor's gate
resistors and the coils' substrate resistors, the bias cell's noise at the
tail gate (filtered by a 60 MHz pole), the low-frequency noise of the trap
coils (a supply-like voltage of 4kTR on the pMOS sources), the reference
buffer and the supply. The oscillator's part of the jitter is small at
every corner, so these omissions move the jitter little. They matter more
for the free-running figures of section 4.

6 Commands
----------

The bench runs at one corner with ``make budget CORNER=slow``
(``signoff sim`` into ``build/budget/slow``). It takes 10 to 13 minutes,
and saves the phase noise by source in ``phase_noise.npz`` in its run
folder. The plot is redrawn from a run with
``make phase-noise-plot RUN_DIR=build/budget/slow RUN="name of the run"``.
