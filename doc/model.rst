.. ==============================================================================
.. model.rst              loop model equations and figures
.. ==============================================================================

Loop model
==========

The loop model in ``model/`` describes the charge-pump loop as a sampled
system, one step a reference period. It is built from the block measurements
of one corner (``LoopParameters``). It gives the bandwidth and phase margin
at every lock point that the band search can produce, at the corner's own
temperature and after a drift from either end of the temperature range. It
also gives the response to a phase step, the cold-start and relock times and
the reference spur. An event-driven form of the same loop places every pfd,
pump and divider edge at its exact time. It is the loop that the logic testbench closes around,
and the model's own transients use it too.

1 Linear loop
-------------

The linear loop follows Valenta, Baudoin and Villegas, "Phase Noise Behaviour
of Fractional-N Synthesizers with Sigma-Delta Dithering for Multi-Radio
Mobile Terminals" (PRIME 2008, section II). The pfd and pump have the gain
Kd = I_p / 2 pi, the oscillator Ko = 2 pi Kv, and the divider 1/N, so that
the continuous open-loop gain of Eq. 2 is

.. math::

   L(s) = \frac{K_d K_o F(s)}{N s} = \frac{I_p K_v F(s)}{N s}

The filter transimpedance is that of Eq. 3, with C1 as the capacitor in
series with R1 (the paper names it C2) and with the varactor added to the
shunt capacitor:

.. math::

   F(s) = \frac{1 + s R_1 C_1}{s (C_1 + C_2') (1 + s \tau_p)},
   \qquad C_2' = C_2 + C_{var}(band, v_{lock}),
   \qquad \tau_p = \frac{R_1 C_1 C_2'}{C_1 + C_2'}

Kv is the slope of the band's tuning curve at the lock voltage. When the up
and down currents differ, the loop settles where the pulse of the weaker
side is the longer one, so only that side's width moves in lock. I_p is the
pump gain near lock, the charge per cycle for each second of phase error.
It is the smaller of the two DC currents at the lock voltage times the gain
ratio g that the model bench measures at 0.6 V (section 6). The short
pulses near lock do not carry exactly the DC current, so g can differ
from 1.

The pump delivers its charge as a short pulse at each reference edge, so
the loop is exactly described by the sampled gain L(z). A charge q on vctrl
relaxes to q / (C1 + C2') with tau_p, and the fb time error that it leaves
is the integral of Kv T / N times vctrl. The pfd sees that error one divider
delay t_div before each reference edge. Summing these samples gives

.. math::

   L(z) = \frac{I_p K_v T}{N (C_1 + C_2')} \left[
          \frac{T z^{-1}}{(1 - z^{-1})^2}
        + \frac{(\tau_z - t_{div}) z^{-1}}{1 - z^{-1}}
        - \frac{\tau_z e^{t_{div}/\tau_p} p z^{-1}}{1 - p z^{-1}} \right],
   \qquad \tau_z = \frac{R_1 C_1^2}{C_1 + C_2'}, \qquad p = e^{-T/\tau_p}

where T is the reference period. ``model.loop.sampled_open_loop`` builds
L(z) from the state equations of the filter and the oscillator, which give
the same function.

The bandwidth f_c is the frequency below f_ref / 2 at which the magnitude of
L(z) on the unit circle, z = exp(j 2 pi f T), is one. The phase margin is
180 degrees plus the phase of L(z) at f_c, unwrapped from 1 kHz, where the
two integrators put it at -180 degrees. A lag past -180 degrees gives a
negative margin. Both are defined in ``model.loop.crossover`` and nowhere
else, and they are the figures of record.

The continuous gain with the pfd's sampling taken as a delay of half a
period,

.. math::

   L_T(j\omega) = L(j\omega) \, e^{-j\omega (T/2 + t_{div})}

approaches L(z) when tau_p is much shorter than T. With the first loop's
values tau_p is 8 to 15 ns, mostly longer than T, so the filter already
spreads each pulse over more than a period. L_T then gives the same
bandwidth within 0.5 % but a phase margin 3.1 to 4.2 degrees below that of
L(z). L_T is kept only for the noise transfers of the jitter budget
(``model.loop.open_loop``).

2 Event-driven loop
-------------------

``model.event.EventLoop`` advances the loop one reference cycle per call,
with the controller outputs held for that cycle. Its inputs and outputs are
listed in the following table.

=================  =========  =====================================================
Signal             Direction  Function
=================  =========  =====================================================
enable             in         bias, oscillator and dividers run ``bias_start`` after it rises
band               in         bank code, 0 is the highest frequency
hold               in         vctrl and C1 held at vhold, pump off
pump_en            in         pump on when high and hold is low
div_rst            in         div8 held in restart; no fb edge while high
amp_fast           in         amplitude loop boosted, ``amp_tau_fast`` instead of ``amp_tau_narrow``
fb_edges           out        rising fb edge times within the cycle
up_width           out        total width of the UP pulses that ended in the cycle
dn_width           out        total width of the DN pulses that ended in the cycle
slip               out        an UP or DN pulse of the cycle exceeded ``slip_threshold``
vctrl, c1          out        filter voltages at the end of the cycle
vlow, vhigh        out        vctrl below ``vmon_low`` or above ``vmon_high``
frequency          out        oscillator frequency at the end of the cycle (0 when off)
amplitude          out        relative amplitude deviation x at the end of the cycle
=================  =========  =====================================================

The pfd is a tri-state detector. The clk_ref edge sets UP and the fb edge
sets DN, and both reset ``reset_pulse`` after the second of them rises. An
edge that arrives while its output is already high is lost. The pump drives
Icp_up(vctrl), Icp_down(vctrl) or their difference into vctrl, and both
currents flow during the reset pulse. These are the DC currents, so the
event-driven loop and the lock and relock times leave out the gain ratio of
section 1.

Between two events the pump current is constant, and the filter is solved in
closed form. With d = vctrl - v(C1), the charge on C1 and C2' grows as I t,
and d relaxes to I R1 C1 / (C1 + C2') with tau = R1 C1 C2' / (C1 + C2'):

.. math::

   v_{ctrl}(t) = v_0 + \alpha t + \beta (1 - e^{-t/\tau}), \qquad
   \alpha = \frac{I}{C_1 + C_2'}, \qquad
   \beta = \frac{C_1}{C_1 + C_2'} \left(\frac{I R_1 C_1}{C_1 + C_2'} - d_0\right)

The oscillator's swing is a first-order state x, its deviation from the
narrow amplitude loop's rest relative to that amplitude. It is set to
``amp_start``, the boosted loop's rest, when the oscillator starts after
each rise of enable, and relaxes as

.. math::

   \frac{dx}{dt} = \frac{x_r - x}{\tau_a}, \qquad
   f(t) = f_{band}(v_{ctrl}(t)) + P \, x(t)

with tau_a equal to ``amp_tau_fast`` and x_r to ``amp_start`` while amp_fast
is high, tau_a equal to ``amp_tau_narrow`` and x_r to zero while it is low,
and P the pushing ``amp_pushing``. The boosted and narrow transconductors
rest at slightly different swings, which is the step that amp_fast leaves
when it falls. amp_fast holds for a cycle, so x is an exponential over each
stretch, and its phase P (x_r t + (x_0 - x_r) tau_a (1 - exp(-t / tau_a)))
is added in closed form. A running start begins with x at rest unless a
value is given.

The tank phase is the integral of the band's quadratic tuning curve along
this vctrl, also in closed form. Gauss-Legendre quadrature is used only
where vctrl leaves 0.2 to 1.0 V, where the curve is held flat. The divider
gives a tank-side edge every N tank cycles, found by Newton's method on the
phase to 1e-9 of a cycle, and fb rises ``divider_delay`` later. A stretch
also ends wherever vctrl could have moved 20 mV, so that Icp and Cvar are
taken afresh as vctrl moves.

After a restart release, or once the bias is up, the divider starts counting
``fb_phase`` later and gives its first tank-side edge after
4 ``restart_edges`` tank cycles. fb_phase stands for the unknown phase of the
1 GHz clock. A sweep of it over one reference period sweeps the fb phase at
loop closure. Beyond 1.0 V the up current fades linearly to zero at vdd, and
below 0.2 V the down current fades to zero at ground, so a railed loop stays
inside the supply.

On this machine a closed-loop cycle takes about 100 us of CPU time, and a
cycle in hold about 55 us.

3 Sequences
-----------

The cold start follows the controller's sequence with the timing given in
the following table. Times are counted from the rising edge of enable.

=======================  ===================================================  ===============
Step                     Length                                               First loop
=======================  ===================================================  ===============
bias and oscillator      ``bias_start``, then restart and divider delay       0.5 us
fb running               8 cycles with one fb edge each                       64 ns
four trials              each 1 restart, 4 wait, 128 count and 2 sync cycles  4.320 us
settling                 to 20 ps and 100 ppm, held (section 4)               1.0 to 1.7 us
=======================  ===================================================  ===============

amp_fast is high from the rise of enable to the end of the last trial, and
low from loop closure on, as the controller drives it. A relock starts with
the swing at rest and amp_fast low.

A trial counts the fb edges between the falling clk_ref edges at the start
and the end of its 128-cycle window, and the trial band is fast when the
count reaches 128. The trials run from the MSB down with hold on, and the
search keeps the lowest-frequency band that reaches the count. The loop then
closes on that band, including code 0 or 15. The controller sees the sampled
count two cycles after the window closes, through its synchroniser, so each
trial lasts two cycles more than its window.

A trial band whose frequency at vhold is at least N f_ref counts 128 or
more whatever the restart phase. A band below (127/128) N f_ref never
reaches 128, and a band between the two can go either way. ``search_bands``
follows every branch of the search through such trials and returns each
band it can end on, with its lock voltage. The figures of a corner are the
worst over that list. The cold start is run from the same search for every
band of the list and 16 values of fb_phase over one period.

A relock holds vctrl and C1 at vhold for 0.1 us (13 cycles) in the stored
band, and then closes the loop. Its time runs from the start of the hold,
and it is also the worst over 16 fb phases and every band of the list. The
hold switches are taken as ideal.

The band is chosen once, at power-up, so a loop calibrated at one end of
-40 to 125 C and run at the corner locks in a band that the corner's own
search may never choose. The model bench therefore runs the search's trial
bands at vhold at each end of the range other than the corner's own
temperature, with the corner's vhold, since vhold is a resistor ratio of the
supply. ``model.worst.search_trials_at`` names the trial bands that the
search can visit, from the bands run so far and the rest scaled from the
corner, until every band it visits has been run. A band within 1 MHz of
either end of the count boundary, the resolution of a short oscillator run,
is taken to end the search either way. ``model.worst.search_bands_at`` then
finds the bands that the search can choose, and the bench measures their
tuning curves at the corner. The bandwidth, phase margin and spur are also taken for each of
these drifted bands at its lock voltage at the corner. A drifted band that
cannot reach 4.0 GHz at the corner has no lock point, so the model gives
none of these three figures and stops with an error. The lock and relock
times keep to the bands of the corner's own search.

A drifted band that locks outside 0.35 to 0.85 V takes its lock voltage and
Kv from the tuning quadratic extended past the simulated points. The drift
itself is judged by the oscillator bench's calibration rows. The reverse
case, a band chosen at the corner's own temperature and run at the other
end (for example ff at 1.26 V, chosen at -40 C and run at 125 C), is a lock
point of no corner, and the model gives no figure for it.

4 Lock criteria
---------------

Settling and overshoot are measured on an edge list with one sample per
clk_ref edge. Each sample holds the fb - ref offset, which is positive when
fb lags, and the relative fb period error. The same functions
(``model.loop.settling`` and ``model.loop.overshoot``) serve the model and
the transistor settling run.

The criteria are listed in the following table.

===================  =====================================================================
Figure               Definition
===================  =====================================================================
final offset         mean offset over the last 125 samples (1 us)
settling time        from the start to the first sample after which every sample lies
                     within 20 ps of the final offset and within 100 ppm of period
                     error, with at least 125 samples to the end of the record
overshoot            largest excursion past the final offset on the far side from the
                     first sample, as a fraction of the first sample's distance from it
missing edge         a clk_ref edge without an fb edge within half a period counts as
                     outside the bands
===================  =====================================================================

The step response starts with vctrl and C1 at a given voltage in a given
band, with the first fb edge placed a given phase step after the first
clk_ref edge. It runs 750 cycles (6 us). With fb lagging by more than the
divider delay, the pump already speeds up the tank before the edge that
makes fb, so the first offset comes out slightly short of the step.

5 Reference spur
----------------

The 125 MHz component of the vctrl ripple in lock, A, is taken from
``ripple``. This is either its amplitude or a waveform from the pump and
filter transient. For a waveform, A is the Fourier amplitude at f_ref over
the whole reference periods at its end. The spur is that of narrowband FM,
20 log10(Kv A / (2 f_ref)), with the Kv of each band the search can choose
and of each drifted band (section 3) at its lock voltage. The worst is the
highest.

6 Parameters
------------

``LoopParameters`` holds the measurements of one corner in SI units. The
JSON file holds exactly these fields, and a missing, unknown or malformed
field is an error. The fields are listed in the following table.

==================  ======  =================================================================
Field               Unit    Meaning
==================  ======  =================================================================
corner              -       corner name
vdd, vhold          V       supply, and the hold and search voltage
f_ref, n_div        Hz, -   reference frequency and feedback ratio
bands               Hz, F   16 entries by code: f and cvar at vctrl 0.35, 0.6 and 0.85 V,
                            and which of the three points were simulated
icp                 V, A    up and down pump currents at three vctrl points
r1, c1, c2          ohm, F  filter; c2 excludes the varactor
divider_delay       s       tank edge to fb edge
restart_edges       -       1 GHz edges from the restart release to the first fb edge
bias_start          s       enable to bias and oscillator running
reset_pulse         s       pfd reset pulse
vmon_low, high      V       window comparator thresholds
slip_threshold      s       pulse width that sets the slip flag
amp_start           -       boosted rest of the swing against the narrow rest, relative, -1 to 1
amp_tau_fast        s       time constant of the amplitude while amp_fast is high
amp_tau_narrow      s       time constant of the amplitude while amp_fast is low, above
                            ``amp_tau_fast``
amp_pushing         Hz      frequency change per unit of relative amplitude deviation
ripple              V, s    null, {"amplitude"} or {"time", "vctrl"} of the ripple in lock
notes               -       where the values come from
gain_ratio          -       pump gain near lock over the smaller DC current, at 0.6 V, or
                            null where it was not measured
==================  ======  =================================================================

The start-up fields (``bias_start`` and the four ``amp_`` fields) are all
null where a bench does not run the start-up from enable. The loop and
budget benches build their parameters so, from the preset band's
neighbours at 0.6 V with the other bands scaled from them, because they
need a running loop only. The event model then holds the swing at its
narrow rest and refuses a start from enable or a cycle with amp_fast high.

The gain ratio is the slope of the net charge per cycle against the fb
offset, over two points 10 ps either side of the offset of zero net charge,
divided by the smaller of the up and down DC currents at 0.6 V. The model
bench takes it from the pump bench's own runs, with the same deck and
points as the pump bench's gain figure. That figure divides by the mean of
the two currents instead. The linear loop refuses parameters whose gain
ratio is null.

Each band's frequency and vctrl capacitance are quadratics through their
three points, as are the pump currents. All are held flat outside 0.2 to
1.0 V. The lock voltage of a band is the root of its tuning quadratic
nearest 0.6 V within that range, and a band without one cannot lock.

7 First-cut figures
-------------------

The model was run on the first transistor loop's figures at each corner (the
plan's section 3, lugtank-pll architecture). These are Kv at 0.6 V of 282,
243 and 297 MHz/V in the preset bands 7, 6 and 8, the measured vctrl
capacitance, Icp of 147, 123 and 176 uA with equal up and down currents,
R1 of 13.8, 15.5 and 12.4 kOhm, and divider delays of 0.70, 0.98 and
0.52 ns. C1 and C2 follow from the filter's cap_cmim sizes at the corner,
including wire loads. They are 19.07, 20.97 and 17.16 pF and 0.306, 0.336
and 0.276 pF at typ, slow and fast. The other bands were built from the
preset band with steps of 1.20, 1.30 and 1.05 % and Kv rising as the 1.4th
power of frequency. Every tuning curve was taken as straight. That loop had
no pump gain measurement, so the gain ratio is 1.

The preset band's frequency at vhold is not in those figures, so it was
swept over the whole interval in which the search keeps that band or a
neighbour, in nine even steps from 31.25 MHz below 4.0 GHz to one band step
above. The table gives the worst over that sweep, over the bands the search
can choose, and over 16 fb phases. The generator of these parameters is
``tests/cases/model_first_cut.py``. No ripple was measured, so the spur was
not computed, and no drift was applied. That loop had no amplitude
regulation, so its amplitude starts at rest and pushes nothing.

The results are listed in the following table.

=======================================  ==================  ==================  ==================
Figure (model, first-cut parameters)     typ                 slow                fast
=======================================  ==================  ==================  ==================
lock voltages the search can produce     0.44 to 0.71 V      0.36 to 0.70 V      0.50 to 0.74 V
bandwidth of L(z), lowest and highest    2.70 to 2.77 MHz    2.20 to 2.26 MHz    3.02 to 3.12 MHz
phase margin of L(z), worst              63.2 deg            64.6 deg            60.7 deg
  set by                                 band 6 at 0.44 V    band 5 at 0.36 V    band 7 at 0.50 V
phase margin of L_T, worst               59.5 deg            61.5 deg            56.5 deg
cold-start lock time, worst              6.18 us             6.62 us             6.04 us
relock time, worst                       1.38 us             1.62 us             1.27 us
=======================================  ==================  ==================  ==================

Every figure lies inside the specification's limits. The phase margin at
fast is 5.7 degrees above its limit. It falls as the lock voltage falls,
because the varactor loads vctrl more there, so a fitted tuning curve that
puts the lock lower or a Kv that is higher will move it first.

8 Fractional mode: narrow loop and modulator noise
--------------------------------------------------

In fractional mode the loop acquires and relocks with the integer settings
and then switches to narrow settings, which hold the modulator's
quantization noise inside a crossover near 1 MHz. The pump runs at an
eighth of its current, a series section raises R1, a switched extension
doubles C1, and R3 is placed between the filter node and vctrl, which
carries C3 and the varactor. ``model.narrow`` holds the narrow loop and
its worst cases, ``model.noise`` the modulator noise, the folding, the
spurs and the jitter budget, and ``model.narrow.narrow_figures`` gives the
figures of one corner.

The switched sections and the pump's eighth are not built yet, so the
settings are plan values, given as ratios of the measured blocks so that
they follow the corner. ``NarrowSettings`` holds them with the flag
``planned`` set. They are listed in the following table.

===================  ================================  =============  ===========================
Setting              Value                             At typ         Follows
===================  ================================  =============  ===========================
pump current         1/8 of the up and down curves     18.4 uA (UP)   measured pump curves
R1 total             2.4 R1                            33.2 kOhm      R1 (rppd)
C1 total             2.0 C1                            38.3 pF        C1 (cap_cmim)
R3                   0.362 R1                          5.0 kOhm       R1 (rppd)
C3                   0.5 pF x C1 / 19.02 pF            0.50 pF        MIM density
offset sink          DN current for 0.68 ns            0.68 ns        pump's active setting
slip threshold       1.6 ns with frac_en               1.6 ns         fixed
===================  ================================  =============  ===========================

The plan's first values (R1 2.8 times, R3 10 kOhm, C3 0.25 pF) hold
58.5 to 59.6 degrees on the committed corners, but only 53.9 to 54.7
degrees with 35 % more loop gain. The values above hold 60.7 to 61.6
degrees, and 57.2 to 57.7 degrees with that gain, at a crossover of at
most 0.90 to 1.13 MHz. The extra gain stands for a later measurement
of Kv or of the pump above the committed files, whose integer loop
crosses over at 2.55 to 3.29 MHz. The offset time is set for equal margins
at slow between the modulator's largest lead and the slip threshold.

8.1 Sampled loop gain
~~~~~~~~~~~~~~~~~~~~~

The pump's charge lands on the filter node, which carries C2 (the
measured ``c2``), the R1-C1 branch and R3. vctrl carries C3 and the
varactor's Cvar(band, v). The states are the filter node, v(C1), vctrl and
the fb time error. L(z) follows from the state equations as in section 1,
with the charge Icp e landing at each clk_ref edge and the pfd seeing the
error one divider delay late. With R3 near zero it is the loop of
section 1 with C2' = C2 + C3 + Cvar. Bandwidth and phase margin are read
from L(z) exactly as ``model.loop.crossover`` defines them. The divider
delay is that of the integer dividers until the fractional divider is
measured.

The filter's transimpedance from the pump to vctrl is

.. math::

   Z(s) = \frac{1 + s R_1 C_1}{s (A_0 + A_1 s + A_2 s^2)}, \qquad
   A_0 = C_1 + C_2 + C_3', \quad
   A_1 = R_1 C_1 (C_2 + C_3') + R_3 C_3' (C_1 + C_2), \quad
   A_2 = R_1 R_3 C_1 C_2 C_3'

with R1 and C1 the narrow totals and C3' = C3 + Cvar. The noise transfers
use the continuous gain I_p K_v Z(s) / (N s) with the half-period and
divider delays, as the integer budget does.

The offset sink holds the pfd error on the side where fb lags, so only the
UP pulses change width. The pfd gain I_p is therefore the gain ratio times
an eighth of the UP current at the lock voltage, and not the smaller of the
two currents as in section 1.

8.2 Worst cases
~~~~~~~~~~~~~~~

The lock points are those of section 3, every band the search can choose
and every drifted band, each at its own lock voltage and at both edges of
the calibration window, 0.35 and 0.85 V. Each is taken with C1 and its
extension at their value and 10 % low. The bandwidth, the phase margin and
the spurs are the worst over all these cases. The offset's margins do not
depend on C1 and are taken with C1 at its value. The jitter figures
are taken at each band's own lock voltage with C1 at its value, as in the
integer budget.

8.3 Quantization noise
~~~~~~~~~~~~~~~~~~~~~~

The MASH 1-1-1 with a step of one oscillator cycle leaves a phase noise at
the oscillator of (Valenta, Baudoin and Villegas, section III.D, Eq. 9)

.. math::

   S(f) = \frac{(2\pi)^2}{12 f_{ref}} \left(2 \sin\frac{\pi f}{f_{ref}}\right)^4
   \ \mathrm{rad^2/Hz}

which reaches the output through the closed loop's low-pass G / (1 + G)
(Eq. 10). The quantization jitter is its integral from 10 kHz to 62.5 MHz
at 4.0 GHz. The same figure is also taken from the modulator of
``model.dsm`` with its dither. Each sequence runs 2^16 cycles after the
first 1024 from reset, and the accumulated phase (the running sum of the
ratio less its mean) has its spectrum taken with a Hann window. Over the
whole band the formula gives the accumulated phase a variance of 1/2
cycle^2, and the sequence near F = 1/3 agrees within 5 %. Its spectrum
rises 40 dB a decade at low offsets and lies within 1 dB of the formula
from 1 to 30 MHz.

8.4 Offset and folding
~~~~~~~~~~~~~~~~~~~~~~

The pfd error is the rest error r plus the modulator's accumulated phase e
in seconds, which spans 3.3 oscillator cycles peak to peak at F = 1/3 and
3.95 near 1/2. The charge per cycle is

.. math::

   q = I_{up} (\max(r + e, 0) + t_r) - I_{dn} (\max(-r - e, 0) + t_r) - I_{off} T_{off}

with t_r the reset pulse and I_off the DN current of the active setting.
r balances the mean charge. While r + e stays positive, q is linear in e
and nothing folds. Where it crosses zero, the residual q - I_up e,
referred to the pfd through I_up, is the folded noise. It passes through
the loop like e, and it also adds to the spurs. The loop's own response
adds under 2 ps to the pfd error, so e is taken as the error (time-domain
run of the sampled loop at fast, band 9 at 0.35 V with C1 low, F near 1/3
and 1/2). The offset margin is r less the largest lead of e over the sweep
of F, and the UP pulse is r plus the largest lag plus t_r, against the
1.6 ns slip threshold of fractional mode.

8.5 Spurs
~~~~~~~~~

The fractional spur is read over a sweep of 48 fractions: 3 and 17 LSB
above an integer, 5 LSB below, 1/2^k for k = 1 to 10, four values near 1/3,
three near 1/2, two near 0.2 and 0.8, and 24 values spread by the golden
ratio. NI is 31 from F = 1/2 up. The accumulated phase of each sequence,
with the dither on, is taken with a flat-top window, so that a line
between two bins reads within 0.01 dB. It passes through G / (1 + G), and
each bin from 10 kHz to 62.5 MHz is read as a line of peak phase A at
20 log10(A / 2) dBc. The worst over the sweep and the cases is the figure.
Where the dither leaves no line, the reading is the noise in one bin.

The reference spur is an estimate. The integer mode's measured ripple is
referred to the pump as a current through the integer filter and kept
unchanged at the eighth. The offset's own pulses at rest are added, and
both pass the narrow filter to vctrl.

8.6 Jitter budget
~~~~~~~~~~~~~~~~~

``model.noise.jitter_budget`` combines the sources of the integer budget
with those of the narrow loop, with the transfers listed in the following
table.

==================  ============================================  =====================================
Source              Input                                         Transfer
==================  ============================================  =====================================
reference           L(f) at the pfd input                         N G / (1 + G)
oscillator          free-running L(f)                             1 / (1 + G)
pump                current PSD at the full current, scaled       N G / (1 + G), over I_p / 2 pi
R1 and R3           thermal noise, 4 k T / R across each          to vctrl, Kv / f, 1 / (1 + G)
dividers and pfd    L(f) at the pfd input                         N G / (1 + G)
quantization        S(f) of section 8.3                           G / (1 + G)
folding             residual of section 8.4                       G / (1 + G)
==================  ============================================  =====================================

The pump's eighth is taken as an eighth of the full pump's unit devices, so
its on-state current noise is the full current's divided by 8. Referred to
phase through the eighth of the gain, its noise is 8 times the full
pump's. The on-state noise is weighted by the on-time with the offset,
r + t_r of each period against the reset pulse alone in integer mode, and
the off-state noise is kept unscaled. Given only the duty-weighted spectrum
of the integer budget, all of it is taken as on-state. The scaling is a
plan estimate until the eighth is measured.

8.7 Figures
~~~~~~~~~~~

The figures that ``narrow_figures`` returns are listed in the following
table. Each worst figure also gives ``_band``, ``_vlock_v`` and ``_c1_low``
of its case, and each figure over the sweep gives the fraction that set it
(``_f``, as F / 2^24).

=================================  ==================================================================
Figure                             Meaning
=================================  ==================================================================
bandwidth_mhz, bandwidth_low_mhz   highest and lowest crossover of L(z)
phase_margin_deg                   lowest phase margin of L(z)
quantization_jitter_ps             rms jitter of Eq. 9 through the loop, 10 kHz to 62.5 MHz
quantization_jitter_sequence_ps    the same from the modulator's sequences, worst over the sweep
folding_jitter_ps                  jitter of the folded residual, zero without a crossing
spur_dbc, spur_folded_dbc          worst fractional spur without and with the residual
offset_margin_ps, rest_ps          least pfd error over the sweep, and the rest error there
up_pulse_ps, slip_margin_ps        longest UP pulse and its margin to the slip threshold
excursion_cycles                   largest peak-to-peak accumulated phase of the sweep
ref_spur_dbc                       reference spur of the narrow setting, an estimate
jitter_ps, jitter_<source>_ps      budget of section 8.6, only where source spectra are given
planned                            1 while the settings are plan values
=================================  ==================================================================

The model's figures on the committed parameter files
(``tests/cases/loop_params_{typ,slow,fast}.json``, from the model bench
runs that their notes name) with the default settings are listed in the
following table. They come from the model on these files, without source
spectra.

===============================  ==================  ==================  ==================
Figure (model)                   typ                 slow                fast
===============================  ==================  ==================  ==================
crossover, lowest and highest    0.53 to 1.01 MHz    0.37 to 0.90 MHz    0.57 to 1.13 MHz
phase margin, worst              61.2 deg            61.6 deg            60.7 deg
  set by                         band 7, 0.35 V      band 6, 0.35 V      band 9, 0.35 V
                                 C1 low              C1 low              C1 low
quantization jitter, Eq. 9       0.372 ps            0.282 ps            0.461 ps
quantization jitter, sequence    0.375 ps            0.284 ps            0.465 ps
folding jitter                   0                   0                   0
fractional spur, worst           -68.0 dBc           -70.0 dBc           -66.0 dBc
  at                             F = 3 LSB, 7.6 MHz  F = 3 LSB, 7.6 MHz  F = 3 LSB, 7.6 MHz
offset margin                    176 ps              171 ps              176 ps
UP pulse, longest                1.381 ns            1.429 ns            1.345 ns
reference spur                   -79.2 dBc           -78.8 dBc           -78.1 dBc
===============================  ==================  ==================  ==================

The error never crosses zero, so the measured up and down currents fold
nothing, and the spur with the residual equals the spur without it. The
worst spur comes from F = 3 LSB, which leaves a line at 7.6 MHz in the
modulator's sequence that the loop's low-pass lowers by 24 to 28 dB.

9 Fractional-N event model
--------------------------

``model.frac.FracLoop`` is the event-driven loop of section 2 on the
fractional divider, with the pump offset and the narrow filter settings. The
logic testbench steps it once a reference cycle. With frac_en low every cycle
gives the integer loop's edges exactly. The signals it adds to those of
section 2 are listed in the following table.

=================  =========  =====================================================
Signal             Direction  Function
=================  =========  =====================================================
frac_en            in         fractional divider, pump offset and the fractional slip threshold
narrow             in         narrow settings: pump and offset at ``icp_scale``, R1X, C1X, R3 and C3
narrow_at          in         time after the clk_ref edge at which a change of narrow applies (0)
loaded             out        ratio loaded at each fb edge for the division that starts there
divisions          out        index of the division that ends at each fb edge
node               out        filter node voltage, equal to vctrl in the integer settings
narrow             out        narrow settings in force at the end of the cycle
=================  =========  =====================================================

At each fb edge the divider loads the modulator's ratio register
(``model.dsm.Mash111``) for the division that starts there, and the
modulator then steps. The model asks the ratio source's
``next_ratio(time)`` at the tank edge that ends a division, with the time of
the fb edge one divider delay later, so the call can come in the cycle
before that edge. ``WordSource`` holds a fixed NI.F word. ``SpreadSource``
holds the sweep's centre (the word less 64 profile steps) until its start
time, and from then on loads each reference cycle's profile word at the
first fb edge one cycle later. The logic testbench passes a source of its own
that follows the RTL's handshake. After a restart release the first division
is 4 ``restart_edges`` tank cycles long, as in the integer loop, and the
modulator's ratios follow. The mean ratio is NI + (F + p) / 2^24, where p is
the mean of the dither bit, 2^22 / (2^23 - 1).

With frac_en high the pump sinks Icp_down(v) times the active scale for
``offset_time`` after each clk_ref edge, v being the filter node. UP rises
with the same edge, so the offset cancels it until fb arrives, and the loop
rests with fb lagging by

.. math::

   t_{rest} = \frac{I_{dn} (t_{reset} + T_{off})}{I_{up}} - t_{reset}

Net current then flows only for the modulator's departure from that phase.
The narrow settings scale every current by the same factor, so the rest
phase is the same in both settings. The slip threshold with frac_en is the
settings' own.

``FracSettings`` holds the values of the fractional mode in SI units, and
``FracSettings.plan(params)`` resolves the values listed in the following
table for a corner. They are plan values until the pump's eighth setting, the
offset and the filter's switched sections are measured. Section 8 derives
other values, which ``plan`` takes as keyword arguments.

=================  ============================  ===========================================
Field              Plan value                    Use
=================  ============================  ===========================================
icp_scale          1/8                           pump and offset in the narrow settings
r1x                1.4 r1                        series section added to R1
c1x                c1                            extension added to C1, precharged to v(C1)
r3                 0.362 r1                      filter node to vctrl
c3                 0.5 pF x c1 / 19.02 pF        on vctrl beside the varactor
offset_time        0.68 ns                       offset current after each clk_ref edge
narrow_cycles      250                           closed-loop cycles before the switch
slip_threshold     1.6 ns                        pfd slip threshold with frac_en
precharge_error    0 V                           C1X against v(C1) when it is switched in
=================  ============================  ===========================================

In the narrow settings the pump drives the filter node, which carries
``c2`` and R1 + R1X in series with C1 + C1X. R3 leads on to vctrl, which
carries C3 and the varactor. With the node capacitances C_f, C_1 and C_v and
g_1 = 1 / (R1 + R1X), g_3 = 1 / R3, the node equations have the total charge
as one mode and two decaying modes, whose rates are the roots of
r^2 - p r + q with

.. math::

   p = g_1 \left(\frac{1}{C_f} + \frac{1}{C_1}\right)
     + g_3 \left(\frac{1}{C_f} + \frac{1}{C_v}\right), \qquad
   q = \frac{g_1 g_3 (C_f + C_1 + C_v)}{C_f C_1 C_v}

Over a stretch of constant current every node moves as
v(s) = v_0 + I s / (C_f + C_1 + C_v) - sum_k beta_k (1 - exp(-r_k s)), and
the tank phase, the integral of the band's quadratic along vctrl, is taken
in closed form. It agrees with a matrix-exponential solution of the same
equations to 1e-9 of a tank cycle. A stretch ends wherever the filter node
or vctrl could have moved 20 mV.

A change of narrow applies at the cycle's clk_ref edge, or ``narrow_at``
after it. Entering the narrow settings connects C1X, which moves v(C1) by
``precharge_error`` C1X / (C1 + C1X), and connects R3 and C3 at vctrl's
voltage. Leaving them shorts R3 and shares the charge of C2 and the
varactor. The controller retimes the switch to the falling clk_ref edge.
The model applies it from the next rising edge, before that cycle's pulse.

9.1 Settling against a locked run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop's response to the quantization error never holds 100 ppm a cycle,
so fractional settling is judged against a locked run with the same
modulator sequence (design review, DR-25). ``settle_by_difference`` runs the
cold loop from closure through the switch for 900 cycles. The locked run
starts at the closure edge at the band's lock voltage for the mean ratio,
with C1 there too and its first fb edge at the rest phase less the mean of
the modulator's accumulated phase over the next 125 divisions. It divides by
exactly the ratios that the cold run divides by in the same reference cycles
once locked, which the pairing of fb and clk_ref edges over the last 125
cycles of the cold run gives, so a cycle slipped during acquisition does not
misalign the sequences. The locked run gets the same inputs cycle by cycle
with an ideal switch (no precharge error, at the cycle's start). The
criteria of section 4 are then applied to the difference of the two runs'
fb offsets and periods.

The results are defined in the following table.

=====================  ==============================================================
Result                 Definition
=====================  ==============================================================
lock time              from enable (cold start) or from the start of the hold
                       (relock) to the first clk_ref edge after which the difference
                       stays within 20 ps of its final value and 100 ppm, with at
                       least 125 samples to the end
phase step             largest departure of the difference within 125 cycles after
                       the switch from its mean over the 16 cycles before
period jitter          rms and peak over the locked run, from 250 cycles after the
                       switch, of the fb period less its division's ratio times the
                       tank period at the mean ratio, relative to the reference period
=====================  ==============================================================

``frac_lock_time`` runs the cold start of section 3 on the fractional
divider: bias and amplitude start, the search at the sweep's centre with the
same 128-cycle count and threshold, closure with the integer settings and the
switch after ``narrow_cycles``. The spread profile starts at closure.
``frac_relock_time`` holds a running loop for 0.1 us in the stored band and
then closes it in the same way. Both return the worst over 16 fb phases.
``spread_sweep`` starts a loop locked in the narrow settings at the lock
voltage of the sweep's centre and runs the profile from there for 4346
cycles, more than its 4096-cycle period. It returns the lowest and highest
vctrl at the clk_ref edges.

9.2 Figures
~~~~~~~~~~~

The figures below come from a development run of the model
(``frac_lock_time``, ``frac_relock_time`` and ``spread_sweep``, 16 fb
phases) with the first plan values (R1X 1.8 r1, R3 10 kOhm x r1 / 13.8 kOhm,
C3 0.25 pF, an offset of 0.7 ns, the switch 200 cycles after closure at the
start of a cycle) on the committed parameter files
``tests/cases/loop_params_{typ,slow,fast}.json``.
The words were NI = 32 and 31 with F = 0x555555 (4.0417 and 3.9167 GHz) and
NI = 32 with F = 5 (4.0 GHz), and NI = 32, F = 0x555555 under both spreads.
Lock and relock times and steps are the worst over these cases, and the jitter
is the highest over the fixed words.

=======================================  ==================  ==================  ==================
Figure (model, plan settings)            typ                 slow                fast
=======================================  ==================  ==================  ==================
cold-start lock time                     6.37 us             8.59 us             5.90 us
relock time                              1.50 us             3.38 us             1.34 us
phase step at the switch, cold start     20.8 ps             29.3 ps             17.6 ps
phase step at the switch, relock         2.8 ps              11.2 ps             0.7 ps
period jitter, rms / peak                61 / 149 ppm        45 / 106 ppm        80 / 193 ppm
vctrl over the 0.25 % sweep              0.576 to 0.617 V    0.440 to 0.476 V    0.615 to 0.658 V
vctrl over the 0.5 % sweep               0.542 to 0.617 V    0.588 to 0.681 V    0.580 to 0.658 V
=======================================  ==================  ==================  ==================

At slow the integer relock has not settled within the 200 cycles for some fb
phases. The narrow loop then turns what remains into a larger excursion
(19 ps at the switch became 36 ps at NI = 31, taking a further 1.3 us to
return within 20 ps), which puts the relock at up to 3.38 us and the cold
start at up to 8.59 us. With 250 cycles the worst slow relock is 1.76 us and
the worst slow cold start 7.19 us. The cold-start step comes from the swing,
which is still relaxing from ``amp_start`` with ``amp_tau_narrow`` when the
loop switches, and which the narrow loop follows about 20 ps further behind.
With ``amp_pushing`` set to zero and 250 cycles the cold-start step is 0.1 to
2.7 ps at typ and slow.

A switch at the falling clk_ref edge of the cycle before moves fb by 6.5
to 7.3 ps against one at the next rising edge (relock at typ), and a switch
after the cycle's own pulse moves it by 33 ps, since that pulse then lands
at the full current on the narrow filter. A precharge error of 5 mV gives
25 ps.

The settings now in ``plan`` are those of section 8 with the switch 250
cycles after closure, on the falling clk_ref edge as the controller makes
it. With them the step against the locked run, whose switch is ideal at the
cycle's start, carries the last integer cycle's net charge at the full
current (design failures of the fractional mode, note 4), and the precharge
error of 5 mV gives 28 ps with an ideal switch (14 ps for 2.5 mV). The
fractional bench gives the figures of each corner on the measured blocks.

On this machine a cycle of ``FracLoop`` takes about 63 us in the integer
settings with frac_en high and about 73 us in the narrow settings (16 000
and 13 700 cycles a second), against 36 us for a closed-loop cycle of
``EventLoop``.
