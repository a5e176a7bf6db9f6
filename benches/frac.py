#!/usr/bin/env python3
# ==============================================================================
# frac.py                fractional-N mode from the model and block runs
# ==============================================================================
"""Block runs at one corner for the fractional mode's loop model, and its figures.
At the slow corner the bench also makes the oscillator and pump noise runs and
prints the narrow loop's jitter budget (jitter_ps and its parts).

Run by signoff as the command bench 'frac' of signoff/frac.toml, which sets
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and
SIGNOFF_TEMP. Figures are printed as 'name = number'; progress goes to stderr.
"""

import dataclasses
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import budget                                                               # noqa: E402
from measure import noise, spice                                             # noqa: E402
from measure.waveform import MeasurementError                                # noqa: E402
from model import dsm, narrow                                                # noqa: E402
from model.frac import SPREADS as SPREAD_WIDE                                # noqa: E402
from model.frac import (FracError, FracSettings, SpreadSource, WordSource,    # noqa: E402
                        frac_lock_time, frac_relock_time, lock_voltage, spread_sweep)
from model.loop import ModelError                                            # noqa: E402
from model.params import ParameterError                                      # noqa: E402
from model.sequence import COUNT_CYCLES, FIRST_TRIAL, THRESHOLD, search_bands  # noqa: E402
from model.worst import lock_points, search_bands_at, search_trials_at       # noqa: E402
from fracdiv import path_delay                                               # noqa: E402
from parts import (F_REF, F_RESOLVED, TAIL_GATE, VCTRL_CENTRE, VCTRL_POINTS,  # noqa: E402
                   block_runs, check_temperature, complete_bands, divider_block,
                   loop_parameters, measure_oscillator, nearest_code, oscillator_run,
                   preset_lock, regulation_gains, report, ripple_block, run_bench, say,
                   unset_environment)
from ten_cycle import frac_frequency, frac_ten_cycle_figures, frac_ten_cycle_run  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
BANDS           = range(16)
CAL_TEMPS       = (-40.0, 125.0)    # C, ends of the range at which the band may be chosen
WORDS           = ((3, 32), (0x555555, 32))     # (F, NI) of the cold start and relock
SPREAD          = 0.0025            # down-spread setting, swept from the first word
RUNS            = 2                 # ngspice runs at a time
JITTER_CORNER   = "slow"            # the only corner with noise runs and a jitter figure

# A band not run at the other end takes the drift of the nearest band run.
# Neighbouring bands drifted alike within 0.02 % from typ to either end, so
# a band 1 % from the count boundary cannot change its outcome.
DRIFT_SURE      = 0.01

# The bench runs no start-up from enable. Its cold start takes the bias run's
# start-up and then the limit of the boosted amplitude settling
# (amplitude_settle_us, at most 0.3 us), with the swing at its rest.
AMPLITUDE_BOUND = 0.3e-6


# ------------------------------------------------------------------------------
# Words and targets
# ------------------------------------------------------------------------------

def word_frequency(fraction, ni, f_ref=F_REF):
    """Mean output frequency of a fixed NI.F word with the modulator's dither."""
    return WordSource(fraction, ni).mean * f_ref


def spread_centre(fraction, ni, spread, f_ref=F_REF):
    """Frequency at the centre of the down-spread sweep from NI.F, where the search runs."""
    return SpreadSource(fraction, ni, SPREAD_WIDE[spread], f_ref).mean * f_ref


# ------------------------------------------------------------------------------
# Bands of the fractional targets
# ------------------------------------------------------------------------------

def target_bands(params, targets):
    """Every band the search can end on at any of targets (Hz), its threshold
    following NI + F."""
    found = set()
    for target in targets:
        found.update(entry.band for entry in search_bands(params.shifted(params.f_target / target)))
    return found


def complete_targets(folder, header, corner, vdd, blocks, targets, extra=()):
    """Curves of every band the search can choose at 4.0 GHz and at targets, and of the
    extra bands, measured until that set stops changing."""
    wanted = set(extra)
    for _ in range(len(BANDS)):
        params = complete_bands(folder, header, corner, vdd, blocks, sorted(wanted))
        more = target_bands(params, targets) | set(extra)
        if more <= set(blocks["curves"]):
            return params
        wanted |= more
    raise MeasurementError("the bands of the fractional targets did not settle")


# ------------------------------------------------------------------------------
# Bands chosen at the other temperature ends
# ------------------------------------------------------------------------------

def other_ends(temperature):
    return [end for end in CAL_TEMPS if end != temperature]


def frequencies_at(params, measured):
    """Every band at vhold where the bands in measured ran: the corner's own frequency
    of each, scaled by the ratio of the nearest band run."""
    if not measured:
        raise MeasurementError("no band run to scale the others from")
    frequencies = []
    for code in BANDS:
        nearest = nearest_code(measured, code)
        ratio = measured[nearest]["f"] / params.frequency(nearest, params.vhold)
        frequencies.append(params.frequency(code, params.vhold) * ratio)
    return frequencies


def scaled(frequencies, params, target):
    """Band frequencies as a search at target sees them against its 4.0 GHz threshold."""
    return [f * params.f_target / target for f in frequencies]


def count_boundary(frequency, f_target, margin):
    """True where a trial band at frequency (Hz, as the search at f_target sees it) lies
    within margin of the count that can end either way."""
    never = f_target * (THRESHOLD - 1) / COUNT_CYCLES
    sure = f_target * THRESHOLD / COUNT_CYCLES
    return never - margin <= frequency < sure + margin


def drift_search(folder, header, params, temperature, centres, targets):
    """Bands that the search chooses at each target (Hz) at the other ends of the
    temperature range, run at vhold.

    A trial code is run only where its outcome is in doubt: a band not run
    takes the drift of the nearest band run, and one whose frequency then
    lies more than DRIFT_SURE from the count boundary keeps its outcome.
    Trial codes are shared between the targets, so each is run once an end.
    Each trial starts from the corner's run at 0.6 V of its own band, or of
    the nearest band run, its tail gate moved by the offset of the trial
    before. Returns {end: {target: [bands]}}.
    """
    chosen = {}
    for end in other_ends(temperature):
        say(f"the search's trial bands at vhold, {end:g} C")
        runs = spice.prepare(os.path.join(folder, f"drift_{end:g}c"))
        measured, offset = {}, 0.0
        slope = centres[nearest_code(centres, FIRST_TRIAL)]["slope"]
        pending = [FIRST_TRIAL]
        while pending:
            for code in pending:
                base = centres[nearest_code(centres, code)]
                warm = dict(base["state"], held=dict(base["state"]["held"], **{
                    TAIL_GATE: base["tail_gate"] + offset}))
                measured[code] = oscillator_run(runs, header, code, params.vhold,
                                                capacitance=False, warm=warm, temperature=end,
                                                slope=slope,
                                                far=not measured or code not in centres)
                slope = measured[code]["slope"]
                offset = measured[code]["tail_gate"] - base["tail_gate"]
            frequencies = frequencies_at(params, measured)
            doubtful = set()
            for target in targets:
                seen = scaled(frequencies, params, target)
                doubtful.update(code for code in search_trials_at(params, seen, F_RESOLVED)
                                if count_boundary(seen[code], params.f_target,
                                                  DRIFT_SURE * params.f_target))
            pending = sorted(doubtful - set(measured))
        check_temperature(runs, end)
        chosen[end] = {target: search_bands_at(params, scaled(frequencies, params, target),
                                               F_RESOLVED) for target in targets}
        for target, bands in chosen[end].items():
            say(f"  at {target / 1e9:.4f} GHz the search chooses {bands} at {end:g} C "
                f"after {sorted(measured)}")
    return chosen


def drifted_bands(chosen):
    return sorted({band for by_target in chosen.values() for bands in by_target.values()
                   for band in bands})


# ------------------------------------------------------------------------------
# Block measurements
# ------------------------------------------------------------------------------

def held(task, *arguments):
    """task run while it holds one of the bench's ngspice slots."""
    with budget.slots:
        return task(*arguments)


def measure_blocks(folder, header, corner, vdd, temperature, targets, spread_targets, noisy):
    """LoopParameters of the corner with the curves of every band that the search can
    choose at 4.0 GHz, at targets and, at the other temperature ends, at
    spread_targets, the drift search's outcome and, where noisy, the future of the
    oscillator's noise runs.

    Every ngspice run holds one of RUNS slots. The oscillator runs go in
    folder and the block runs, pump ripple and drift search in folders of their
    own beside them. The noise runs start from the preset band's run and take
    a slot whenever one of the others waits.
    """
    pool = ThreadPoolExecutor(max_workers=1)
    fixed = pool.submit(held, block_runs, folder, header, vdd)
    blocks = held(measure_oscillator, folder, header, False)
    blocks.update(fixed.result())

    oscillator = None
    if noisy:
        code = blocks["preset"]
        _, vlock, _, _ = preset_lock(blocks)
        say(f"oscillator noise at band {code}, {vlock:.3f} V, in the background")
        oscillator = ThreadPoolExecutor(max_workers=1).submit(
            budget.state_runs, spice.prepare(os.path.join(folder, "noise")), code, vlock,
            "traps", blocks["centres"][code]["state"], vdd)

    say("pump gain and ripple, in the background")
    ripple = pool.submit(held, ripple_block, folder, header, vdd, blocks)
    say("divider")
    with budget.slots:
        divider_block(spice.prepare(os.path.join(folder, "divider")), header, vdd, blocks)
        params = loop_parameters(corner, vdd, blocks)

        say("the search's trial bands at the other temperature ends, in the background")
        drift = pool.submit(held, drift_search, folder, header, params, temperature,
                            dict(blocks["centres"]), spread_targets)
        complete_targets(folder, header, corner, vdd, blocks, list(targets) + list(spread_targets))
    ripple.result()
    chosen = drift.result()
    pool.shutdown()
    with budget.slots:
        params = complete_targets(folder, header, corner, vdd, blocks,
                                  list(targets) + list(spread_targets), drifted_bands(chosen))
    return blocks, params, chosen, oscillator


def block_figures(blocks, params, targets, chosen):
    figures = {"vhold_v": params.vhold, "preset_band": blocks["preset"],
               "bands_measured": len(blocks["curves"]), "bands_run": len(blocks["centres"])}
    for target in targets:
        bands = sorted(target_bands(params, [target]))
        tag = f"{target / 1e6:.0f}mhz"
        figures[f"search_band_low_{tag}"] = min(bands)
        figures[f"search_band_high_{tag}"] = max(bands)
    for end, by_target in chosen.items():
        side = "cold" if end < 0 else "hot"
        for target, bands in by_target.items():
            tag = f"{target / 1e6:.0f}mhz"
            figures[f"{side}_search_band_low_{tag}"] = min(bands)
            figures[f"{side}_search_band_high_{tag}"] = max(bands)
    for code in sorted(blocks["curves"]):
        vlock = params.lock_voltage(code)
        if vlock is not None:
            figures[f"vlock_v_b{code}"] = vlock
            figures[f"kv_mhz_per_v_b{code}"] = params.kv(code, vlock) / 1e6
    for vctrl, (up, down) in blocks["currents"].items():
        tag = int(round(vctrl * 100))
        figures[f"icp_up_ua_{tag}"] = up * 1e6
        figures[f"icp_dn_ua_{tag}"] = down * 1e6
    figures["pump_gain_ratio"] = params.gain_ratio
    figures["r1_kohm"] = params.r1 / 1e3
    figures["c1_pf"] = params.c1 * 1e12
    figures["c2_pf"] = params.c2 * 1e12
    figures["divider_delay_ps"] = params.divider_delay * 1e12
    figures["reset_pulse_ps"] = params.reset_pulse * 1e12
    figures["vmon_low_v"] = params.vmon_low
    figures["vmon_high_v"] = params.vmon_high
    figures["ripple_mv"] = params.ripple["amplitude"] * 1e3
    return figures


# ------------------------------------------------------------------------------
# Model settings
# ------------------------------------------------------------------------------

def startup_bound(folder, header, blocks):
    """Start-up fields for the cold start without a start-up run: the bias run's time
    plus AMPLITUDE_BOUND, the swing at its rest from there, and the amplitude loop's
    time constants from its small-signal gain at the preset band."""
    centre = blocks["centres"][blocks["preset"]]
    gains = regulation_gains(folder, header, centre["tail_gate"], centre["slope"])
    return {"bias_start": blocks["start"]["bias"] + AMPLITUDE_BOUND, "amp_start": 0.0,
            "amp_tau_fast": gains["tau_boost"], "amp_tau_narrow": gains["tau_narrow"],
            "amp_pushing": 0.0}


STARTUP_NOTE = ("no start-up from enable: the bias run's start-up plus 0.3 us for the boosted "
                "swing, then the swing at its rest without pushing; amplitude time constants "
                "from the small-signal loop at the preset band")


def frac_settings(params, settings):
    """The event loop's settings for the narrow loop's, so that both models take the
    same filter, pump and offset."""
    if settings.offset_ratio != 1.0:
        raise ModelError(f"the event loop's offset is the DN current, not "
                         f"{settings.offset_ratio:g} of it")
    return FracSettings.plan(params, icp_scale=settings.pump_ratio,
                             r1x=(settings.r1_ratio - 1) * params.r1,
                             c1x=(settings.c1_ratio - 1) * params.c1,
                             r3=settings.r3_ratio * params.r1,
                             c3=settings.c3 * params.c1 / narrow.C1_NOMINAL,
                             offset_time=settings.offset_time,
                             slip_threshold=settings.slip_threshold,
                             notes=settings.notes)


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------

def keyed(name, case, scale=1.0):
    return {name: case.value * scale, f"{name}_band": case.band, f"{name}_vlock_v": case.vlock,
            f"{name}_c1_low": int(case.c1_low)}


def target_points(params, targets):
    """(band, vctrl) of every band the search can choose at each target (Hz), at its lock
    voltage there and at both edges of the calibration window."""
    points = set()
    for target in targets:
        for band in target_bands(params, [target]):
            points.update((band, edge) for edge in narrow.WINDOW)
            vlock = lock_voltage(params, band, target)
            if vlock is not None:
                points.add((band, vlock))
    return sorted(points)


def margin_cases(params, settings, points):
    """Narrow crossover and phase margin Cases at points, C1 nominal and 10 % low."""
    bandwidths, margins = [], []
    for band, vctrl in points:
        for c1_low in (False, True):
            bandwidth, margin = narrow.crossover(narrow.narrow_point(params, settings, band,
                                                                     vctrl, c1_low))
            bandwidths.append(narrow.Case(bandwidth, band, vctrl, c1_low))
            margins.append(narrow.Case(margin, band, vctrl, c1_low))
    return bandwidths, margins


def loop_figures(params, settings, targets, drifted, sources=None):
    """The narrow model's figures over its lock points at 4.0 GHz, which take the drifted
    bands and the bands of the other targets wherever they reach 4.0 GHz, with the phase
    margin and bandwidth also at each target's own lock points, and the jitter budget
    where sources are given."""
    bands, reach = loop_bands(params, targets, drifted)
    figures = narrow.narrow_figures(params, settings, reach, noise=sources)
    points = set(narrow.narrow_lock_points(params, reach)) | set(target_points(params, targets))
    bandwidths, margins = margin_cases(params, settings, sorted(points))
    figures.update(keyed("bandwidth_mhz", narrow.highest(bandwidths), 1e-6))
    figures["bandwidth_low_mhz"] = narrow.lowest(bandwidths).value * 1e-6
    figures.update(keyed("phase_margin_deg", narrow.lowest(margins)))
    figures["phase_margin_points"] = len(points)
    figures["bands_out_of_reach"] = len(bands) - len(reach)
    unfolded, folded = figures["spur_dbc"], figures["spur_folded_dbc"]
    figures["spur_unfolded_dbc"] = unfolded
    figures["spur_dbc"] = max(unfolded, folded)
    return figures


def worst_time(cases):
    """The case with the longest time; a case that never settled is inf and wins."""
    for case in cases:
        if not isinstance(case["time"], float) or math.isnan(case["time"]):
            raise ModelError(f"no lock time for {case}")
    return max(cases, key=lambda case: (case["time"], case["ni"], case["fraction"],
                                        case["band"]))


def lock_figures(params, fsettings, words):
    """Cold start and relock at every word, worst over the fb phases and over the bands
    the search can choose, with the switch step and the locked run's period error."""
    cold, relock, results = [], [], []
    for fraction, ni in words:
        found = frac_lock_time(params, fraction, ni, settings=fsettings)
        results.append(found)
        cold.append({"time": found.time, "band": found.band, "fb_phase": found.fb_phase,
                     "fraction": fraction, "ni": ni})
        for band in sorted(target_bands(params, [word_frequency(fraction, ni)])):
            found = frac_relock_time(params, band, fraction, ni, settings=fsettings)
            results.append(found)
            relock.append({"time": found.time, "band": band, "fb_phase": found.fb_phase,
                           "fraction": fraction, "ni": ni})
    figures = {}
    for name, cases in (("lock_time", cold), ("relock_time", relock)):
        case = worst_time(cases)
        figures[f"{name}_us"] = case["time"] * 1e6
        figures[f"{name}_band"] = case["band"]
        figures[f"{name}_fb_phase_ns"] = case["fb_phase"] * 1e9
        figures[f"{name}_ni"] = case["ni"]
        figures[f"{name}_f"] = case["fraction"] / dsm.MODULUS
    settled = [result for result in results if math.isfinite(result.time)]
    figures["switch_step_ps"] = max(result.step for result in results) * 1e12
    if settled:
        figures["period_jitter_rms_ppm"] = max(result.jitter_rms for result in settled)
        figures["period_jitter_peak_ppm"] = max(result.jitter_peak for result in settled)
    return figures


def spread_bands(params, word, chosen):
    """Bands of the sweep's centre at this corner and at the other temperature ends."""
    centre = spread_centre(*word, SPREAD)
    bands = target_bands(params, [centre])
    for by_target in chosen.values():
        bands.update(by_target[centre])
    return sorted(bands)


def spread_figures(params, fsettings, word, chosen):
    """Least margin of vctrl to vmon's thresholds over the spread sweep, every lock point
    after drift."""
    cases = []
    for band in spread_bands(params, word, chosen):
        sweep = spread_sweep(params, band, *word, SPREAD, fsettings)
        cases.append((min(sweep.lowest - params.vmon_low, params.vmon_high - sweep.highest),
                      band, sweep))
    if not cases:
        raise ModelError("no band for the spread sweep")
    margin, band, sweep = min(cases, key=lambda case: (case[0], case[1]))
    return {"ssc_margin_mv": margin * 1e3, "ssc_band": band, "ssc_vctrl_low_v": sweep.lowest,
            "ssc_vctrl_high_v": sweep.highest, "ssc_vlock_v": sweep.vlock,
            "ssc_slips": max(case[2].slips for case in cases), "ssc_bands": len(cases)}


# ------------------------------------------------------------------------------
# Jitter budget
# ------------------------------------------------------------------------------

def loop_bands(params, targets, drifted):
    """The drifted bands with the bands of every target, and those of them that reach
    4.0 GHz, which are the narrow model's lock points."""
    bands = sorted(set(drifted).union(*(target_bands(params, [target]) for target in targets)))
    return bands, [band for band in bands if params.lock_voltage(band) is not None]


def pump_spectra(folder, params, bands, vdd):
    """The pump's on and off output noise at the lock voltage of every lock point."""
    duty = params.reset_pulse / params.period
    spectra = {}
    for band, vlock in lock_points(params, bands):
        place = spice.prepare(os.path.join(folder, f"pump_b{band}"))
        spectra[band] = budget.pump_noise(place, vlock, vdd, duty)[1]
    return spectra


def noise_sources(vco, pumps, kelvin):
    """Noise sources of the narrow loop's budget on budget.OFFSETS: the free-running
    oscillator, the reference, the divider bound, and the pump's on and off spectra at
    the full current, each the larger of those at the lock points."""
    if not pumps:
        raise MeasurementError("no pump noise at any lock point")
    on = np.max([spectra[0] for spectra in pumps.values()], axis=0)
    off = np.max([spectra[1] for spectra in pumps.values()], axis=0)
    return {"offsets": budget.OFFSETS, "kelvin": kelvin, "vco": vco,
            "ref": noise.from_dbc(noise.reference_dbc(budget.OFFSETS)),
            "div": budget.DIVIDER_FLOOR, "pump": {"on": on, "off": off}}


def noise_figures(vco, vco_parts, state, pumps):
    """Figures of the noise that the jitter budget used."""
    figures = {}
    for offset, tag in ((100e3, "100khz"), (1e6, "1mhz"), (10e6, "10mhz")):
        figures[f"vco_pn_{tag}_dbc"] = budget.at_offset(vco, offset)
    for part, ssb in vco_parts.items():
        figures[f"vco_pn_1mhz_{part}_dbc"] = budget.at_offset(ssb, 1e6)
    figures.update(budget.regulation_figures(state, ""))
    for band, spectra in sorted(pumps.items()):
        figures[f"pump_on_na_rthz_1mhz_b{band}"] = \
            math.sqrt(np.interp(1e6, budget.OFFSETS, spectra[0])) * 1e9
    return figures


def jitter_sources(folder, params, bands, vdd, oscillator):
    """Sources of the jitter budget and their figures, once the oscillator's noise runs
    are done."""
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    say("pump noise")
    pumps = pump_spectra(folder, params, bands, vdd)
    state = oscillator.result()
    vco, vco_parts = budget.oscillator_noise(state, kelvin)
    return noise_sources(vco, pumps, kelvin), noise_figures(vco, vco_parts, state, pumps)


def model_figures(params, settings, chosen, oscillator, folder, vdd):
    """The model's figures, with the jitter budget where oscillator holds the future of
    the oscillator's noise runs.

    The model holds a slot while it computes, so that it and the ngspice runs
    take at most RUNS cores. The pump runs and the wait for the noise runs
    hold none.
    """
    fsettings = frac_settings(params, settings)
    words = [word_frequency(*word) for word in WORDS]
    drifted = drifted_bands(chosen)
    with budget.slots:
        figures = lock_figures(params, fsettings, WORDS)
        figures.update(spread_figures(params, fsettings, WORDS[0], chosen))
    sources = None
    if oscillator is not None:
        sources, found = jitter_sources(folder, params, loop_bands(params, words, drifted)[1],
                                        vdd, oscillator)
        figures.update(found)
    with budget.slots:
        figures.update(loop_figures(params, settings, words, drifted, sources))
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Fractional path on transistors
# ------------------------------------------------------------------------------

def ten_cycle_band(params, curves, frequency):
    """The band run by the bench whose lock voltage at frequency lies nearest the centre of
    the tuning range, with that voltage."""
    found = [(abs(vctrl - VCTRL_CENTRE), code, vctrl) for code in curves
             for vctrl in [params.lock_voltage(code, frequency)]
             if vctrl is not None and VCTRL_POINTS[0] <= vctrl <= VCTRL_POINTS[-1]]
    if not found:
        raise MeasurementError(f"no band run reaches {frequency / 1e9:.4f} GHz within "
                               f"{VCTRL_POINTS[0]} to {VCTRL_POINTS[-1]} V")
    _, code, vctrl = min(found)
    return code, vctrl


def fractional_path(folder, header, vdd, params, curves, target):
    """The fractional path's delay at target, then the ten-cycle run in fractional mode,
    each in a slot of its own."""
    with budget.slots:
        _, _, delay = path_delay(spice.prepare(os.path.join(folder, "fracdiv")), header, target)
    say(f"  fractional path delay {delay * 1e12:.1f} ps")
    code, vstart = ten_cycle_band(params, curves, frac_frequency())
    nearest = min(VCTRL_POINTS, key=lambda vctrl: abs(vctrl - vstart))
    with budget.slots:
        ten = frac_ten_cycle_run(spice.prepare(os.path.join(folder, "ten_cycle")), header, vdd,
                                 code, vstart, curves[code][nearest]["state"], delay)
    return delay, code, vstart, ten


def main(arguments):
    if unset_environment("frac.py", ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP")):
        return 2
    if arguments:
        say(f"frac.py: unknown arguments {' '.join(arguments)}")
        return 2
    started = monotonic()
    header = os.environ["SIGNOFF_HEADER"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    folder = spice.prepare(os.path.join(os.environ["SIGNOFF_DIR"], "frac"))

    budget.slots = threading.Semaphore(RUNS)
    targets = [word_frequency(*word) for word in WORDS]
    centres = [spread_centre(*WORDS[0], SPREAD)]
    blocks, params, chosen, oscillator = measure_blocks(folder, header, corner, vdd, temperature,
                                                        targets, centres,
                                                        corner == JITTER_CORNER)
    say("the fractional path's delay and the ten-cycle run, in the background")
    path = ThreadPoolExecutor(max_workers=1).submit(
        fractional_path, folder, header, vdd, params, dict(blocks["curves"]), targets[0])
    with budget.slots:
        blocks["start"].update(startup_bound(folder, header, blocks))
    params = loop_parameters(corner, vdd, blocks)
    params = dataclasses.replace(params, notes=f"{params.notes}; {STARTUP_NOTE}")
    params.to_json(os.path.join(os.environ["SIGNOFF_DIR"], "params.json"))
    figures = block_figures(blocks, params, targets + centres, chosen)
    figures["bias_start_ns"] = params.bias_start * 1e9

    # A row that the model cannot make stops the bench; the figures made so
    # far are printed first so that the failure can be read.
    say("model")
    try:
        figures.update(model_figures(params, narrow.NarrowSettings(), chosen, oscillator, folder,
                                     vdd))
    except (ModelError, FracError, MeasurementError):
        report(figures)
        raise
    delay, code, vstart, ten = path.result()
    figures["path_delay_ps"] = delay * 1e12
    figures["ten_band"] = code
    figures["ten_vctrl_v"] = vstart
    figures.update(frac_ten_cycle_figures(ten))
    figures["frac_minutes"] = (monotonic() - started) / 60
    report(figures)
    return 0


if __name__ == "__main__":
    run_bench(lambda: main(sys.argv[1:]), "frac.py", (ModelError, ParameterError, FracError))
