# ==============================================================================
# worst.py               worst loop figures over the searchable bands
# ==============================================================================
"""Worst figures of a corner over every band and lock voltage the search can produce."""

import dataclasses
import math

from model.loop import ModelError, crossover, lock_point, ref_spur_dbc
from model.params import VCTRL_POINTS
from model.sequence import cold_start, relock, search_bands, search_trials

BANDWIDTH_WINDOW = (2e6, 6e6)   # Hz, the specification's bandwidth limits


@dataclasses.dataclass(frozen=True)
class Case:
    value:      float
    band:       int
    vlock:      float       # V, None when the band cannot reach 4.0 GHz
    fb_phase:   float = None


# ------------------------------------------------------------------------------
# Pickers
# ------------------------------------------------------------------------------

def _checked(cases):
    cases = list(cases)
    if not cases:
        raise ModelError("no case to pick a worst from")
    for case in cases:
        if isinstance(case.value, bool) or not isinstance(case.value, (int, float)) \
                or math.isnan(case.value):
            raise ModelError(f"band {case.band} has no usable value ({case.value!r})")
    return cases


def lowest(cases):
    return min(_checked(cases), key=lambda case: case.value)


def highest(cases):
    return max(_checked(cases), key=lambda case: case.value)


def nearest_edge(cases, low, high):
    """The case with the least margin to either end of [low, high], by ratio."""
    def margin(case):
        if case.value <= 0:
            return -math.inf
        return min(math.log(case.value / low), math.log(high / case.value))

    return min(_checked(cases), key=margin)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _reachable(params):
    bands = search_bands(params)
    reachable = [entry for entry in bands if entry.vlock is not None]
    if not reachable:
        raise ModelError(f"no band the search can choose reaches {params.f_target:g} Hz: "
                         f"{[entry.band for entry in bands]}")
    return reachable


def lock_points(params, drifted=()):
    """(band, vlock) of every band the search can choose that reaches 4.0 GHz, and of
    every drifted band, which must reach it."""
    points = [(entry.band, entry.vlock) for entry in _reachable(params)]
    for band in drifted:
        vlock = params.lock_voltage(band)
        if vlock is None:
            raise ModelError(f"band {band}, chosen at the other end of the temperature range, "
                             f"cannot reach {params.f_target:g} Hz at {params.corner}, so it "
                             "has no bandwidth, phase margin or spur")
        if (band, vlock) not in points:
            points.append((band, vlock))
    return points


def _at(params, frequencies):
    if len(frequencies) != len(params.bands):
        raise ModelError(f"{len(frequencies)} frequencies for {len(params.bands)} bands")
    bands = [dict(band, f=[float(frequency)] * len(VCTRL_POINTS))
             for band, frequency in zip(params.bands, frequencies)]
    return dataclasses.replace(params, bands=bands)


def search_bands_at(params, frequencies, margin=0.0):
    """Bands the search can choose where the bands run at frequencies (Hz, by code) at vhold,
    each known to within margin (Hz)."""
    return [entry.band for entry in search_bands(_at(params, frequencies), margin=margin)]


def search_trials_at(params, frequencies, margin=0.0):
    """Trial codes the search can visit where the bands run at frequencies (Hz, by code)
    at vhold, each known to within margin (Hz)."""
    return search_trials(_at(params, frequencies), margin=margin)


def worst_bandwidth(params, drifted=()):
    cases = [Case(crossover(lock_point(params, band, vlock))[0], band, vlock)
             for band, vlock in lock_points(params, drifted)]
    return nearest_edge(cases, *BANDWIDTH_WINDOW)


def worst_phase_margin(params, drifted=()):
    cases = [Case(crossover(lock_point(params, band, vlock))[1], band, vlock)
             for band, vlock in lock_points(params, drifted)]
    return lowest(cases)


def worst_lock_time(params, fb_phases=None):
    """Cold start, closing on every band the search can choose; a band out of
    reach of 4.0 GHz never settles and gives inf."""
    bands = search_bands(params)
    result = cold_start(params, fb_phases, bands=[entry.band for entry in bands])
    vlock = {entry.band: entry.vlock for entry in bands}
    return Case(result.time, result.band, vlock[result.band], result.fb_phase)


def worst_relock_time(params, fb_phases=None):
    cases = []
    for entry in search_bands(params):
        result = relock(params, entry.band, fb_phases)
        cases.append(Case(result.time, entry.band, entry.vlock, result.fb_phase))
    return highest(cases)


def worst_ref_spur(params, drifted=()):
    return highest(Case(ref_spur_dbc(params, band, vlock), band, vlock)
                   for band, vlock in lock_points(params, drifted))


def corner_figures(params, fb_phases=None, drifted=()):
    """The model's figures of one corner, each with the band and lock voltage that set it.

    drifted holds the bands that the search chooses at the other end of the
    temperature range; bandwidth, phase margin and spur also take each of
    them at its lock voltage here. Raises ModelError where a figure cannot be
    made, such as the spur without a ripple, a corner where no band the search
    can choose reaches 4.0 GHz, or a drifted band that cannot reach it.
    """
    figures = {"search_bands": len(search_bands(params))}
    for name, case, scale in (
            ("bandwidth_mhz", worst_bandwidth(params, drifted), 1e-6),
            ("phase_margin_deg", worst_phase_margin(params, drifted), 1),
            ("lock_time_us", worst_lock_time(params, fb_phases), 1e6),
            ("relock_time_us", worst_relock_time(params, fb_phases), 1e6),
            ("ref_spur_dbc", worst_ref_spur(params, drifted), 1)):
        figures[name] = case.value * scale
        figures[f"{name}_band"] = case.band
        figures[f"{name}_vlock_v"] = math.nan if case.vlock is None else case.vlock
        figures[f"{name}_measured"] = int(params.measured(case.band))
    return figures
