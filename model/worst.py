# ==============================================================================
# worst.py               worst loop figures over the searchable bands
# ==============================================================================
"""Worst figures of a corner over every band and lock voltage the search can produce."""

import dataclasses
import math

from model.loop import ModelError, crossover, lock_point, ref_spur_dbc
from model.sequence import cold_start, relock, search_bands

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


def worst_bandwidth(params):
    reachable = _reachable(params)
    cases = [Case(crossover(lock_point(params, e.band, e.vlock))[0], e.band, e.vlock)
             for e in reachable]
    return nearest_edge(cases, *BANDWIDTH_WINDOW)


def worst_phase_margin(params):
    reachable = _reachable(params)
    cases = [Case(crossover(lock_point(params, e.band, e.vlock))[1], e.band, e.vlock)
             for e in reachable]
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


def worst_ref_spur(params):
    reachable = _reachable(params)
    return highest(Case(ref_spur_dbc(params, e.band, e.vlock), e.band, e.vlock)
                   for e in reachable)


def corner_figures(params, fb_phases=None):
    """The model's figures of one corner, each with the band and lock voltage that set it.

    Raises ModelError where a figure cannot be made, such as the spur without
    a ripple or a corner where no band the search can choose reaches 4.0 GHz.
    """
    figures = {"search_bands": len(search_bands(params))}
    for name, case, scale in (
            ("bandwidth_mhz", worst_bandwidth(params), 1e-6),
            ("phase_margin_deg", worst_phase_margin(params), 1),
            ("lock_time_us", worst_lock_time(params, fb_phases), 1e6),
            ("relock_time_us", worst_relock_time(params, fb_phases), 1e6),
            ("ref_spur_dbc", worst_ref_spur(params), 1)):
        figures[name] = case.value * scale
        figures[f"{name}_band"] = case.band
        figures[f"{name}_vlock_v"] = math.nan if case.vlock is None else case.vlock
        figures[f"{name}_measured"] = int(params.measured(case.band))
    return figures
