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
