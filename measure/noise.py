# ==============================================================================
# noise.py               phase noise, ISF and jitter of the loop
# ==============================================================================
"""Phase-noise profiles, closed-loop shaping and integrated jitter."""

import math

import numpy as np

from measure.waveform import MeasurementError, crossings
from model.loop import open_loop

BOLTZMANN = 1.380649e-23


def _positive_finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"{name} must be positive and finite")
    return values


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

def dbc(ssb):
    """10 log10 of an SSB phase-noise density L(f) (rad^2/Hz), in dBc/Hz."""
    return 10 * np.log10(_positive_finite("phase noise", ssb))


def from_dbc(level):
    return 10 ** (np.asarray(level, dtype=float) / 10)


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

# Crystal oscillator assumed by the budget: -130 dBc/Hz at 10 kHz, falling
# 20 dB a decade to a -150 dBc/Hz floor from 100 kHz.
REF_CORNER    = (10e3, -130.0)
REF_FLOOR     = (100e3, -150.0)


def reference_dbc(offsets):
    offsets = _positive_finite("offset", offsets)
    slope = (REF_FLOOR[1] - REF_CORNER[1]) / math.log10(REF_FLOOR[0] / REF_CORNER[0])
    level = REF_CORNER[1] + slope * np.log10(offsets / REF_CORNER[0])
    return np.maximum(level, REF_FLOOR[1])


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

def transfer(point, offsets):
    """Closed-loop transfers at offsets (Hz): N G/(1+G) for the pfd input and
    1/(1+G) for the oscillator, with G the sampled open-loop gain."""
    offsets = _positive_finite("offset", offsets)
    gain = open_loop(point, offsets)
    return point.n_div * gain / (1 + gain), 1 / (1 + gain)


def r1_transimpedance(point, offsets):
    """vctrl per ampere of a noise current across R1, with the pump an open circuit."""
    offsets = _positive_finite("offset", offsets)
    r1, c1, c2 = point.r1, point.c1, point.c2
    series = r1 * c1 * c2 / (c1 + c2)
    return r1 * c1 / ((c1 + c2) * (1 + 2j * np.pi * offsets * series))


def r1_ssb(point, offsets, kelvin):
    """L(f) of R1's thermal noise at the output, through Kv and the high-pass."""
    offsets = _positive_finite("offset", offsets)
    current = 4 * BOLTZMANN * kelvin / point.r1
    vctrl = current * np.abs(r1_transimpedance(point, offsets)) ** 2
    _, high = transfer(point, offsets)
    return 0.5 * vctrl * (point.kv / offsets) ** 2 * np.abs(high) ** 2


def pump_ssb(point, offsets, current_psd):
    """L(f) at the output of a pump noise current (A^2/Hz, single-sided)."""
    offsets = _positive_finite("offset", offsets)
    current_psd = np.asarray(current_psd, dtype=float)
    if current_psd.shape != offsets.shape or np.any(~np.isfinite(current_psd)) \
            or np.any(current_psd < 0):
        raise MeasurementError("pump noise must be one finite value an offset")
    low, _ = transfer(point, offsets)
    phase = current_psd / (point.icp / (2 * np.pi)) ** 2
    return 0.5 * phase * np.abs(low) ** 2


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def jitter(offsets, ssb, carrier, low, high):
    """rms jitter (s) of L(f) integrated from low to high, log-log interpolated."""
    offsets = _positive_finite("offset", offsets)
    ssb = _positive_finite("phase noise", ssb)
    if offsets.shape != ssb.shape or np.any(np.diff(offsets) <= 0):
        raise MeasurementError("offsets must rise and match the phase noise")
    if low < offsets[0] * (1 - 1e-9) or high > offsets[-1] * (1 + 1e-9) or not low < high:
        raise MeasurementError(f"{low:g} to {high:g} Hz is outside the profile")
    grid = np.geomspace(low, high, 4000)
    level = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(ssb)))
    variance = 2 * np.trapezoid(level, grid)
    return math.sqrt(variance) / (2 * math.pi * carrier)


# ------------------------------------------------------------------------------
# Impulse sensitivity from charge kicks
# ------------------------------------------------------------------------------

def kick_isf(time, values, kicks, charge, settle=4, span=5, guard=0.0):
    """Phase (rad, from the rising zero crossing) and phase shift per charge
    (rad/C) of each kick in a tank waveform.

    The crossings over span cycles before each kick and after settle cycles
    following it are each fitted by a line, and the shift is the step between
    the two lines at the kick. Rising and falling crossings are fitted apart
    and averaged. Crossings within guard of a kick are left out. A phase
    advance is positive.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if time.shape != values.shape or len(time) < 4 or not np.all(np.isfinite(values)):
        raise MeasurementError("the kick waveform is missing or garbled")
    if len(kicks) < 3 or not np.all(np.isfinite(kicks)) or charge == 0:
        raise MeasurementError("at least three kicks and a charge are needed")
    rises = crossings(time, values, 0.0, "rise")
    falls = crossings(time, values, 0.0, "fall")
    if len(rises) < 4:
        raise MeasurementError("the tank does not oscillate in the kick run")
    period = float(np.median(np.diff(rises)))
    phases, shifts = [], []
    for kick in kicks:
        earlier = rises[rises < kick]
        if len(earlier) == 0:
            raise MeasurementError(f"no rising crossing before the kick at {kick:g} s")
        steps = []
        for edges in (rises, falls):
            before = edges[(edges > kick - (span + 0.5) * period) & (edges < kick - guard)]
            after = edges[(edges > kick + settle * period)
                          & (edges < kick + (settle + span + 0.5) * period)]
            if len(before) < 3 or len(after) < 3:
                raise MeasurementError(f"too few crossings around the kick at {kick:g} s")
            first = before[0]
            fits = [np.polyfit(np.round((side - first) / period), side, 1)
                    for side in (before, after)]
            count = (kick - fits[0][1]) / fits[0][0]
            steps.append((fits[1][1] + fits[1][0] * count) - kick)
        phases.append(2 * math.pi * ((kick - earlier[-1]) / period % 1.0))
        shifts.append(-2 * math.pi * float(np.mean(steps)) / period / charge)
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(shifts)[order]


def periodic(phases, values, grid):
    """values at grid (rad), interpolated around the cycle."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(phases) < 3 or phases.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasurementError("too few or garbled ISF points")
    return np.interp(np.asarray(grid, dtype=float) % (2 * math.pi), phases, values,
                     period=2 * math.pi)


# ------------------------------------------------------------------------------
# Oscillator phase noise
# ------------------------------------------------------------------------------

def cyclostationary_ssb(offsets, isf, white, flicker, count=1):
    """L(f) of a device noise current whose PSD varies over the cycle.

    isf holds h (rad/C) at M phase points spread evenly over the cycle, white
    the white PSD (A^2/Hz) there and flicker the rest of the PSD, M rows by one
    column an offset. White noise enters through the rms of h times its
    noise-modulating function, flicker through its mean (Hajimiri and Lee).
    count adds that many alike and uncorrelated devices.
    """
    offsets = _positive_finite("offset", offsets)
    isf = np.asarray(isf, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if isf.ndim != 1 or white.shape != isf.shape or flicker.shape != (len(isf), len(offsets)):
        raise MeasurementError("ISF, white and flicker noise do not match in shape")
    if np.any(white < 0) or np.any(flicker < 0) or not (
            np.all(np.isfinite(isf)) and np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise MeasurementError("device noise must be finite and not negative")
    rate = np.mean(isf ** 2 * white) + np.mean(isf[:, None] * np.sqrt(flicker), axis=0) ** 2
    return count * 0.5 * rate / (2 * math.pi * offsets) ** 2


def stationary_ssb(offsets, isf, carrier, psd):
    """L(f) of a stationary noise current psd(f) (A^2/Hz), from the harmonics
    of h (at evenly spread phases) at 1 to M/2 times the carrier."""
    offsets = _positive_finite("offset", offsets)
    isf = np.asarray(isf, dtype=float)
    if isf.ndim != 1 or len(isf) < 4 or not np.all(np.isfinite(isf)):
        raise MeasurementError("the ISF must be M finite values")
    coefficients = np.fft.rfft(isf) / len(isf)
    harmonics = np.arange(1, len(coefficients))
    rate = sum(2 * abs(coefficients[n]) ** 2 * psd(n * carrier) for n in harmonics)
    return 0.5 * rate / (2 * math.pi * offsets) ** 2


def coil_psd(resistance, inductance, kelvin):
    """Short-circuit noise current of a series R-L coil (A^2/Hz at f)."""
    return lambda f: 4 * BOLTZMANN * kelvin * resistance / (resistance ** 2
                                                              + (2 * math.pi * f * inductance) ** 2)


# ------------------------------------------------------------------------------
# Amplitude regulation loop
# ------------------------------------------------------------------------------

def regulation_loop(frequency, forward, plant, lag):
    """Loop gain L(f) of the amplitude loop, positive real at DC for negative feedback.

    forward is the amplifier's complex gain from the peak hold to the tail gate,
    plant the peak hold's DC move per volt on the tail gate, and lag the time
    constant of the oscillator and detector between them.
    """
    frequency = _positive_finite("frequency", frequency)
    forward = np.asarray(forward, dtype=complex)
    if forward.shape != frequency.shape or not np.all(np.isfinite(forward)):
        raise MeasurementError("the forward gain must be one finite value a frequency")
    if not (math.isfinite(plant) and math.isfinite(lag)) or plant == 0 or lag < 0:
        raise MeasurementError(f"plant {plant} and lag {lag} are unusable")
    return -forward * plant / (1 + 2j * math.pi * frequency * lag)


def crossover(frequency, loop):
    """Unity-gain frequency (Hz) of a loop gain and its phase margin (degrees)."""
    frequency = _positive_finite("frequency", frequency)
    loop = np.asarray(loop, dtype=complex)
    if loop.shape != frequency.shape or not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise MeasurementError("the loop gain must be one finite value a frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    level = np.log(np.abs(loop))
    below = np.nonzero(level < 0)[0]
    if level[0] <= 0 or len(below) == 0:
        raise MeasurementError("the loop gain does not cross unity inside the sweep")
    index = below[0]
    fraction = level[index - 1] / (level[index - 1] - level[index])
    logs = np.log(frequency[index - 1:index + 1])
    unity = math.exp(logs[0] + fraction * (logs[1] - logs[0]))
    phase = np.unwrap(np.angle(loop))
    # the loop is positive at DC, so the margin is measured from -180 degrees
    at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return unity, 180 + math.degrees(at)


def step_lag(times, values, final):
    """Time at which a first-order step response from zero at t = 0 reaches 1 - 1/e of final."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or len(times) < 2 or not (
            np.all(np.isfinite(times)) and np.all(np.isfinite(values))) or not math.isfinite(final):
        raise MeasurementError("the step response is missing or garbled")
    if final == 0 or np.any(np.diff(times) <= 0):
        raise MeasurementError("the step response has no final value or its times do not rise")
    scaled = values / final - (1 - math.exp(-1))
    above = np.nonzero(scaled >= 0)[0]
    if len(above) == 0:
        raise MeasurementError("the step response never reaches 63 % of its final value")
    index = above[0]
    if index == 0:
        return float(times[0] * (1 - math.exp(-1)) / (scaled[0] + 1 - math.exp(-1)))
    fraction = scaled[index - 1] / (scaled[index - 1] - scaled[index])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))


def pushing_ssb(offsets, pushing, psd):
    """L(f) of a slow noise voltage psd (V^2/Hz at offsets) on a node that moves the
    frequency by pushing (Hz/V)."""
    offsets = _positive_finite("offset", offsets)
    psd = np.asarray(psd, dtype=float)
    if psd.shape != offsets.shape or np.any(~np.isfinite(psd)) or np.any(psd < 0) \
            or not math.isfinite(pushing):
        raise MeasurementError("the noise must be one finite value an offset")
    return 0.5 * pushing ** 2 * psd / offsets ** 2
