# ==============================================================================
# loop.py                sampled loop gain, step response and spur
# ==============================================================================
"""The linear loop at a lock point, and the measures of a phase step."""

import dataclasses
import math

import control
import numpy as np
from scipy import linalg, optimize

from model.event import EventLoop

# ------------------------------------------------------------------------------
# Lock criteria
# ------------------------------------------------------------------------------
PHASE_BAND     = 20e-12     # s, fb edge within this of its final offset
PERIOD_BAND    = 100e-6     # relative fb period error
HOLD_SAMPLES   = 125        # reference cycles the bands must hold, 1 us
STEP_CYCLES    = 750        # length of a step response run, 6 us


class ModelError(RuntimeError):
    """The model cannot give a figure from these parameters."""


# ------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------
CROSSOVER_LOW  = 1e3        # Hz, low end of the unity-gain search


@dataclasses.dataclass(frozen=True)
class LockPoint:
    """Small-signal values of the loop in one band at one control voltage."""

    icp:    float       # A, pump gain: charge per second of phase error
    kv:     float       # Hz/V
    r1:     float
    c1:     float
    c2:     float       # F, filter C2 plus the varactor at vctrl
    n_div:  int
    period: float       # s, reference period
    delay:  float       # s, divider delay


def lock_point(params, band, vlock):
    # With up and down currents unequal, the loop settles where the weaker
    # side's pulse is the longer one, so only that side's width moves. The
    # pump's measured gain near lock scales that current.
    if params.gain_ratio is None:
        raise ModelError("the parameters hold no measured pump gain, so the loop has no gain")
    icp = params.gain_ratio * min(params.icp_up(vlock), params.icp_dn(vlock))
    kv = params.kv(band, vlock)
    if icp <= 0 or kv <= 0:
        raise ModelError(f"band {band} at {vlock:.3f} V has no loop gain "
                         f"(Icp {icp:.3g} A, Kv {kv:.3g} Hz/V)")
    return LockPoint(icp=icp, kv=kv, r1=params.r1, c1=params.c1,
                     c2=params.c2 + params.cvar(band, vlock), n_div=params.n_div,
                     period=params.period, delay=params.divider_delay)


def filter_impedance(point):
    """Z(s) of R1 series C1 with C2 shunt (Valenta, Baudoin and Villegas, Eq. 3)."""
    r1, c1, c2 = point.r1, point.c1, point.c2
    s = control.TransferFunction.s
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def continuous_open_loop(point):
    """Kd Ko F(s) / (N s) with Kd = Icp / 2 pi and Ko = 2 pi Kv, in fb time error."""
    s = control.TransferFunction.s
    return point.icp * point.kv * filter_impedance(point) / (point.n_div * s)


def open_loop(point, frequency):
    """Continuous open-loop gain at frequency (Hz), with the pfd's sampling taken
    as a half-period delay and the divider delay. The noise transfers use it;
    the loop figures come from L(z)."""
    frequency = np.asarray(frequency, dtype=float)
    gain = continuous_open_loop(point)(2j * np.pi * frequency)
    return gain * np.exp(-2j * np.pi * frequency * (0.5 * point.period + point.delay))


def sampled_open_loop(point):
    """L(z) of the charge-pump loop, exact for charge impulses at the clk_ref edges.

    States are vctrl, v(c1) and the fb time error; the charge Icp e lands on
    vctrl at each edge, and the pfd sees the error one divider delay late.
    """
    r1, c1, c2, period = point.r1, point.c1, point.c2, point.period
    gain = point.kv * period / point.n_div
    a = np.array([[-1 / (r1 * c2), 1 / (r1 * c2), 0],
                  [1 / (r1 * c1), -1 / (r1 * c1), 0],
                  [-gain, 0, 0]])
    b = np.array([[1 / c2], [0], [0]])
    c = np.array([[0, 0, 1]])
    step = linalg.expm(a * period)
    seen = c @ linalg.expm(a * (period - point.delay))
    error = control.ss(step, b, seen, 0, period)
    return -point.icp * control.ss2tf(error)


def crossover(point):
    """Bandwidth (Hz), the unity-gain frequency of L(z) below f_ref / 2, and the
    phase margin (degrees) there. A lag past -180 degrees gives a negative margin."""
    loop = sampled_open_loop(point)
    nyquist = 0.5 / point.period

    def response(frequencies):
        return np.ravel(loop(np.exp(2j * np.pi * frequencies * point.period)))

    def log_gain(log_frequency):
        return math.log(abs(response(np.array([math.exp(log_frequency)]))[0]))

    low, high = math.log(CROSSOVER_LOW), math.log(nyquist)
    if log_gain(low) < 0 or log_gain(high) > 0:
        raise ModelError("L(z) does not cross unity between "
                         f"{CROSSOVER_LOW:g} and {nyquist:.4g} Hz")
    bandwidth = math.exp(optimize.brentq(log_gain, low, high, xtol=1e-12))

    # Two integrators put the phase at -180 degrees at the low end, which
    # angle() may give as +180, so the unwrapped sweep is anchored there.
    sweep = np.geomspace(CROSSOVER_LOW, bandwidth, 2000)
    phase = np.unwrap(np.angle(response(sweep)))
    phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    return bandwidth, 180 + math.degrees(phase[-1])


def linear_step(point, phase_step, cycles):
    """fb time error at each clk_ref edge after a phase step, from L(z)."""
    loop = sampled_open_loop(point)
    error = control.feedback(1, loop)
    _, values = control.step_response(error, T=np.arange(cycles) * point.period)
    return phase_step * np.asarray(values).ravel()


# ------------------------------------------------------------------------------
# Settling and overshoot of an edge list
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Settling:
    time:   float       # s from start to the first sample of the held stretch, or None
    final:  float       # s, fb offset the loop settles to (mean of the last samples)
    index:  int         # sample where the held stretch begins, or None


def settling(times, offsets, period_errors, start=None, phase_band=PHASE_BAND,
             period_band=PERIOD_BAND, hold=HOLD_SAMPLES):
    """Settling of a loop from its edge list, one sample a clk_ref edge.

    offsets are fb - ref edge offsets (s, positive when fb lags) and
    period_errors the relative fb period errors; a NaN counts as outside.
    The final offset is the mean over the last hold samples. The loop has
    settled at the first sample from which every sample to the end lies
    within phase_band of that final offset and within period_band, provided
    at least hold samples follow. time is counted from start (default: the
    first sample) and is None when the loop has not settled and held.
    """
    times = np.asarray(times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    period_errors = np.asarray(period_errors, dtype=float)
    if not len(times) == len(offsets) == len(period_errors):
        raise ModelError("settling inputs differ in length")
    if hold < 1 or len(times) < hold:
        raise ModelError(f"{len(times)} samples cannot hold {hold}")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ModelError("sample times must be finite and rising")
    tail = offsets[-hold:]
    final = float(np.mean(tail)) if np.all(np.isfinite(tail)) else math.nan
    with np.errstate(invalid="ignore"):
        inside = (np.abs(offsets - final) <= phase_band) & (np.abs(period_errors) <= period_band)
    outside = np.nonzero(~inside)[0]
    first = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if len(times) - first < hold:
        return Settling(time=None, final=final, index=None)
    origin = times[0] if start is None else start
    return Settling(time=float(times[first] - origin), final=final, index=first)


def overshoot(offsets, final):
    """Largest excursion past final on the far side from the first offset, as a
    fraction of the first offset's distance from final (0 when there is none)."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < 2 or not np.all(np.isfinite(offsets)) or not math.isfinite(final):
        raise ModelError("overshoot needs at least two finite offsets and a final value")
    step = offsets[0] - final
    if step == 0:
        raise ModelError("the first offset equals the final one, so there is no step")
    return max(0.0, float(np.max(-(offsets - final) / step)))


def edge_errors(ref_edges, fb_edges, period):
    """fb - ref offset at each ref edge (nearest fb edge within half a period,
    NaN where there is none) and the relative period error from each offset
    to the next; the last ref edge is dropped, since it has no next."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.sort(np.asarray(fb_edges, dtype=float))
    offsets = np.full(len(ref_edges), math.nan)
    if len(fb_edges):
        index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges)) - 1
        for shift in (0, 1):
            candidate = fb_edges[np.clip(index + shift, 0, len(fb_edges) - 1)] - ref_edges
            better = np.isnan(offsets) | (np.abs(candidate) < np.abs(offsets))
            offsets = np.where(better, candidate, offsets)
        offsets[np.abs(offsets) > 0.5 * period] = math.nan
    return ref_edges[:-1], offsets[:-1], np.diff(offsets) / period


# ------------------------------------------------------------------------------
# Step response from the event-driven loop
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class StepResponse:
    times:          np.ndarray      # s, clk_ref edges
    offsets:        np.ndarray      # s, fb - ref
    period_errors:  np.ndarray
    vctrl:          np.ndarray      # V, at the end of each cycle
    settling:       Settling
    overshoot:      float           # fraction of the first offset


def run_edges(loop, cycles, **inputs):
    """Run loop for cycles with fixed inputs; returns ref edges, fb edges and vctrl."""
    refs, fbs, vctrl = [], [], []
    for _ in range(cycles):
        start = loop.time
        out = loop.cycle(**inputs)
        refs.append(start)
        fbs.extend(start + edge for edge in out.fb_edges)
        vctrl.append(out.vctrl)
    return refs, fbs, vctrl


def step_response(params, band, vlock, phase_step, c1=None, cycles=STEP_CYCLES):
    """The closed loop from vctrl = vlock (and C1 = c1, default vlock) with its
    first fb edge phase_step after the first clk_ref edge (s, positive: fb lags)."""
    loop = EventLoop(params, fb_phase=phase_step, vctrl=vlock, c1=c1, running=True, band=band)
    refs, fbs, vctrl = run_edges(loop, cycles + 1, enable=1, band=band, hold=0, pump_en=1)
    if phase_step < 0:
        fbs.insert(0, phase_step)
    times, offsets, period_errors = edge_errors(refs, fbs, params.period)
    result = settling(times, offsets, period_errors)
    first = offsets[0] if math.isfinite(offsets[0]) else phase_step
    finite = np.where(np.isfinite(offsets), offsets, first)
    return StepResponse(times=times, offsets=offsets, period_errors=period_errors,
                        vctrl=np.asarray(vctrl[:-1]), settling=result,
                        overshoot=overshoot(finite, result.final))


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def ripple_amplitude(params):
    """Amplitude (V) of the f_ref component of the vctrl ripple in params.ripple."""
    ripple = params.ripple
    if ripple is None:
        raise ModelError("no vctrl ripple in the parameters, so no reference spur")
    if "amplitude" in ripple:
        return float(ripple["amplitude"])
    time = np.asarray(ripple["time"], dtype=float)
    vctrl = np.asarray(ripple["vctrl"], dtype=float)
    periods = math.floor((time[-1] - time[0]) * params.f_ref + 1e-9)
    if periods < 1:
        raise ModelError("the ripple waveform is shorter than one reference period")
    begin = time[-1] - periods * params.period
    grid = np.linspace(begin, time[-1], 64 * periods + 1)
    values = np.interp(grid, time, vctrl)
    component = np.trapezoid(values * np.exp(-2j * np.pi * params.f_ref * grid), grid)
    return float(2 * abs(component) / (periods * params.period))


def ref_spur_dbc(params, band, vlock):
    """Reference spur of the 125 MHz ripple A: 20 log10(Kv A / (2 f_ref))."""
    amplitude = ripple_amplitude(params)
    kv = params.kv(band, vlock)
    if amplitude <= 0 or kv <= 0:
        raise ModelError(f"no spur from a ripple of {amplitude:g} V at Kv {kv:g} Hz/V")
    return 20 * math.log10(kv * amplitude / (2 * params.f_ref))
