# ==============================================================================
# sequence.py            band search, cold start and relock
# ==============================================================================
"""The controller's start-up, band search and relock, run on the event loop."""

import copy
import dataclasses
import math

import numpy as np

from model.event import EventLoop
from model.loop import ModelError, edge_errors, settling
from model.params import BAND_COUNT

# ------------------------------------------------------------------------------
# Sequence timing, in reference cycles unless stated
# ------------------------------------------------------------------------------
START_COUNTS    = 8         # fb edges in as many cycles before the search
START_LIMIT     = 1000      # cycles allowed for bias and fb to come up
FIRST_TRIAL     = 8         # code of the first trial, MSB set
WAIT_CYCLES     = 4         # after each divider restart
COUNT_CYCLES    = 128       # count window of each trial
SYNC_CYCLES     = 2         # the controller sees the sampled count this much later
THRESHOLD       = 128       # fb count at or above which a trial band is fast
RELOCK_HOLD     = 0.1e-6    # s of hold before a relock closes the loop
SETTLE_CYCLES   = 625       # cycles run after loop closure, 5 us
FB_PHASES       = 16        # default sweep of the fb phase over one period


def default_phases(params, count=FB_PHASES):
    return [index * params.period / count for index in range(count)]


class _Run:
    """An event loop with the edges it has produced, for the sequences below."""

    def __init__(self, loop):
        self.loop = loop
        self.refs = []
        self.fbs = []

    def step(self, band, enable=1, hold=1, pump_en=0, div_rst=0, amp_fast=0, **inputs):
        start = self.loop.time
        out = self.loop.cycle(enable=enable, band=band, hold=hold, pump_en=pump_en,
                              div_rst=div_rst, amp_fast=amp_fast, **inputs)
        self.refs.append(start)
        self.fbs.extend(start + edge for edge in out.fb_edges)
        return out

    def settle(self, band, cycles=SETTLE_CYCLES):
        """Close the loop in band and return the settling time from t = 0 (inf if none)."""
        for _ in range(cycles + 1):
            self.step(band, hold=0, pump_en=1)
        first = len(self.refs) - cycles - 1
        times, offsets, period_errors = edge_errors(self.refs[first:], self.fbs,
                                                    self.loop.params.period)
        result = settling(times, offsets, period_errors, start=0.0)
        return math.inf if result.time is None else result.time


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Search:
    code:       int
    trials:     list        # (trial code, fb count) in order
    run:        _Run        # the loop, left in hold at the end of the last window


def _count(cycles, period):
    """fb edges from the falling clk_ref edge of the first cycle to that of the last."""
    half = 0.5 * period
    first, *middle, last = cycles
    return (sum(edge >= half for edge in first.fb_edges)
            + sum(len(cycle.fb_edges) for cycle in middle)
            + sum(edge < half for edge in last.fb_edges))


def search(params, fb_phase=0.0, threshold=THRESHOLD, loop=None, **inputs):
    """Bias start, fb running check and the four trials on the event loop, with
    amp_fast high from the rise of enable, as the controller drives it. A loop
    given here (fresh, not yet enabled) replaces the default one, and further
    inputs are held on it through every cycle."""
    run = _Run(EventLoop(params, fb_phase=fb_phase) if loop is None else loop)

    # bias start and fb running
    recent = []
    while sum(recent[-START_COUNTS:]) < START_COUNTS or len(recent) < START_COUNTS:
        if len(recent) >= START_LIMIT:
            raise ModelError(f"fb did not run {START_COUNTS} counts within {START_LIMIT} cycles")
        recent.append(len(run.step(FIRST_TRIAL, amp_fast=1, **inputs).fb_edges))

    # trials from the MSB down
    code, trials = 0, []
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        run.step(trial, div_rst=1, amp_fast=1, **inputs)

        # window from the falling clk_ref edge of the last wait cycle
        window = [run.step(trial, amp_fast=1, **inputs) for _ in range(WAIT_CYCLES)][-1:]
        window += [run.step(trial, amp_fast=1, **inputs) for _ in range(COUNT_CYCLES)]
        count = _count(window, params.period)
        for _ in range(SYNC_CYCLES):
            run.step(trial, amp_fast=1, **inputs)
        trials.append((trial, count))
        if count >= threshold:
            code = trial
    return Search(code=code, trials=trials, run=run)


@dataclasses.dataclass(frozen=True)
class SearchBand:
    band:       int
    vlock:      float       # V, None when 4.0 GHz is out of the band's reach
    measured:   bool        # all three tuning points of the band were simulated


def _walk(params, threshold, margin):
    """Codes the search can end on and the trial codes it can visit on the way there,
    whatever the count quantisation and the restart phase make of a trial band within
    one count of the threshold, or within margin (Hz) of either end of that count."""
    sure = params.f_target * threshold / COUNT_CYCLES + margin
    never = params.f_target * (threshold - 1) / COUNT_CYCLES - margin
    outcomes = []
    for code in range(BAND_COUNT):
        f_hold = params.frequency(code, params.vhold)
        outcomes.append({True} if f_hold >= sure else {False} if f_hold < never
                        else {True, False})

    found, trials = set(), set()

    def walk(code, bit):
        if bit < 0:
            found.add(code)
            return
        trial = code | (1 << bit)
        trials.add(trial)
        for fast in outcomes[trial]:
            walk(trial if fast else code, bit - 1)

    walk(0, 3)
    return found, trials


def search_bands(params, threshold=THRESHOLD, margin=0.0):
    """Every band the search can end on."""
    found, _ = _walk(params, threshold, margin)
    return [SearchBand(band=code, vlock=params.lock_voltage(code), measured=params.measured(code))
            for code in sorted(found)]


def search_trials(params, threshold=THRESHOLD, margin=0.0):
    """Every trial code the search can count on, in order; the search's outcome rests on
    the frequencies of these bands alone."""
    _, trials = _walk(params, threshold, margin)
    return sorted(trials)


# ------------------------------------------------------------------------------
# Cold start and relock
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class LockTime:
    time:       float       # s, worst over the fb phases (inf if one never settles)
    band:       int         # band the loop closed on at the worst phase
    fb_phase:   float       # s, fb_phase that gave the worst
    times:      tuple       # s, one for each fb phase (and band, when given)


def _worst(times, bands, phases):
    index = int(np.argmax(times))
    return LockTime(time=times[index], band=bands[index], fb_phase=phases[index],
                    times=tuple(times))


def cold_start(params, fb_phases=None, bands=None):
    """Lock time from enable, band search included, to 100 ppm and 20 ps held.

    Without bands the loop closes on the band its own search finds. With a
    list of bands the same search runs, but the loop closes on each band of
    the list in turn, as a trial count on the other side of the threshold
    would have made it; the result is then the worst over bands and phases.
    amp_fast falls with hold as the loop closes.
    """
    fb_phases = default_phases(params) if fb_phases is None else list(fb_phases)
    times, closed, phases = [], [], []
    for phase in fb_phases:
        found = search(params, fb_phase=phase)
        for band in [found.code] if bands is None else bands:
            run = found.run if bands is None else copy.deepcopy(found.run, {id(params): params})
            times.append(run.settle(band))
            closed.append(band)
            phases.append(phase)
    return _worst(times, closed, phases)


def relock(params, band, fb_phases=None):
    """Relock time from the stored band: hold, then settling, from the relock request.
    The amplitude has settled and amp_fast stays low, as in the controller."""
    fb_phases = default_phases(params) if fb_phases is None else list(fb_phases)
    hold = math.ceil(RELOCK_HOLD * params.f_ref - 1e-9)
    times = []
    for phase in fb_phases:
        run = _Run(EventLoop(params, fb_phase=phase, running=True, band=band))
        for _ in range(hold):
            run.step(band)
        times.append(run.settle(band))
    return _worst(times, [band] * len(times), fb_phases)
