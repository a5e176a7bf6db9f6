# ==============================================================================
# narrow.py              narrow fractional-N loop with the third pole
# ==============================================================================
"""The fractional mode's narrow loop: its settings, L(z), margins and figures."""

import dataclasses
import functools
import math

import numpy as np
from scipy import linalg, optimize

from model.loop import CROSSOVER_LOW, ModelError
from model.noise import (checked_sources, folded_ssb, fraction_sweep, jitter_budget,
                         jitter_figures, offset_figures, ref_spur_dbc, spur_figures)
from model.worst import highest, lock_points, lowest

# ------------------------------------------------------------------------------
# Plan values
# ------------------------------------------------------------------------------
C1_NOMINAL    = 19.02e-12   # F, drawn C1 (four 56.3 um cap_cmim squares) at typical density
WINDOW        = (0.35, 0.85)        # V, calibration window edges taken as lock points
C1_LOW        = 0.9         # C1 and its extension 10 % low
BOLTZMANN     = 1.380649e-23


@dataclasses.dataclass(frozen=True)
class NarrowSettings:
    """Narrow settings of the fractional mode, as ratios of the measured blocks.

    The switched sections are not built yet, so every value is a plan value
    (planned is True) until the pump's eighth, the filter's sections and the
    offset are measured. R1 total, R3 and the C1 extension follow the corner
    through params.r1 and params.c1, and C3 follows the MIM density through
    params.c1 / C1_NOMINAL.
    """

    pump_ratio:      float = 1 / 8      # narrow pump current over the integer one
    r1_ratio:        float = 2.4        # R1 total (R1 and its series section) over R1
    c1_ratio:        float = 2.0        # C1 total (C1 and its extension) over C1
    r3_ratio:        float = 0.362      # R3 over R1, 5.0 kOhm at typical R1
    c3:              float = 0.5e-12    # F, C3 at typical MIM density
    offset_time:     float = 0.68e-9    # s, offset sink on after each ref edge
    offset_ratio:    float = 1.0        # offset current over the active DN current
    slip_threshold:  float = 1.6e-9     # s, pfd slip threshold with frac_en
    planned:         bool = True
    notes:           str = ("plan values, not measured. R1 2.4 times, C1 doubled, R3 5.0 kOhm "
                            "and C3 0.5 pF hold the phase margin at the window's low edge with "
                            "C1 10 % low, also with 35 % more loop gain than the committed "
                            "corners, and keep the crossover near 1 MHz for the quantization "
                            "jitter. An offset of 0.68 ns leaves equal margins at slow between "
                            "the modulator's largest lead and the slip threshold")

    def __post_init__(self):
        for name in ("pump_ratio", "r1_ratio", "c1_ratio", "r3_ratio", "c3", "offset_time",
                     "offset_ratio", "slip_threshold"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value < 0:
                raise ModelError(f"narrow setting {name} must be a finite number "
                                 f"not below zero, not {value!r}")
        if not 0 < self.pump_ratio <= 1:
            raise ModelError(f"pump_ratio {self.pump_ratio!r} must lie in (0, 1]")
        if self.r1_ratio < 1 or self.c1_ratio < 1:
            raise ModelError("R1 and C1 in the narrow setting cannot be below their integer values")
        if self.r3_ratio <= 0:
            raise ModelError("R3 must be above zero. With R3 shorted the loop is model.loop's")
        if not isinstance(self.planned, bool) or not isinstance(self.notes, str):
            raise ModelError("planned must be a flag and notes text")


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class NarrowPoint:
    """Small-signal values of the narrow loop in one band at one control voltage."""

    icp:      float     # A, pfd gain: charge per second of phase error
    icp_up:   float     # A, UP and DN DC currents of the narrow setting
    icp_dn:   float
    kv:       float     # Hz/V
    r1:       float     # ohm, R1 total
    c1:       float     # F, C1 total
    c2:       float     # F, on the filter node
    r3:       float
    c3:       float     # F, C3 plus the varactor at vctrl
    n_div:    int
    period:   float
    delay:    float     # s, divider delay

    # --------------------------------------------------------------------------
    # Filter network
    # --------------------------------------------------------------------------

    def matrices(self):
        """Conductance and capacitance matrices of the nodes filter, c1 and vctrl."""
        g1, g3 = 1 / self.r1, 1 / self.r3
        conductance = np.array([[g1 + g3, -g1, -g3],
                                [-g1, g1, 0.0],
                                [-g3, 0.0, g3]])
        return conductance, np.diag([self.c2, self.c1, self.c3])

    def impedance(self, frequency):
        """Z(f) of the network, node by node (3 x 3 at each frequency), with the pump open."""
        conductance, capacitance = self.matrices()
        omega = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        admittance = conductance[None, :, :] + omega[:, None, None] * capacitance[None, :, :]
        return np.linalg.inv(admittance)

    def transimpedance(self, frequency):
        """vctrl per ampere of pump current into the filter node."""
        return self.impedance(frequency)[:, 2, 0]

    def resistor_noise(self, frequency, kelvin):
        """PSD (V^2/Hz) at vctrl of the thermal noise of R1 total and of R3."""
        z = self.impedance(frequency)
        return {"r1": 4 * BOLTZMANN * kelvin / self.r1 * np.abs(z[:, 2, 0] - z[:, 2, 1]) ** 2,
                "r3": 4 * BOLTZMANN * kelvin / self.r3 * np.abs(z[:, 2, 0] - z[:, 2, 2]) ** 2}

    # --------------------------------------------------------------------------
    # Loop gain
    # --------------------------------------------------------------------------

    def open_loop(self, frequency):
        """Continuous open-loop gain with the pfd's sampling as a half-period delay and
        the divider delay, the convention of model.loop.open_loop."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = 2j * np.pi * frequency
        gain = self.icp * self.kv * self.transimpedance(frequency) / (self.n_div * s)
        return gain * np.exp(-2j * np.pi * frequency * (0.5 * self.period + self.delay))

    def transfers(self, frequency):
        """N G / (1 + G) from the pfd input and 1 / (1 + G) from the oscillator."""
        gain = self.open_loop(frequency)
        return self.n_div * gain / (1 + gain), 1 / (1 + gain)

    @functools.cached_property
    def sampled(self):
        """(step, b, seen) of L(z): the state after a period, the charge input and the
        fb time error the pfd sees, over states v(filter), v(c1), vctrl and that error."""
        conductance, capacitance = self.matrices()
        a = np.zeros((4, 4))
        a[:3, :3] = -linalg.solve(capacitance, conductance)
        a[3, 2] = -self.kv * self.period / self.n_div
        b = np.array([1 / self.c2, 0.0, 0.0, 0.0])
        c = np.array([0.0, 0.0, 0.0, 1.0])
        step = linalg.expm(a * self.period)
        seen = c @ linalg.expm(a * (self.period - self.delay))
        return step, b, seen

    def sampled_loop(self, frequency):
        """L(z) on the unit circle, z = exp(j 2 pi f T)."""
        step, b, seen = self.sampled
        z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float)) * self.period)
        system = z[:, None, None] * np.eye(4)[None, :, :] - step[None, :, :]
        response = np.linalg.solve(system, np.broadcast_to(b, (len(z), 4))[..., None])[..., 0]
        return -self.icp * (response @ seen)


def narrow_point(params, settings, band, vlock, c1_low=False):
    # In fractional mode the offset sink keeps fb lagging, so only the UP
    # pulses change width and the pfd gain is that of the UP current.
    if params.gain_ratio is None:
        raise ModelError("the parameters hold no measured pump gain, so the loop has no gain")
    up = settings.pump_ratio * params.icp_up(vlock)
    dn = settings.pump_ratio * params.icp_dn(vlock)
    kv = params.kv(band, vlock)
    if up <= 0 or dn <= 0 or kv <= 0:
        raise ModelError(f"band {band} at {vlock:.3f} V has no narrow loop gain "
                         f"(UP {up:.3g} A, DN {dn:.3g} A, Kv {kv:.3g} Hz/V)")
    density = params.c1 / C1_NOMINAL
    c1 = params.c1 * settings.c1_ratio * (C1_LOW if c1_low else 1.0)
    return NarrowPoint(icp=params.gain_ratio * up, icp_up=up, icp_dn=dn, kv=kv,
                       r1=params.r1 * settings.r1_ratio, c1=c1, c2=params.c2,
                       r3=params.r1 * settings.r3_ratio,
                       c3=settings.c3 * density + params.cvar(band, vlock),
                       n_div=params.n_div, period=params.period, delay=params.divider_delay)


def crossover(point):
    """Bandwidth (Hz) and phase margin (degrees) of L(z), as model.loop.crossover
    defines them for the integer loop."""
    nyquist = 0.5 / point.period

    def log_gain(log_frequency):
        return math.log(abs(point.sampled_loop(math.exp(log_frequency))[0]))

    low, high = math.log(CROSSOVER_LOW), math.log(nyquist)
    if log_gain(low) < 0 or log_gain(high) > 0:
        raise ModelError("the narrow L(z) does not cross unity between "
                         f"{CROSSOVER_LOW:g} and {nyquist:.4g} Hz")
    bandwidth = math.exp(optimize.brentq(log_gain, low, high, xtol=1e-12))
    sweep = np.geomspace(CROSSOVER_LOW, bandwidth, 2000)
    phase = np.unwrap(np.angle(point.sampled_loop(sweep)))
    phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    return bandwidth, 180 + math.degrees(phase[-1])


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Case:
    value:   float
    band:    int
    vlock:   float      # V
    c1_low:  bool


def narrow_lock_points(params, drifted=()):
    """(band, vctrl) of every band the search can choose and every drifted band, each at
    its own lock voltage and at both edges of the calibration window."""
    points = []
    for band, vlock in lock_points(params, drifted):
        for vctrl in sorted({vlock, *WINDOW}):
            if (band, vctrl) not in points:
                points.append((band, vctrl))
    return points


def margin_cases(params, settings, drifted=()):
    """(crossover, margin) Cases of every lock point, with C1 nominal and 10 % low."""
    bandwidths, margins = [], []
    for band, vctrl in narrow_lock_points(params, drifted):
        for c1_low in (False, True):
            bandwidth, margin = crossover(narrow_point(params, settings, band, vctrl, c1_low))
            bandwidths.append(Case(bandwidth, band, vctrl, c1_low))
            margins.append(Case(margin, band, vctrl, c1_low))
    return bandwidths, margins


def worst_phase_margin(params, settings, drifted=()):
    return lowest(margin_cases(params, settings, drifted)[1])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _case_figures(name, case, scale):
    return {name: case.value * scale, f"{name}_band": case.band, f"{name}_vlock_v": case.vlock,
            f"{name}_c1_low": int(case.c1_low)}


def narrow_figures(params, settings=None, drifted=(), noise=None):
    """Figures of the narrow loop at one corner, each the worst over every lock point
    (section 8 of the model document) with the case that set it.

    noise, when given, holds the source spectra of model.noise.jitter_budget on one grid
    of offsets: offsets, kelvin, ref, vco, pump and div. Raises ModelError where a
    figure cannot be made.
    """
    settings = NarrowSettings() if settings is None else settings
    if not isinstance(settings, NarrowSettings):
        raise ModelError(f"settings must be NarrowSettings, not {type(settings).__name__}")
    offsets = None if noise is None else checked_sources(noise)[0]
    bandwidths, margins = margin_cases(params, settings, drifted)
    figures = {"planned": int(settings.planned)}
    figures.update(_case_figures("bandwidth_mhz", highest(bandwidths), 1e-6))
    figures["bandwidth_low_mhz"] = lowest(bandwidths).value * 1e-6
    figures.update(_case_figures("phase_margin_deg", lowest(margins), 1))

    every = {(case.band, case.vlock, case.c1_low):
             narrow_point(params, settings, case.band, case.vlock, case.c1_low)
             for case in margins}
    locked = {(band, vlock, False): narrow_point(params, settings, band, vlock)
              for band, vlock in lock_points(params, drifted)}
    sweep = fraction_sweep()
    reset, carrier = params.reset_pulse, params.f_target
    figures.update(jitter_figures(locked, sweep, settings, reset, carrier))
    figures.update(spur_figures(every, sweep, settings, reset))
    nominal = {key: point for key, point in every.items() if not key[2]}
    figures.update(offset_figures(nominal, sweep, settings, reset))
    figures.update(_case_figures("ref_spur_dbc", highest(
        Case(ref_spur_dbc(params, settings, point, key[0], key[1]), *key)
        for key, point in every.items()), 1))

    if noise is not None:
        budgets = {}
        for key, point in locked.items():
            folded = folded_ssb(point, settings, reset, sweep, offsets)
            budgets[key] = jitter_budget(point, noise, settings, reset, carrier,
                                                   folded)[1]
        key = max(budgets, key=lambda item: (budgets[item]["total"], item))
        figures.update(_case_figures("jitter_ps", Case(budgets[key]["total"], *key), 1))
        for name, value in budgets[key].items():
            if name != "total":
                figures[f"jitter_{name}_ps"] = value

    figures["r1_total_kohm"] = params.r1 * settings.r1_ratio * 1e-3
    figures["r3_kohm"] = params.r1 * settings.r3_ratio * 1e-3
    figures["c1_total_pf"] = params.c1 * settings.c1_ratio * 1e12
    figures["c3_pf"] = settings.c3 * params.c1 / C1_NOMINAL * 1e12
    figures["offset_time_ns"] = settings.offset_time * 1e9
    figures["slip_threshold_ns"] = settings.slip_threshold * 1e9
    return figures
