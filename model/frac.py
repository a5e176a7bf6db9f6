# ==============================================================================
# frac.py                fractional-N loop, edge by edge
# ==============================================================================
"""The event-driven loop on the fractional divider, with the pump offset, the narrow
settings and the sequences of the fractional mode."""

import copy
import dataclasses
import math

import numpy as np

from model import dsm
from model.event import Cycle, EventLoop, _Stretch
from model.loop import HOLD_SAMPLES, ModelError, edge_errors, settling
from model.narrow import C1_NOMINAL, NarrowSettings
from model.params import BAND_COUNT, VCTRL_CENTRE, VCTRL_RANGE
from model.sequence import RELOCK_HOLD, _Run, default_phases, search

# ------------------------------------------------------------------------------
# Plan values of the fractional mode
# ------------------------------------------------------------------------------
NARROW_CYCLES    = 250          # closed-loop cycles before the narrow settings
SWITCH_AT        = 0.5          # of the period: the falling clk_ref edge, where no current flows
PLAN_NOTES       = ("plan values, scaled with the corner's R1 and C1, until the pump's eighth "
                    "setting, the offset and the filter's switched sections are measured")

# ------------------------------------------------------------------------------
# Sequence lengths, in reference cycles
# ------------------------------------------------------------------------------
FRAC_SETTLE_CYCLES = 900        # closed-loop cycles after closure, 7.2 us
STEP_CYCLES        = 125        # window after the switch for its phase step
JITTER_SKIP        = 250        # cycles after the switch before the jitter window
DITHER_MEAN        = (1 << (dsm.LFSR_BITS - 1)) / ((1 << dsm.LFSR_BITS) - 1)
SPREADS            = {None: None, 0.0025: False, 0.005: True}


class FracError(ValueError):
    """A setting, word or ratio that the fractional loop cannot take."""


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class FracSettings:
    """Values of the fractional mode in SI units, resolved for one corner."""

    icp_scale:        float     # pump and offset in the narrow settings, of the integer ones
    r1x:              float     # ohm, series section added to R1
    c1x:              float     # F, extension added to C1
    r3:               float     # ohm, filter node to vctrl
    c3:               float     # F, on vctrl beside the varactor
    offset_time:      float     # s, offset current after each clk_ref edge
    narrow_cycles:    int       # closed-loop cycles before the switch
    slip_threshold:   float     # s, with frac_en
    precharge_error:  float     # V, C1 extension against v(c1) when it is switched in
    notes:            str

    def __post_init__(self):
        def number(name, value, low=None, high=None, strict=True):
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise FracError(f"{name} must be a finite number, not {value!r}")
            if low is not None and (value <= low if strict else value < low):
                raise FracError(f"{name} = {value!r} is below its range")
            if high is not None and value > high:
                raise FracError(f"{name} = {value!r} must not exceed {high:g}")

        number("icp_scale", self.icp_scale, 0, 1)
        for name in ("r3", "c3", "slip_threshold"):
            number(name, getattr(self, name), 0)
        for name in ("r1x", "c1x", "offset_time"):
            number(name, getattr(self, name), 0, strict=False)
        number("precharge_error", self.precharge_error)
        if isinstance(self.narrow_cycles, bool) or not isinstance(self.narrow_cycles, int) \
                or self.narrow_cycles < 1:
            raise FracError(f"narrow_cycles must be a positive count, not {self.narrow_cycles!r}")
        if not isinstance(self.notes, str):
            raise FracError("notes must be text")

    @classmethod
    def plan(cls, params, **changes):
        """The plan's values, R1X and R3 scaled with the corner's R1, C1X and C3 with its C1."""
        narrow = NarrowSettings()
        values = dict(icp_scale=narrow.pump_ratio, r1x=(narrow.r1_ratio - 1) * params.r1,
                      c1x=(narrow.c1_ratio - 1) * params.c1, r3=narrow.r3_ratio * params.r1,
                      c3=narrow.c3 * params.c1 / C1_NOMINAL, offset_time=narrow.offset_time,
                      narrow_cycles=NARROW_CYCLES, slip_threshold=narrow.slip_threshold,
                      precharge_error=0.0, notes=PLAN_NOTES)
        values.update(changes)
        return cls(**values)


# ------------------------------------------------------------------------------
# Ratio sources
# ------------------------------------------------------------------------------

def _word(fraction, ni):
    if isinstance(fraction, bool) or not isinstance(fraction, int) \
            or not 0 <= fraction <= dsm.MASK:
        raise FracError(f"fraction {fraction!r} is not a {dsm.WIDTH}-bit word")
    if ni not in range(dsm.NI_RANGE[0], dsm.NI_RANGE[1] + 1):
        raise FracError(f"NI {ni!r} lies outside {dsm.NI_RANGE}")
    return dsm.join(ni, fraction)


class WordSource:
    """The modulator with a fixed NI.F word. next_ratio() is called at every fb edge
    and returns the ratio for the division that starts there: the ratio register,
    after which the modulator steps."""

    def __init__(self, fraction, ni, seed=dsm.SEED, dither=True):
        self.word = _word(fraction, ni)
        self.modulator = dsm.Mash111(fraction, ni, seed, dither)

    @property
    def mean(self):
        """Mean ratio, NI + (F + mean dither bit) / 2^24."""
        return (self.word + (DITHER_MEAN if self.modulator.dither else 0.0)) / dsm.MODULUS

    def next_ratio(self, time):
        ratio = self.modulator.ratio
        self.modulator.step()
        return ratio


class SpreadSource(WordSource):
    """The modulator under the down-spread profile. Until start (s) the word is the
    sweep's centre, W less SSC_STEPS / 2 steps; from there the profile falls from the
    centre, and each reference cycle's word is loaded at the first fb edge of the
    cycle latency cycles later, as the toggle handshake hands it over."""

    def __init__(self, fraction, ni, wide, f_ref, start=None, latency=1, seed=dsm.SEED,
                 dither=True):
        word = _word(fraction, ni)
        self.offsets = dsm.ssc_offsets(word, bool(wide), dsm.SSC_PERIOD)
        self.top = word
        self.period = 1 / f_ref
        self.start = start
        self.latency = int(latency)
        centre = dsm.clamp(word - int(self.offsets[0]))
        super().__init__(*reversed(dsm.split(centre)), seed=seed, dither=dither)

    def word_at(self, time):
        if self.start is None:
            return self.word
        index = math.floor((time - self.start) / self.period) - self.latency
        offset = self.offsets[index % dsm.SSC_PERIOD] if index >= 0 else self.offsets[0]
        return dsm.clamp(self.top - int(offset))

    def next_ratio(self, time):
        word = self.word_at(time)
        ratio = self.modulator.ratio
        if word != self.word:
            self.word = word
            self.modulator.step(load=tuple(reversed(dsm.split(word))))
        else:
            self.modulator.step()
        return ratio


class _Replay:
    """A recorded ratio sequence, then a source that continues it."""

    def __init__(self, ratios, then):
        self.ratios = [int(ratio) for ratio in ratios]
        self.then = then
        self.index = 0

    def next_ratio(self, time):
        if self.index < len(self.ratios):
            self.index += 1
            return self.ratios[self.index - 1]
        return self.then.next_ratio(time)


# ------------------------------------------------------------------------------
# Third-order filter over one stretch of constant pump current
# ------------------------------------------------------------------------------

class _NarrowStretch(_Stretch):
    """Pump into the filter node (C2, and R1 + R1X to C1 + C1X), R3 on to vctrl with C3
    and cvar, driven by a constant current.

    The node equations C dv/dt = -G v + e_f I have a zero mode, the total charge, and
    two decaying ones with real rates r, the roots of r^2 - p r + q. Each node moves as
    v(s) = v0 + alpha s - sum_k beta_k (1 - exp(-r_k s)), and the tank phase, the
    integral of the quadratic tuning curve along vctrl, is taken in closed form.
    """

    __slots__ = ("start", "rates", "shapes", "bound")

    def __init__(self, node, c1, vctrl, current, c2, r1, c1_cap, r3, cv, tuning, ratio,
                 amplitude, amp_tau, pushing, target=0.0):
        g1, g3 = 1 / r1, 1 / r3
        total = c2 + c1_cap + cv
        p = g1 * (1 / c2 + 1 / c1_cap) + g3 * (1 / c2 + 1 / cv)
        q = g1 * g3 * total / (c1_cap * c2 * cv)
        fast = 0.5 * (p + math.sqrt(max(p * p - 4 * q, 0.0)))
        rates = (q / fast, fast)

        # modes, projected with the differences to vctrl, since the zero mode is uniform
        shapes = []
        for rate in rates:
            a, b = g1 - rate * c1_cap, g3 - rate * cv
            at_node, at_c1, at_vctrl = a * b, g1 * b, g3 * a
            norm = c2 * at_node * at_node + c1_cap * at_c1 * at_c1 + cv * at_vctrl * at_vctrl
            weight = (c2 * at_node * (node - vctrl) + c1_cap * at_c1 * (c1 - vctrl)
                      - at_node * current / rate) / norm
            shapes.append((weight * at_node, weight * at_c1, weight * at_vctrl))

        self.start = (node, c1, vctrl)
        self.rates = rates
        self.shapes = shapes
        alpha = self.alpha = current / total
        self.a0, self.a1, self.a2 = ratio * tuning[0], ratio * tuning[1], ratio * tuning[2]
        self.x0 = vctrl - VCTRL_CENTRE
        (slow, fast), (first, second) = rates, shapes
        self.c = self.x0 - first[2] - second[2]
        self.amplitude, self.amp_tau, self.pushing = amplitude, amp_tau, pushing
        self.target = target
        self.bound = (abs(alpha) + abs(first[0]) * slow + abs(second[0]) * fast,
                      abs(alpha) + abs(first[2]) * slow + abs(second[2]) * fast)

    def rate(self):
        return max(self.bound)

    def voltages(self, s):
        """(filter node, v(c1), vctrl) at s."""
        (slow, fast), (first, second) = self.rates, self.shapes
        rise, fall = -math.expm1(-slow * s), -math.expm1(-fast * s)
        moved = self.alpha * s
        node, c1, vctrl = self.start
        return (node + moved - first[0] * rise - second[0] * fall,
                c1 + moved - first[1] * rise - second[1] * fall,
                vctrl + moved - first[2] * rise - second[2] * fall)

    def _x(self, s):
        (slow, fast), (first, second) = self.rates, self.shapes
        return (self.c + self.alpha * s + first[2] * math.exp(-slow * s)
                + second[2] * math.exp(-fast * s))

    def _inside(self, s):
        reach = self.bound[1] * s
        return (VCTRL_RANGE[0] - VCTRL_CENTRE <= self.x0 - reach
                and self.x0 + reach <= VCTRL_RANGE[1] - VCTRL_CENTRE)

    def phase(self, s):
        if s <= 0:
            return 0.0
        if not self._inside(s):
            return self._phase_clipped(s) + self._pushed_phase(s)
        (r1, r2), c, alpha = self.rates, self.c, self.alpha
        b1, b2 = self.shapes[0][2], self.shapes[1][2]
        e1, e2 = math.exp(-r1 * s), math.exp(-r2 * s)
        rise1, rise2 = -math.expm1(-r1 * s), -math.expm1(-r2 * s)
        mean = b1 * rise1 / r1 + b2 * rise2 / r2
        ramp = (b1 * (rise1 - r1 * s * e1) / (r1 * r1)
                + b2 * (rise2 - r2 * s * e2) / (r2 * r2))
        square = (b1 * b1 * -math.expm1(-2 * r1 * s) / (2 * r1)
                  + b2 * b2 * -math.expm1(-2 * r2 * s) / (2 * r2)
                  + 2 * b1 * b2 * -math.expm1(-(r1 + r2) * s) / (r1 + r2))
        first = c * s + 0.5 * alpha * s * s + mean
        second = (c * c * s + c * alpha * s * s + alpha * alpha * s ** 3 / 3
                  + 2 * c * mean + 2 * alpha * ramp + square)
        return self.a0 * s + self.a1 * first + self.a2 * second + self._pushed_phase(s)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class FracCycle(Cycle):
    """Cycle with what the fractional divider and the narrow settings add."""

    loaded:     list        # ratio loaded at each fb edge, for the division it starts
    divisions:  list        # index of the division that ends at each fb edge
    node:       float       # V, filter node at the end of the cycle (vctrl when not narrow)
    narrow:     bool


class FracLoop(EventLoop):
    """EventLoop with the fractional divider, the pump offset and the narrow settings.

    With frac_en low every cycle is the integer loop's, edge for edge. With it high
    the divider takes each division's length from source at its fb edge, the pump
    sinks the offset current for offset_time after each clk_ref edge, and the slip
    threshold is the settings' own. A change of narrow takes effect narrow_at (s)
    after the cycle's clk_ref edge, at its start by default. vctrl is the varactor
    node, behind R3 in the narrow settings, and node the filter node.
    """

    def __init__(self, params, settings=None, source=None, fb_phase=0.0, vctrl=None, *,
                 c1=None, running=False, band=None, amplitude=0.0, frac_en=False,
                 narrow=False):
        self.settings = FracSettings.plan(params) if settings is None else settings
        if not isinstance(self.settings, FracSettings):
            raise FracError("settings must be FracSettings")
        self.source = WordSource(0, params.n_div) if source is None else source
        if not callable(getattr(self.source, "next_ratio", None)):
            raise FracError("a ratio source needs a next_ratio(time) method")
        self.frac_en = bool(frac_en)
        self.narrow = bool(narrow)
        self.offset_end = None
        self.switch_at = None
        self._switch_to = self.narrow
        self.history = [math.nan]
        self.labels = []
        self._marks = {}
        self._loaded, self._divisions = [], []
        super().__init__(params, fb_phase, vctrl, c1=c1, running=running, band=band,
                         amplitude=amplitude)
        self.node = self.vctrl

    # --------------------------------------------------------------------------
    # One reference cycle
    # --------------------------------------------------------------------------

    def cycle(self, enable=1, band=8, hold=1, pump_en=0, div_rst=0, amp_fast=0, frac_en=0,
              narrow=0, narrow_at=0.0):
        for name, value in (("frac_en", frac_en), ("narrow", narrow)):
            if value not in (0, 1):
                raise FracError(f"{name} must be 0 or 1, not {value!r}")
        if not 0 <= narrow_at < self.params.period:
            raise FracError(f"narrow_at {narrow_at!r} lies outside the cycle")
        start = self.time
        self.frac_en = bool(frac_en)
        self.offset_end = start + self.settings.offset_time if self.frac_en else None
        self.switch_at = None
        if bool(narrow) != self.narrow:
            if narrow_at == 0:
                self._switch(bool(narrow))
            else:
                self.switch_at, self._switch_to = start + narrow_at, bool(narrow)
        if not enable:
            self._marks = {}
        self._loaded, self._divisions = [], []
        out = super().cycle(enable=enable, band=band, hold=hold, pump_en=pump_en,
                            div_rst=div_rst, amp_fast=amp_fast)
        return FracCycle(**vars(out), loaded=self._loaded, divisions=self._divisions,
                         node=self.node, narrow=self.narrow)

    def _switch(self, narrow):
        params, settings = self.params, self.settings
        if narrow:
            share = settings.c1x / (params.c1 + settings.c1x)
            self.c1 += settings.precharge_error * share
        else:
            # C3 leaves with its own charge as R3 is shorted again
            cvar = params.cvar(self.band, self.vctrl)
            self.vctrl = (params.c2 * self.node + cvar * self.vctrl) / (params.c2 + cvar)
            self.node = self.vctrl
        self.narrow = narrow

    def _slip_threshold(self):
        return self.settings.slip_threshold if self.frac_en else self.params.slip_threshold

    def _update_switches(self):
        super()._update_switches()
        if self.hold:
            self.node = self.vctrl

    def _next_event(self, stop):
        when, event = super()._next_event(stop)
        if self.offset_end is not None and self.offset_end < when:
            when, event = self.offset_end, self._offset_done
        if self.switch_at is not None and self.switch_at < when:
            when, event = self.switch_at, self._switch_event
        return when, event

    # --------------------------------------------------------------------------
    # Events
    # --------------------------------------------------------------------------

    def _offset_done(self, when):
        self.offset_end = None

    def _switch_event(self, when):
        self.switch_at = None
        self._switch(self._switch_to)

    def _release(self, when):
        super()._release(when)
        self.history.append(self.remaining)

    def _division(self, edge):
        self._marks[edge] = len(self.history) - 1
        if not self.frac_en:
            length = float(self.params.n_div)
        else:
            ratio = self.source.next_ratio(edge)
            if isinstance(ratio, bool) or not isinstance(ratio, (int, np.integer)) \
                    or not dsm.RATIO_RANGE[0] <= ratio <= dsm.RATIO_RANGE[1]:
                raise FracError(f"ratio {ratio!r} lies outside {dsm.RATIO_RANGE}")
            length = float(ratio)
        self.history.append(length)
        return length

    def _fb_edge(self, when):
        super()._fb_edge(when)
        label = self._marks.pop(when, None)
        self._divisions.append(label)
        self.labels.append(label)
        self._loaded.append(None if label is None else self.history[label + 1])

    # --------------------------------------------------------------------------
    # Filter and oscillator between events
    # --------------------------------------------------------------------------

    def _stretch(self):
        if not (self.frac_en or self.narrow):
            return super()._stretch()
        params, settings = self.params, self.settings
        node = self.node
        current = 0.0
        if self.pump_on:
            if self.up_since is not None:
                current += params.icp_up(node)
            if self.dn_since is not None:
                current -= params.icp_dn(node)
            if self.offset_end is not None:
                current -= params.icp_dn(node)
            if self.narrow:
                current *= settings.icp_scale
        common = (params.tuning(self.band), self.ratio, self.amplitude, self.amp_tau,
                  self._pushing(), self.amp_target)
        cvar = params.cvar(self.band, self.vctrl)
        if not self.narrow:
            return _Stretch(self.vctrl, self.c1, current, params.c2 + cvar, params.r1,
                            params.c1, *common)
        return _NarrowStretch(node, self.c1, self.vctrl, current, params.c2,
                              params.r1 + settings.r1x, params.c1 + settings.c1x, settings.r3,
                              settings.c3 + cvar, *common)

    def _move(self, stretch, span, end):
        if not self.hold:
            if self.narrow:
                self.node, self.c1, self.vctrl = stretch.voltages(span)
            else:
                self.vctrl, self.c1 = stretch.voltages(span)
                self.node = self.vctrl
        self.amplitude = stretch.amplitude_at(span)
        self.now = end


# ------------------------------------------------------------------------------
# Lock point and rest phase
# ------------------------------------------------------------------------------

def lock_voltage(params, band, frequency):
    """vctrl in 0.2 to 1.0 V at which the band runs at frequency, nearest 0.6 V, or None."""
    return params.lock_voltage(band, frequency)


def rest_phase(params, settings, vctrl):
    """fb lag (s) at which UP carries exactly the reset pulse's DN charge and the offset's."""
    up, down = params.icp_up(vctrl), params.icp_dn(vctrl)
    reset = params.reset_pulse
    return down * (reset + settings.offset_time) / up - reset


# ------------------------------------------------------------------------------
# Settling against a locked run
# ------------------------------------------------------------------------------

class _FracRun(_Run):
    """A run of the fractional loop from its first cycle on."""

    def close(self, band, cycles, narrow_cycles, switch=None):
        """cycles closed-loop cycles, narrow from narrow_cycles on; switch = (cycle,
        delay) moves the switch to delay (s) into that cycle instead."""
        if switch is None:
            switch = (narrow_cycles, SWITCH_AT * self.loop.params.period)
        switch_cycle, delay = switch
        for index in range(cycles):
            self.step(band, hold=0, pump_en=1, frac_en=1, narrow=int(index >= switch_cycle),
                      narrow_at=delay if index == switch_cycle else 0.0)


def _paired(refs, fbs, labels, period):
    """Division index of the fb edge within half a period of each ref edge (NaN if none)."""
    fbs = np.asarray(fbs, dtype=float)
    marks = np.array([math.nan if label is None else label for label in labels], dtype=float)
    paired = np.full(len(refs), math.nan)
    if len(fbs) == 0:
        return paired
    index = np.clip(np.searchsorted(fbs, refs), 1, len(fbs) - 1)
    for shift in (-1, 0):
        candidate = index + shift
        near = np.abs(fbs[candidate] - refs) < 0.5 * period
        paired = np.where(near & np.isnan(paired), marks[candidate], paired)
    return paired


@dataclasses.dataclass(frozen=True)
class Settled:
    time:        float      # s from start to lock (inf if the difference never holds)
    closure:     float      # s, first closed-loop clk_ref edge
    switch:      float      # s, clk_ref edge from which the narrow settings apply
    step:        float      # s, largest move of the difference after the switch
    difference:  np.ndarray # s, cold less locked fb offset at each clk_ref edge from closure
    jitter_rms:  float      # ppm, locked run's tank period error once narrow
    jitter_peak: float      # ppm


def settle_by_difference(run, band, settings, frequency, start=0.0, cycles=FRAC_SETTLE_CYCLES,
                         switch=None):
    """Close the loop of run in band and judge its settling against a locked run.

    The locked run starts at the closure edge at the lock voltage of frequency, with C1
    there too and fb at the offset's rest phase less the mean of the modulator's
    accumulated phase ahead. It divides by exactly the ratios that the cold run divides
    by in the same reference cycles once that has locked, and it gets the same inputs
    cycle by cycle, with an ideal switch (no precharge error, at the cycle's start), while
    the cold run switches at the falling clk_ref edge as the controller does.
    Lock is the first clk_ref edge from which the two fb offsets differ by no more than
    20 ps from their final difference, and the periods by no more than 100 ppm, to the
    end. The step is the largest move of that difference within STEP_CYCLES after the
    switch against its mean over the 16 cycles before.
    """
    loop, params = run.loop, run.loop.params
    period = params.period
    if len(loop.labels) != len(run.fbs):
        raise ModelError("the run must hold every fb edge of its loop")
    if cycles < settings.narrow_cycles + JITTER_SKIP + HOLD_SAMPLES:
        raise ModelError(f"{cycles} cycles leave no hold window after the switch")
    first, closure = len(run.refs), loop.time
    run.close(band, cycles + 1, settings.narrow_cycles, switch)
    refs = np.array(run.refs[first:])
    switch_time = refs[settings.narrow_cycles]

    # divisions the locked run must take, from the cold run's pairing at the end
    paired = _paired(refs, run.fbs, loop.labels, period)
    tail = paired[-HOLD_SAMPLES - 1:-1] - np.arange(len(refs) - HOLD_SAMPLES - 1, len(refs) - 1)
    vlock = lock_voltage(params, band, frequency)
    if vlock is None or not np.all(np.isfinite(tail)) or np.ptp(tail) != 0:
        return Settled(time=math.inf, closure=closure, switch=switch_time, step=math.nan,
                       difference=np.full(len(refs) - 1, math.nan), jitter_rms=math.nan,
                       jitter_peak=math.nan)
    ratios = loop.history[int(tail[0]) + 1:]

    # locked run
    tank_period = period * params.f_ref / frequency
    ahead = np.cumsum(np.asarray(ratios[:HOLD_SAMPLES]) * tank_period - period)
    phase = rest_phase(params, settings, vlock) - float(np.mean(np.append(0.0, ahead)))
    ideal = dataclasses.replace(settings, precharge_error=0.0)
    locked = _FracRun(FracLoop(params, ideal, _Replay(ratios, copy.deepcopy(loop.source)),
                               fb_phase=phase, vctrl=vlock, running=True, band=band,
                               frac_en=True))
    locked.close(band, cycles + 1, settings.narrow_cycles, (settings.narrow_cycles, 0.0))
    fbs = np.array(([phase] if phase < 0 else []) + locked.fbs) + closure

    # difference of the two
    times, cold, cold_periods = edge_errors(refs, run.fbs, period)
    _, steady, steady_periods = edge_errors(refs, fbs, period)
    difference = cold - steady
    result = settling(times, difference, cold_periods - steady_periods, start=start)
    at = settings.narrow_cycles
    step = float(np.max(np.abs(difference[at:at + STEP_CYCLES]
                               - np.mean(difference[max(at - 16, 0):at]))))

    # locked run's own period error once narrow, fb less the modulator's accumulated phase
    after = np.array(locked.fbs) + closure
    keep = after >= switch_time + JITTER_SKIP * period
    lengths = np.array([locked.loop.history[label]
                        for label in np.array(locked.loop.labels)[keep]])
    errors = (np.diff(after[keep]) - lengths[1:] * tank_period) / period * 1e6
    if isinstance(loop.source, SpreadSource):
        errors = np.full(1, math.nan)
    return Settled(time=math.inf if result.time is None else result.time, closure=closure,
                   switch=switch_time, step=step, difference=difference,
                   jitter_rms=float(np.sqrt(np.mean(errors ** 2))),
                   jitter_peak=float(np.max(np.abs(errors))))


# ------------------------------------------------------------------------------
# Cold start, relock and the spread sweep
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class FracLockTime:
    time:         float     # s, worst over the fb phases (inf if one never settles)
    band:         int       # band the loop closed on at the worst phase
    fb_phase:     float     # s, fb_phase that gave the worst
    times:        tuple     # s, one for each fb phase
    step:         float     # s, largest phase step at the switch over the fb phases
    steps:        tuple     # s, one for each fb phase
    jitter_rms:   float     # ppm, highest over the fb phases (NaN under the spread)
    jitter_peak:  float     # ppm


def make_source(params, fraction, ni, spread=None, seed=dsm.SEED, dither=True):
    """A fixed word, or the down-spread profile of 0.0025 or 0.005 around it."""
    if spread not in SPREADS:
        raise FracError(f"spread {spread!r} is none of {sorted(SPREADS, key=str)}")
    if spread is None:
        return WordSource(fraction, ni, seed, dither)
    return SpreadSource(fraction, ni, SPREADS[spread], params.f_ref, seed=seed, dither=dither)


def _highest(values):
    """Largest of the values that are numbers; NaN when none is."""
    known = [value for value in values if not math.isnan(value)]
    return max(known) if known else math.nan


def _collect(results, bands, phases):
    times = [result.time for result in results]
    worst = int(np.argmax(times))
    steps = tuple(result.step for result in results)
    return FracLockTime(time=times[worst], band=bands[worst], fb_phase=phases[worst],
                        times=tuple(times), step=_highest(steps), steps=steps,
                        jitter_rms=_highest([result.jitter_rms for result in results]),
                        jitter_peak=_highest([result.jitter_peak for result in results]))


def frac_lock_time(params, fraction, ni, spread=None, fb_phases=None, settings=None,
                   cycles=FRAC_SETTLE_CYCLES):
    """Cold-start lock time from enable in fractional mode: bias and amplitude start,
    the search at the sweep's centre, closure with the integer settings, the switch
    to the narrow settings and the settling against a locked run, worst over fb_phases."""
    settings = FracSettings.plan(params) if settings is None else settings
    phases = default_phases(params) if fb_phases is None else list(fb_phases)
    results, bands = [], []
    for phase in phases:
        source = make_source(params, fraction, ni, spread)
        loop = FracLoop(params, settings, source, fb_phase=phase)
        found = search(params, loop=loop, frac_en=1)
        if isinstance(source, SpreadSource):
            source.start = loop.time
        run = _FracRun(loop)
        run.refs, run.fbs = found.run.refs, found.run.fbs
        results.append(settle_by_difference(run, found.code, settings,
                                            source.mean * params.f_ref, cycles=cycles))
        bands.append(found.code)
    return _collect(results, bands, phases)


def frac_relock_time(params, band, fraction, ni, spread=None, fb_phases=None, settings=None,
                     cycles=FRAC_SETTLE_CYCLES):
    """Relock time from the stored band: 0.1 us of hold from a running loop, closure with
    the integer settings, the switch and the settling, worst over fb_phases."""
    if not 0 <= band < BAND_COUNT:
        raise FracError(f"band code {band!r} is out of range")
    settings = FracSettings.plan(params) if settings is None else settings
    phases = default_phases(params) if fb_phases is None else list(fb_phases)
    hold = math.ceil(RELOCK_HOLD * params.f_ref - 1e-9)
    results = []
    for phase in phases:
        source = make_source(params, fraction, ni, spread)
        run = _FracRun(FracLoop(params, settings, source, fb_phase=phase, running=True,
                                band=band, frac_en=True))
        for _ in range(hold):
            run.step(band, frac_en=1)
        if isinstance(source, SpreadSource):
            source.start = run.loop.time
        results.append(settle_by_difference(run, band, settings, source.mean * params.f_ref,
                                            cycles=cycles))
    return _collect(results, [band] * len(phases), phases)


@dataclasses.dataclass(frozen=True)
class SpreadSweep:
    lowest:   float     # V, lowest vctrl at a clk_ref edge
    highest:  float     # V
    vlock:    float     # V, lock voltage at the sweep's centre
    slips:    int       # cycles with the slip flag


def spread_sweep(params, band, fraction, ni, spread, settings=None,
                 cycles=dsm.SSC_PERIOD + 2 * HOLD_SAMPLES):
    """vctrl over a locked run in the narrow settings with the profile stepping from
    its centre, at least one full period of it."""
    if spread is None:
        raise FracError("the spread sweep needs a spread setting")
    settings = FracSettings.plan(params) if settings is None else settings
    source = make_source(params, fraction, ni, spread)
    source.start = 0.0
    frequency = source.mean * params.f_ref
    vlock = lock_voltage(params, band, frequency)
    if vlock is None:
        raise ModelError(f"band {band} cannot reach {frequency / 1e9:.6f} GHz")
    loop = FracLoop(params, settings, source, fb_phase=rest_phase(params, settings, vlock),
                    vctrl=vlock, running=True, band=band, frac_en=True, narrow=True)
    values, slips = [], 0
    for _ in range(max(cycles, dsm.SSC_PERIOD)):
        out = loop.cycle(band=band, hold=0, pump_en=1, frac_en=1, narrow=1)
        values.append(out.vctrl)
        slips += out.slip
    return SpreadSweep(lowest=min(values), highest=max(values), vlock=vlock, slips=slips)
