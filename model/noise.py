# ==============================================================================
# noise.py               modulator noise, folding and spurs in fractional mode
# ==============================================================================
"""Quantization noise through the narrow loop, the pump's folding, spurs and the jitter
budget of the fractional mode. The loop enters as a model.narrow.NarrowPoint."""

import dataclasses
import functools
import math

import numpy as np
from scipy import optimize, signal

from model import dsm
from model.loop import ModelError, filter_impedance, lock_point, ripple_amplitude

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
LOW_OFFSET       = 10e3         # Hz, jitter and spur band
HIGH_OFFSET      = 62.5e6
SEQUENCE_CYCLES  = 1 << 16      # cycles of each modulator sequence
SETTLE_CYCLES    = 1024         # cycles after reset left out of each sequence
SPREAD_COUNT     = 24           # spread fractions in the sweep
GOLDEN           = (math.sqrt(5) - 1) / 2
GRID_POINTS      = 4000         # log grid of the jitter integrals


# ------------------------------------------------------------------------------
# Quantization noise and jitter
# ------------------------------------------------------------------------------

def quantization_psd(frequency, f_ref):
    """L(f) (rad^2/Hz at the oscillator) of a MASH 1-1-1 with a step of one oscillator
    cycle (Valenta, Baudoin and Villegas, section III.D, Eq. 9)."""
    frequency = np.asarray(frequency, dtype=float)
    return (2 * math.pi) ** 2 / (12 * f_ref) * (2 * np.sin(math.pi * frequency / f_ref)) ** 4


def jitter(frequency, ssb, carrier, low=LOW_OFFSET, high=HIGH_OFFSET):
    """rms jitter (s) of L(f) from low to high, log-log interpolated where L is positive."""
    frequency = np.asarray(frequency, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if frequency.shape != ssb.shape or frequency.ndim != 1 or len(frequency) < 2 \
            or not np.all(np.isfinite(ssb)) or np.any(ssb < 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("a phase-noise profile must be finite, not negative and on rising offsets")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise ModelError(f"{low:g} to {high:g} Hz is outside the profile's "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    grid = np.geomspace(low, high, GRID_POINTS)
    if np.all(ssb > 0):
        level = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(ssb)))
    else:
        level = np.interp(np.log(grid), np.log(frequency), ssb)
    return math.sqrt(2 * np.trapezoid(level, grid)) / (2 * math.pi * carrier)


def closed_low_pass(point, frequency):
    """G / (1 + G): oscillator phase per phase step at the divider, in oscillator radians."""
    low, _ = point.transfers(frequency)
    return low / point.n_div


def quantization_jitter(point, carrier):
    """rms jitter (s) of the quantization noise of Eq. 9 through the loop (Eq. 10)."""
    grid = np.geomspace(LOW_OFFSET, HIGH_OFFSET, GRID_POINTS)
    ssb = quantization_psd(grid, 1 / point.period) * np.abs(closed_low_pass(point, grid)) ** 2
    return jitter(grid, ssb, carrier)


# ------------------------------------------------------------------------------
# Modulator sequences
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Sequence:
    fraction:   int             # F, 24-bit word
    ni:         int
    phase:      np.ndarray      # oscillator cycles, accumulated phase less its mean

    @property
    def value(self):
        return self.fraction / dsm.MODULUS

    def oscillator_period(self, f_ref):
        return 1 / ((self.ni + self.value) * f_ref)


def fraction_words():
    """(F, NI) of the sweep: a few LSB above an integer, 1/2^k, near 1/3, 1/2, 0.2 and
    0.8, and spread values. NI is 31 from F = 1/2 up, so that NI + F stays within 31.2
    to 32.8 where F allows."""
    words = {3, 17, dsm.MODULUS - 5}
    words.update(dsm.MODULUS >> k for k in range(1, 11))
    third, half = round(dsm.MODULUS / 3), dsm.MODULUS // 2
    words.update({third - 7, third, third + 1, third + 7, half - 3, half + 1, half + 5})
    words.update(round(value * dsm.MODULUS) for value in (0.2, 0.2 + 2 ** -20, 0.8, 0.8 - 2 ** -20))
    words.update(round((index + 1) * GOLDEN % 1.0 * dsm.MODULUS) for index in range(SPREAD_COUNT))
    return [(word, 31 if word >= half else 32) for word in sorted(words)]


def modulator_phase(fraction, ni, cycles=SEQUENCE_CYCLES, dither=True):
    """Accumulated phase (oscillator cycles, mean removed) of model.dsm's modulator over
    cycles, from SETTLE_CYCLES after reset on."""
    ratios = dsm.ratios(fraction, ni, SETTLE_CYCLES + cycles, dither=dither)[SETTLE_CYCLES:]
    mean = ni + (fraction + (0.5 if dither else 0.0)) / dsm.MODULUS
    phase = dsm.accumulated_phase(ratios, mean)
    return phase - np.mean(phase)


@functools.lru_cache(maxsize=4)
def _sweep(words, cycles):
    sequences = []
    for fraction, ni in words:
        phase = modulator_phase(fraction, ni, cycles)
        phase.setflags(write=False)
        sequences.append(Sequence(fraction, ni, phase))
    return tuple(sequences)


def fraction_sweep(words=None, cycles=SEQUENCE_CYCLES):
    """Sequences of the sweep (fraction_words() by default), kept between calls."""
    words = fraction_words() if words is None else words
    for fraction, ni in words:
        if not 0 <= fraction <= dsm.MASK or ni not in range(dsm.NI_RANGE[0], dsm.NI_RANGE[1] + 1):
            raise ModelError(f"no modulator word F = {fraction!r}, NI = {ni!r}")
    if not words or cycles < 1024:
        raise ModelError(f"a sweep needs fractions and at least 1024 cycles, not {cycles}")
    return list(_sweep(tuple((int(fraction), int(ni)) for fraction, ni in words), int(cycles)))


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def spectrum_bins(cycles, f_ref):
    """Offsets (Hz) of the FFT bins inside the jitter band, and their indices."""
    frequency = np.fft.rfftfreq(cycles, 1 / f_ref)
    inside = np.nonzero((frequency >= LOW_OFFSET) & (frequency <= HIGH_OFFSET))[0]
    return frequency[inside], inside


def phase_psd(phase, f_ref):
    """Two-sided PSD (rad^2/Hz at the oscillator) of a phase in oscillator cycles, Hann
    window, on the rfft bins; for f > 0 it is L(f)."""
    window = signal.windows.hann(len(phase), sym=False)
    spectrum = np.fft.rfft(2 * math.pi * np.asarray(phase) * window)
    return np.abs(spectrum) ** 2 / (f_ref * np.sum(window ** 2))


def phase_lines(phase):
    """Peak phase (rad at the oscillator) of a sinusoid at each rfft bin. The flat-top
    window reads a line between two bins within 0.01 dB."""
    window = signal.windows.flattop(len(phase), sym=False)
    return 2 * np.abs(np.fft.rfft(2 * math.pi * np.asarray(phase) * window)) / np.sum(window)


def band_jitter(psd, gain, step, carrier):
    """rms jitter (s) of a two-sided PSD on bins step (Hz) apart, through |transfer|^2
    gain, both sides of the carrier."""
    return math.sqrt(2 * np.sum(psd * gain) * step) / (2 * math.pi * carrier)


def binned_ssb(frequency, density, offsets):
    """A density on FFT bins averaged onto the bands around offsets (geometric midpoints),
    so that its power is kept; zero below the first bin."""
    edges = np.sqrt(offsets[1:] * offsets[:-1])
    edges = np.concatenate([[offsets[0] ** 2 / edges[0]], edges, [offsets[-1] ** 2 / edges[-1]]])
    step = frequency[1] - frequency[0]
    total = np.concatenate([[0.0], np.cumsum(density) * step])
    border = np.concatenate([[frequency[0] - step / 2], frequency + step / 2])
    power = np.interp(edges, border, total)
    return np.diff(power) / np.diff(edges)


# ------------------------------------------------------------------------------
# Pump characteristic with the offset
# ------------------------------------------------------------------------------

def pump_charge(error, up, dn, reset, sink, offset_time):
    """Charge (C) into the filter per cycle at pfd errors (s, positive when fb lags):
    UP for the error and the reset pulse while the error is positive, DN for both
    while it is negative, the other side for the reset pulse, and the offset sink."""
    error = np.asarray(error, dtype=float)
    lag = np.maximum(error, 0.0)
    lead = np.maximum(-error, 0.0)
    return up * (lag + reset) - dn * (lead + reset) - sink * offset_time


def offset_current(point, settings):
    return settings.offset_ratio * point.icp_dn


def rest_error(point, settings, reset):
    """pfd error (s) at which the charge balances with the error on the UP side."""
    return (point.icp_dn * reset + offset_current(point, settings) * settings.offset_time) \
        / point.icp_up - reset


def folding(point, settings, reset, error):
    """(rest, residual) with the modulator's error (s, zero mean) at the pfd: the mean
    error that balances the charge, and the charge per cycle less its linear part
    UP x error, referred to the pfd as seconds of error. The residual is zero while
    the error stays on the UP side or the two currents are equal."""
    error = np.asarray(error, dtype=float)
    up, dn = point.icp_up, point.icp_dn
    sink, duration = offset_current(point, settings), settings.offset_time
    rest = rest_error(point, settings, reset)
    if rest + np.min(error) >= 0 or up == dn:
        return rest, np.zeros_like(error)

    def balance(value):
        return float(np.mean(pump_charge(value + error, up, dn, reset, sink, duration)))

    span = np.ptp(error) + abs(rest) + reset + duration + 1e-12
    rest = optimize.brentq(balance, rest - span, rest + span, xtol=1e-16)
    charge = pump_charge(rest + error, up, dn, reset, sink, duration)
    return rest, (charge - up * error) / up


def folded_phase(point, settings, reset, entry):
    """Residual of the folding in oscillator cycles, on entry's sequence, or None."""
    oscillator = entry.oscillator_period(1 / point.period)
    _, residual = folding(point, settings, reset, entry.phase * oscillator)
    if not np.any(residual):
        return None
    return residual / oscillator


# ------------------------------------------------------------------------------
# Sweep figures
# ------------------------------------------------------------------------------

def _keyed(name, value, key):
    band, vctrl, c1_low = key
    return {name: value, f"{name}_band": band, f"{name}_vlock_v": vctrl,
            f"{name}_c1_low": int(c1_low)}


def _checked_sweep(points, sweep):
    if not points or not sweep:
        raise ModelError("no lock point or no fraction to sweep")
    cycles = len(sweep[0].phase)
    if any(len(entry.phase) != cycles for entry in sweep):
        raise ModelError("the sequences of the sweep differ in length")
    return cycles


def jitter_figures(points, sweep, settings, reset, carrier):
    """Quantization jitter from Eq. 9 and from the modulator's sequences, and the
    folding jitter, each the worst over the lock points (keyed by (band, vctrl,
    c1_low)) and the fractions of the sweep."""
    cycles = _checked_sweep(points, sweep)
    f_ref = 1 / next(iter(points.values())).period
    offsets, inside = spectrum_bins(cycles, f_ref)
    step = f_ref / cycles
    gains = {key: np.abs(closed_low_pass(point, offsets)) ** 2 for key, point in points.items()}

    formula = {key: quantization_jitter(point, carrier) for key, point in points.items()}
    key = max(formula, key=lambda item: (formula[item], item))
    figures = _keyed("quantization_jitter_ps", formula[key] * 1e12, key)

    sequence, folding_worst = (-math.inf,), (-math.inf,)
    for entry in sweep:
        psd = phase_psd(entry.phase, f_ref)[inside]
        for key, point in points.items():
            value = band_jitter(psd, gains[key], step, carrier)
            sequence = max(sequence, (value, entry.value, key))
            folded = folded_phase(point, settings, reset, entry)
            value = 0.0 if folded is None else \
                band_jitter(phase_psd(folded, f_ref)[inside], gains[key], step, carrier)
            folding_worst = max(folding_worst, (value, entry.value, key))

    value, fraction, key = sequence
    figures.update(_keyed("quantization_jitter_sequence_ps", value * 1e12, key))
    figures["quantization_jitter_sequence_f"] = fraction

    # Without a zero crossing nothing folds, and no case sets the figure
    value, fraction, key = folding_worst
    figures["folding_jitter_ps"] = value * 1e12
    if value > 0:
        figures.update(_keyed("folding_jitter_ps", value * 1e12, key))
        figures["folding_jitter_f"] = fraction
    return figures


def spur_figures(points, sweep, settings, reset):
    """Worst fractional spur (dBc) over the lock points and the sweep, the output phase's
    lines from 10 kHz to f_ref / 2, without and with the folding residual."""
    cycles = _checked_sweep(points, sweep)
    f_ref = 1 / next(iter(points.values())).period
    offsets, inside = spectrum_bins(cycles, f_ref)
    gains = {key: np.abs(closed_low_pass(point, offsets)) for key, point in points.items()}

    plain, folded_worst = (-math.inf,), (-math.inf,)
    for entry in sweep:
        lines = phase_lines(entry.phase)[inside]
        for key, point in points.items():
            heard = lines * gains[key]
            index = int(np.argmax(heard))
            plain = max(plain, (float(heard[index]), entry.value, key, float(offsets[index])))
            folded = folded_phase(point, settings, reset, entry)
            if folded is not None:
                heard = phase_lines(entry.phase + folded)[inside] * gains[key]
                index = int(np.argmax(heard))
            folded_worst = max(folded_worst, (float(heard[index]), entry.value, key,
                                              float(offsets[index])))

    figures = {"fractions": len(sweep)}
    for name, (value, fraction, key, offset) in (("spur_dbc", plain),
                                                 ("spur_folded_dbc", folded_worst)):
        figures.update(_keyed(name, 20 * math.log10(value / 2), key))
        figures[f"{name[:-4]}_f"] = fraction
        figures[f"{name[:-4]}_offset_mhz"] = offset * 1e-6
    return figures


def folded_ssb(point, settings, reset, sweep, offsets):
    """L(f) of the folding at the output on offsets, from the fraction of the sweep whose
    folding gives the most jitter; zero where the error never crosses zero."""
    cycles = _checked_sweep({None: point}, sweep)
    f_ref = 1 / point.period
    frequency = np.fft.rfftfreq(cycles, 1 / f_ref)[1:]
    gain = np.abs(closed_low_pass(point, frequency)) ** 2
    inside = (frequency >= LOW_OFFSET) & (frequency <= HIGH_OFFSET)
    worst, density = 0.0, None
    for entry in sweep:
        folded = folded_phase(point, settings, reset, entry)
        if folded is not None:
            output = phase_psd(folded, f_ref)[1:] * gain
            if np.sum(output[inside]) > worst:
                worst, density = float(np.sum(output[inside])), output
    if density is None:
        return np.zeros(len(offsets))
    return binned_ssb(frequency, density, np.asarray(offsets, dtype=float))


# ------------------------------------------------------------------------------
# Jitter budget
# ------------------------------------------------------------------------------

def _spectrum(noise, name, offsets):
    if name not in noise:
        raise ModelError(f"the noise sources hold no {name}")
    try:
        values = np.asarray(noise[name], dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} is not a spectrum: {error}") from error
    if values.ndim == 0:
        values = np.full(offsets.shape, 10 ** (float(values) / 10))
    if values.shape != offsets.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ModelError(f"{name} must be one finite, not negative value an offset")
    return values


def pump_psd(noise, offsets, duty, ratio):
    """Pump noise current (A^2/Hz) of the narrow setting, on-time fraction duty.

    The narrow pump is taken as an eighth of the full pump's unit devices, so its
    on-state current noise is the full current's times ratio. Given the on and off
    spectra, the on part is weighted by the narrow duty and the off part is kept;
    given only the weighted spectrum and its duty, all of it is taken as on-state.
    """
    pump = noise.get("pump")
    if not isinstance(pump, dict):
        raise ModelError("the noise sources hold no pump spectra")
    if {"on", "off"} <= set(pump):
        on, off = (_spectrum(pump, name, offsets) for name in ("on", "off"))
        return ratio * duty * on + (1 - duty) * off
    if {"psd", "duty"} <= set(pump):
        taken = pump["duty"]
        if isinstance(taken, bool) or not isinstance(taken, (int, float)) or not 0 < taken <= 1:
            raise ModelError(f"the pump's duty must lie in (0, 1], not {taken!r}")
        return ratio * _spectrum(pump, "psd", offsets) * duty / taken
    raise ModelError("the pump spectra need on and off, or psd and duty")


def checked_sources(noise):
    """(offsets, kelvin) of a dict of source spectra, every spectrum checked."""
    if not isinstance(noise, dict) or "offsets" not in noise or "kelvin" not in noise:
        raise ModelError("the noise sources need offsets and kelvin")
    try:
        offsets = np.asarray(noise["offsets"], dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"offsets are not numbers: {error}") from error
    kelvin = noise["kelvin"]
    if offsets.ndim != 1 or len(offsets) < 2 or not np.all(np.isfinite(offsets)) \
            or np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise ModelError("offsets must be positive and rising")
    if isinstance(kelvin, bool) or not isinstance(kelvin, (int, float)) or not kelvin > 0:
        raise ModelError(f"kelvin must be a temperature, not {kelvin!r}")
    for name in ("ref", "vco", "div"):
        _spectrum(noise, name, offsets)
    pump_psd(noise, offsets, 0.5, 1.0)
    return offsets, kelvin


def jitter_budget(point, noise, settings, reset, carrier, folded=None):
    """L(f) at the output by source on noise["offsets"], and the rms jitter (ps) of each
    and of their total from 10 kHz to 62.5 MHz.

    noise holds offsets (Hz), kelvin, and on those offsets ref and div (L(f) at the
    pfd input, rad^2/Hz), vco (L(f) of the free-running oscillator) and pump (A^2/Hz at
    the full current, see pump_psd). A single number stands for a flat level in dBc/Hz.
    folded is the folding noise L(f) at the output, if any.
    """
    offsets, kelvin = checked_sources(noise)
    low, high = point.transfers(offsets)
    rest = rest_error(point, settings, reset)
    duty = (max(rest, settings.offset_time) + reset) / point.period
    pump = pump_psd(noise, offsets, duty, settings.pump_ratio)
    resistors = point.resistor_noise(offsets, kelvin)
    tuning = (point.kv / offsets) ** 2 * np.abs(high) ** 2
    sources = {
        "ref": _spectrum(noise, "ref", offsets) * np.abs(low) ** 2,
        "vco": _spectrum(noise, "vco", offsets) * np.abs(high) ** 2,
        "pump": 0.5 * pump / (point.icp / (2 * math.pi)) ** 2 * np.abs(low) ** 2,
        "r1": 0.5 * resistors["r1"] * tuning,
        "r3": 0.5 * resistors["r3"] * tuning,
        "div": _spectrum(noise, "div", offsets) * np.abs(low) ** 2,
        "quantization": quantization_psd(offsets, 1 / point.period)
                        * np.abs(low / point.n_div) ** 2,
        "folding": np.zeros(offsets.shape) if folded is None else np.asarray(folded, dtype=float),
    }
    sources["total"] = sum(sources.values())
    shares = {name: jitter(offsets, ssb, carrier) * 1e12 for name, ssb in sources.items()}
    return sources, shares


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def offset_figures(points, sweep, settings, reset):
    """Margin of the offset: the least pfd error (rest less the largest negative
    excursion) and the longest UP pulse against the slip threshold, over the lock points
    and the sweep."""
    f_ref = 1 / next(iter(points.values())).period
    low, high, span = (math.inf,), (-math.inf,), (-math.inf,)
    for entry in sweep:
        oscillator = entry.oscillator_period(f_ref)
        span = max(span, (float(np.ptp(entry.phase)), entry.value))
        for key, point in points.items():
            rest = rest_error(point, settings, reset)
            low = min(low, (rest + float(np.min(entry.phase)) * oscillator, entry.value, key, rest))
            high = max(high, (rest + float(np.max(entry.phase)) * oscillator + reset,
                              entry.value, key))
    figures = _keyed("offset_margin_ps", low[0] * 1e12, low[2])
    figures["offset_margin_f"] = low[1]
    figures["rest_ps"] = low[3] * 1e12
    figures.update(_keyed("up_pulse_ps", high[0] * 1e12, high[2]))
    figures["up_pulse_f"] = high[1]
    figures["slip_margin_ps"] = (settings.slip_threshold - high[0]) * 1e12
    figures["excursion_cycles"] = span[0]
    figures["excursion_f"] = span[1]
    return figures


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def pulse_harmonic(current, start, stop, period):
    """Complex amplitude at f_ref of a current pulse from start to stop in each period."""
    omega = 2 * math.pi / period
    return 2 * current * (np.exp(-1j * omega * start) - np.exp(-1j * omega * stop)) \
        / (1j * omega * period)


def ref_spur_dbc(params, settings, point, band, vlock):
    """Reference spur of the narrow setting, an estimate: the integer mode's measured
    ripple referred to the pump as a current, unchanged at the eighth, and the
    offset's own pulses at rest, both through the narrow filter to vctrl."""
    f_ref = 1 / point.period
    impedance = filter_impedance(lock_point(params, band, vlock))(2j * math.pi * f_ref)
    measured = ripple_amplitude(params) / abs(impedance)

    reset = params.reset_pulse
    offset = offset_current(point, settings)
    rest = rest_error(point, settings, reset)
    pulses = (pulse_harmonic(point.icp_up, 0.0, rest + reset, point.period)
              - pulse_harmonic(point.icp_dn, rest, rest + reset, point.period)
              - pulse_harmonic(offset, 0.0, settings.offset_time, point.period))
    ripple = (measured + abs(pulses)) * abs(point.transimpedance(f_ref)[0])
    if ripple <= 0:
        raise ModelError("the narrow setting leaves no ripple to give a spur")
    return 20 * math.log10(point.kv * ripple / (2 * f_ref))
