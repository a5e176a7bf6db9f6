# ==============================================================================
# params.py              loop parameters of one corner
# ==============================================================================
"""Loop parameters measured at one corner, with the tuning and pump curves."""

import copy
import dataclasses
import json
import math

# ------------------------------------------------------------------------------
# Conventions
# ------------------------------------------------------------------------------
VCTRL_POINTS  = (0.35, 0.6, 0.85)   # V, where bands and pump are measured
VCTRL_CENTRE  = 0.6                 # V, origin of the quadratic fits
VCTRL_RANGE   = (0.2, 1.0)          # V, curves are held flat outside
BAND_COUNT    = 16


class ParameterError(ValueError):
    """A parameter file or value that the model cannot use."""


def _quadratic(points, values):
    """Coefficients (a0, a1, a2) of a0 + a1 x + a2 x^2, x = v - VCTRL_CENTRE, through three points."""
    (x0, x1, x2) = (v - VCTRL_CENTRE for v in points)
    (y0, y1, y2) = values
    d01 = (y1 - y0) / (x1 - x0)
    d12 = (y2 - y1) / (x2 - x1)
    a2 = (d12 - d01) / (x2 - x0)
    a1 = d01 - a2 * (x0 + x1)
    a0 = y0 - a1 * x0 - a2 * x0 * x0
    return (a0, a1, a2)


def _clip(vctrl):
    return min(max(vctrl, VCTRL_RANGE[0]), VCTRL_RANGE[1])


def _evaluate(coefficients, vctrl):
    a0, a1, a2 = coefficients
    x = _clip(vctrl) - VCTRL_CENTRE
    return a0 + x * (a1 + a2 * x)


def _slope(coefficients, vctrl):
    if not VCTRL_RANGE[0] <= vctrl <= VCTRL_RANGE[1]:
        return 0.0
    _, a1, a2 = coefficients
    return a1 + 2 * a2 * (vctrl - VCTRL_CENTRE)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class LoopParameters:
    """Block measurements of one corner in SI units.

    The object is frozen, because the fitted curves are cached; use
    dataclasses.replace() or shifted() for a changed copy. gain_ratio is
    None where the pump gain was not measured, and the linear loop then
    refuses to give a figure. The start-up fields (bias_start and the four
    amp_ fields) are all None where a bench did not run the start-up from
    enable; the loop then models a running oscillator only, with the swing
    at its narrow rest.
    """

    corner:          str
    vdd:             float
    f_ref:           float
    n_div:           int
    vhold:           float
    bands:           list
    icp:             dict
    r1:              float
    c1:              float
    c2:              float
    divider_delay:   float
    restart_edges:   int
    bias_start:      float
    reset_pulse:     float
    vmon_low:        float
    vmon_high:       float
    slip_threshold:  float
    amp_start:       float
    amp_tau_fast:    float
    amp_tau_narrow:  float
    amp_pushing:     float
    ripple:          object
    notes:           str
    gain_ratio:      float = None

    def __post_init__(self):
        self._check()
        fits = {
            "f":    [_quadratic(VCTRL_POINTS, band["f"]) for band in self.bands],
            "cvar": [_quadratic(VCTRL_POINTS, band["cvar"]) for band in self.bands],
            "up":   _quadratic(self.icp["vctrl"], self.icp["up"]),
            "dn":   _quadratic(self.icp["vctrl"], self.icp["dn"]),
        }
        object.__setattr__(self, "_fits", fits)

    @property
    def has_startup(self):
        return self.bias_start is not None

    # --------------------------------------------------------------------------
    # Checks
    # --------------------------------------------------------------------------

    def _check(self):
        def number(name, value, low=None, high=None, strict=False):
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise ParameterError(f"{name} must be a finite number, not {value!r}")
            if low is not None and (value <= low if strict else value < low):
                raise ParameterError(f"{name} = {value!r} is below its range")
            if high is not None and value > high:
                raise ParameterError(f"{name} = {value!r} is above its range")

        def triple(name, values, low=None, strict=False):
            if not isinstance(values, (list, tuple)) or len(values) != 3:
                raise ParameterError(f"{name} must hold three values, not {values!r}")
            for index, value in enumerate(values):
                number(f"{name}[{index}]", value, low, strict=strict)

        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be a name")
        number("vdd", self.vdd, VCTRL_RANGE[1], strict=True)
        number("f_ref", self.f_ref, 0, strict=True)
        if isinstance(self.n_div, bool) or not isinstance(self.n_div, int) or self.n_div < 1:
            raise ParameterError(f"n_div must be a positive integer, not {self.n_div!r}")
        number("vhold", self.vhold, 0, self.vdd)
        if not isinstance(self.bands, (list, tuple)) or len(self.bands) != BAND_COUNT:
            raise ParameterError(f"bands must hold {BAND_COUNT} entries")
        for code, band in enumerate(self.bands):
            if not isinstance(band, dict) or set(band) != {"f", "cvar", "measured"}:
                raise ParameterError(f"band {code} must hold exactly f, cvar and measured")
            triple(f"band {code} f", band["f"], 0, strict=True)
            triple(f"band {code} cvar", band["cvar"], 0)
            measured = band["measured"]
            if not isinstance(measured, (list, tuple)) or len(measured) != 3 \
                    or not all(isinstance(flag, bool) for flag in measured):
                raise ParameterError(f"band {code} measured must hold three booleans")
        if not isinstance(self.icp, dict) or set(self.icp) != {"vctrl", "up", "dn"}:
            raise ParameterError("icp must hold exactly vctrl, up and dn")
        triple("icp vctrl", self.icp["vctrl"], 0)
        if not self.icp["vctrl"][0] < self.icp["vctrl"][1] < self.icp["vctrl"][2]:
            raise ParameterError("icp vctrl points must rise")
        triple("icp up", self.icp["up"], 0, strict=True)
        triple("icp dn", self.icp["dn"], 0, strict=True)
        number("r1", self.r1, 0, strict=True)
        number("c1", self.c1, 0, strict=True)
        number("c2", self.c2, 0, strict=True)
        number("divider_delay", self.divider_delay, 0, 1 / self.f_ref)
        if isinstance(self.restart_edges, bool) or not isinstance(self.restart_edges, int) \
                or self.restart_edges < 0:
            raise ParameterError(f"restart_edges must be a whole count, not {self.restart_edges!r}")
        number("reset_pulse", self.reset_pulse, 0, 0.5 / self.f_ref, strict=True)
        number("vmon_low", self.vmon_low, 0, self.vdd)
        number("vmon_high", self.vmon_high, self.vmon_low, self.vdd, strict=True)
        number("slip_threshold", self.slip_threshold, 0, strict=True)
        startup = [self.bias_start, self.amp_start, self.amp_tau_fast, self.amp_tau_narrow,
                   self.amp_pushing]
        if any(value is None for value in startup):
            if any(value is not None for value in startup):
                raise ParameterError("the start-up fields must be all numbers or all null")
        else:
            number("bias_start", self.bias_start, 0)
            number("amp_start", self.amp_start, -1, 1)
            number("amp_tau_fast", self.amp_tau_fast, 0, strict=True)
            number("amp_tau_narrow", self.amp_tau_narrow, self.amp_tau_fast, strict=True)
            number("amp_pushing", self.amp_pushing)
        if self.ripple is not None:
            self._check_ripple(number)
        if not isinstance(self.notes, str):
            raise ParameterError("notes must be text")
        if self.gain_ratio is not None:
            number("gain_ratio", self.gain_ratio, 0, strict=True)

    def _check_ripple(self, number):
        ripple = self.ripple
        if not isinstance(ripple, dict):
            raise ParameterError("ripple must be null or a dict")
        if set(ripple) == {"amplitude"}:
            number("ripple amplitude", ripple["amplitude"], 0)
            return
        if set(ripple) != {"time", "vctrl"}:
            raise ParameterError("ripple must hold amplitude alone, or time and vctrl")
        time, vctrl = ripple["time"], ripple["vctrl"]
        if not isinstance(time, (list, tuple)) or not isinstance(vctrl, (list, tuple)) \
                or len(time) != len(vctrl) or len(time) < 3:
            raise ParameterError("ripple time and vctrl must be lists of one length")
        for index, (t, v) in enumerate(zip(time, vctrl)):
            number(f"ripple time[{index}]", t)
            number(f"ripple vctrl[{index}]", v)
        if any(later <= earlier for earlier, later in zip(time, time[1:])):
            raise ParameterError("ripple time must rise")

    # --------------------------------------------------------------------------
    # Curves
    # --------------------------------------------------------------------------

    @property
    def period(self):
        return 1 / self.f_ref

    @property
    def f_target(self):
        return self.n_div * self.f_ref

    def tuning(self, band):
        """(a0, a1, a2) of the band's frequency in Hz against x = vctrl - 0.6 V."""
        return self._fits["f"][band]

    def frequency(self, band, vctrl):
        return _evaluate(self._fits["f"][band], vctrl)

    def kv(self, band, vctrl):
        return _slope(self._fits["f"][band], vctrl)

    def cvar(self, band, vctrl):
        return max(0.0, _evaluate(self._fits["cvar"][band], vctrl))

    # Beyond the fitted range the up current fades linearly to zero at vdd
    # and the down current at ground, a stand-in for the pump's compliance
    # that keeps a railed loop inside the supply.
    def icp_up(self, vctrl):
        fade = min(1.0, (self.vdd - vctrl) / (self.vdd - VCTRL_RANGE[1]))
        return max(0.0, _evaluate(self._fits["up"], vctrl) * fade)

    def icp_dn(self, vctrl):
        fade = min(1.0, vctrl / VCTRL_RANGE[0])
        return max(0.0, _evaluate(self._fits["dn"], vctrl) * fade)

    def lock_voltage(self, band, frequency=None):
        """vctrl in 0.2 to 1.0 V at which the band reaches frequency (default n_div f_ref),
        or None."""
        a0, a1, a2 = self.tuning(band)
        c = a0 - (self.f_target if frequency is None else frequency)
        if a2 == 0:
            roots = [-c / a1] if a1 != 0 else []
        else:
            discriminant = a1 * a1 - 4 * a2 * c
            if discriminant < 0:
                return None
            root = math.sqrt(discriminant)
            q = -0.5 * (a1 + math.copysign(root, a1))
            roots = [q / a2] + ([c / q] if q != 0 else [])
        low, high = (v - VCTRL_CENTRE for v in VCTRL_RANGE)
        inside = sorted(x for x in roots if low <= x <= high)
        if not inside:
            return None
        # two crossings mean a fold of the fit; keep the one nearest the centre
        return VCTRL_CENTRE + min(inside, key=abs)

    def measured(self, band):
        return all(self.bands[band]["measured"])

    # --------------------------------------------------------------------------
    # Copies and files
    # --------------------------------------------------------------------------

    def shifted(self, ratio):
        """A copy with every band frequency multiplied by ratio."""
        if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
            raise ParameterError(f"ratio must be a positive number, not {ratio!r}")
        bands = [dict(band, f=[f * ratio for f in band["f"]]) for band in self.bands]
        note = f"band frequencies times {ratio:.6g}"
        return dataclasses.replace(self, bands=bands,
                                   notes=f"{self.notes}; {note}" if self.notes else note)

    def to_dict(self):
        return {field.name: copy.deepcopy(getattr(self, field.name))
                for field in dataclasses.fields(self)}

    def to_json(self, path):
        with open(path, "w") as handle:
            json.dump(self.to_dict(), handle, indent=1)
            handle.write("\n")

    @classmethod
    def from_dict(cls, data):
        names = {field.name for field in dataclasses.fields(cls)}
        if not isinstance(data, dict):
            raise ParameterError("parameters must be a JSON object")
        missing, unknown = names - set(data), set(data) - names
        if missing or unknown:
            raise ParameterError(f"missing {sorted(missing)}, unknown {sorted(unknown)}")
        return cls(**data)

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except (OSError, ValueError) as error:
            raise ParameterError(f"{path}: {error}") from error
        try:
            return cls.from_dict(data)
        except (ParameterError, TypeError) as error:
            raise ParameterError(f"{path}: {error}") from error
