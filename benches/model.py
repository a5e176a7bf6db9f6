#!/usr/bin/env python3
# ==============================================================================
# model.py               block runs and loop model at one corner
# ==============================================================================
"""Block measurements at one corner and the loop model's figures from them.

Run by signoff as the command bench 'model', which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP.
Figures are printed as 'name = number'; progress goes to stderr.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# This file has the name of the model package, which is still found first
# because the project root leads sys.path. The tests load it as model_bench.
from measure import spice                                                    # noqa: E402
from measure.waveform import MeasurementError                                # noqa: E402
from model.loop import ModelError                                            # noqa: E402
from model.params import ParameterError                                      # noqa: E402
from model.sequence import FIRST_TRIAL, search_bands                         # noqa: E402
from model.worst import corner_figures, search_bands_at, search_trials_at    # noqa: E402
from parts import (BANDS, F_RESOLVED, PLANT_STEP, START_BAND, STARTUP_BAND,  # noqa: E402
                   STARTUP_SETTLED, TAIL_GATE, VCTRL_CENTRE, VCTRL_POINTS, block_runs,
                   boost_offset, check_temperature, complete_bands, divider_block, enable_gate,
                   loop_parameters, measure_oscillator, nearest_code, oscillator_once,
                   oscillator_run, plant_slope, pump_divider_figures, regulation_gains, report,
                   rest_offset, ripple_block, run_bench, say, search_parameters,
                   unset_environment)

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
CAL_TEMPS     = (-40.0, 125.0)   # C, ends of the range at which the band may be chosen


# ------------------------------------------------------------------------------
# Amplitude loop
# ------------------------------------------------------------------------------

def amplitude_gains(folder, header, blocks):
    """The amplitude loop's small-signal state at the start-up band's narrow rest.

    Both time constants come from the transconductances (amp_fast low and high) and
    the plant from two runs either side of the rest, which also give the pushing
    and the swing's slope over the tail gate. The pushing comes from runs at a
    fixed vctrl, because the frequency during the start-up also moves with the
    varactor gates' settling. The boosted rest (amp_start) is where the
    transconductors together give no current, the swing moved from the narrow
    rest along the plant. One short run gives the tail gate's level at enable.
    """
    centre = blocks["centres"][STARTUP_BAND]
    level = centre["tail_gate"]
    place = spice.prepare(os.path.join(folder, "plant"))
    runs = []

    def error_at(gate):
        runs.append(oscillator_once(place, header, STARTUP_BAND, VCTRL_CENTRE, False,
                                    centre["state"], None, gate))
        return runs[-1]["error"]

    slope = plant_slope(error_at, level)
    above, below = runs
    swing = above["amplitude"] - below["amplitude"]
    pushing = (above["f"] - below["f"]) * centre["amplitude"] / swing
    gains = regulation_gains(folder, header, level, slope)

    # the narrow loop's error at the boosted rest, along the plant
    moved = rest_offset(folder, header, level) - boost_offset(folder, header, level)
    boosted = swing / (above["error"] - below["error"]) * moved
    return {"amp_tau_narrow": gains["tau_narrow"], "amp_pushing": pushing,
            "amp_tau_fast": gains["tau_boost"], "amp_start": boosted / centre["amplitude"],
            "swing_slope": swing / (2 * PLANT_STEP), "rest_gate": level,
            "enable_gate": enable_gate(folder, header, float(os.environ["SIGNOFF_VDD"]))}


def boosted_settling(tau_fast, deviation, band=STARTUP_SETTLED):
    """Time for a first-order swing to come within band of its boosted rest from a
    relative deviation, which is at most a swing from zero."""
    start = min(1.0, abs(deviation))
    return tau_fast * math.log(start / band) if start > band else 0.0


def amplitude_state(blocks, gains):
    """The oscillator's start after enable (bias plus the swing within 2 % of its boosted
    rest) and the model's amplitude state, from the small-signal loop.

    The bias and the swing are taken apart, and their sum is an upper bound,
    since the oscillator starts growing before the bias has settled.
    """
    # Boosted settling, first order: the tail gate starts at its enable level
    # L_e and relaxes to its rest L with tau_fast, so the swing is within 2 %
    # of its rest A after
    #   t = tau_fast ln(d / 0.02),   d = min(1, |S (L_e - L)| / A)
    # with S the swing's slope over the tail gate from the plant runs. d is
    # at most 1 because the swing starts from zero.
    rest = blocks["centres"][STARTUP_BAND]["amplitude"]
    deviation = gains["swing_slope"] * (gains["enable_gate"] - gains["rest_gate"]) / rest
    growth = boosted_settling(gains["amp_tau_fast"], deviation)
    say(f"  amplitude: boosted settling {growth * 1e9:.1f} ns from {deviation:+.3f} at enable, "
        f"time constant {gains['amp_tau_fast'] * 1e9:.1f} ns, boosted rest "
        f"{gains['amp_start'] * 100:+.3f} %")
    return {"growth": growth, "bias_start": blocks["start"]["bias"] + growth,
            "amp_start": gains["amp_start"], "amp_tau_fast": gains["amp_tau_fast"],
            "amp_tau_narrow": gains["amp_tau_narrow"], "amp_pushing": gains["amp_pushing"],
            "enable_gate": gains["enable_gate"], "enable_deviation": deviation}


# ------------------------------------------------------------------------------
# Bands chosen at the other temperature ends
# ------------------------------------------------------------------------------

def other_ends(temperature):
    return [end for end in CAL_TEMPS if end != temperature]


def drift_bands(folder, header, params, temperature, centres):
    """Bands that the search chooses at each end of the range other than the corner's own
    temperature, from the trial codes that it visits there, run at vhold.

    vhold is a resistor ratio of the supply, so the corner's own value serves
    at either end. Each trial starts from the corner's run of its band at
    0.6 V, its tail gate moved by the offset of the trial before.
    """
    chosen = {}
    for end in other_ends(temperature):
        say(f"the search's trial bands at vhold, {end:g} C")
        runs = spice.prepare(os.path.join(folder, f"drift_{end:g}c"))
        measured, offset, slope = {}, 0.0, centres[START_BAND]["slope"]
        pending = [FIRST_TRIAL]
        while pending:
            for code in pending:
                warm = centres[code]["state"]
                warm = dict(warm, held=dict(warm["held"], **{
                    TAIL_GATE: warm["held"][TAIL_GATE] + offset}))
                measured[code] = oscillator_run(runs, header, code, params.vhold,
                                                capacitance=False, warm=warm, temperature=end,
                                                slope=slope, far=not measured)
                slope = measured[code]["slope"]
                offset = measured[code]["tail_gate"] - centres[code]["tail_gate"]
            frequencies = scaled_centres(centres, measured)
            pending = sorted(set(search_trials_at(params, frequencies, F_RESOLVED))
                             - set(measured))
        check_temperature(runs, end)
        chosen[end] = search_bands_at(params, frequencies, F_RESOLVED)
        say(f"  the search tries {sorted(measured)} and chooses {chosen[end]} at {end:g} C")
    return chosen


def scaled_centres(centres, measured):
    """Frequency of every band: as measured where it was run, else its corner frequency
    scaled by the ratio of the nearest band run."""
    if not measured:
        raise MeasurementError("no band measured to scale the others from")
    frequencies = []
    for code in BANDS:
        nearest = nearest_code(measured, code)
        frequencies.append(centres[code]["f"] * measured[nearest]["f"] / centres[nearest]["f"])
    return frequencies


def drift_parameters(corner, vdd, blocks):
    """Loop parameters for the band search at the other temperature ends: the bands at
    0.6 V, vhold from the bias run, the rest plan values."""
    table = {code: [run["f"]] * len(VCTRL_POINTS) for code, run in blocks["centres"].items()}
    flags = {code: [vctrl == VCTRL_CENTRE for vctrl in VCTRL_POINTS] for code in table}
    return search_parameters(corner, vdd, float(blocks["start"]["vhold"]), table, flags,
                             "model bench: band search at the other temperature ends")


def drift_figures(params, chosen):
    figures = {}
    for end, bands in chosen.items():
        tag = "cold" if end < 0 else "hot"
        figures[f"{tag}_search_band_low"] = min(bands)
        figures[f"{tag}_search_band_high"] = max(bands)
    drifted = set().union(*chosen.values())
    figures["drift_unreached_bands"] = sum(params.lock_voltage(code) is None for code in drifted)
    return figures


# ------------------------------------------------------------------------------
# Model parameters and figures
# ------------------------------------------------------------------------------

def block_figures(blocks, params, drifted=()):
    figures = {"vhold_v": params.vhold}
    bands = [entry.band for entry in search_bands(params)]
    figures["search_band_low"] = min(bands)
    figures["search_band_high"] = max(bands)
    for code in sorted(set(bands) | set(drifted)):
        tag = f"b{code}"
        figures[f"f_ghz_{tag}"] = params.frequency(code, params.vhold) / 1e9
        vlock = params.lock_voltage(code)
        if vlock is None:
            continue
        figures[f"vlock_v_{tag}"] = vlock
        figures[f"kv_mhz_per_v_{tag}"] = params.kv(code, vlock) / 1e6
        figures[f"cvar_pf_{tag}"] = params.cvar(code, vlock) * 1e12
    figures.update(pump_divider_figures(blocks, params))
    icp = 0.5 * sum(blocks["currents"][VCTRL_CENTRE])
    figures["icp_ua"] = icp * 1e6
    figures["icp_r1_v"] = icp * params.r1
    if params.has_startup:
        start = blocks["start"]
        figures["bias_start_ns"] = params.bias_start * 1e9
        figures["amp_settle_us"] = start["growth"] * 1e6
        figures["amp_enable_gate_v"] = start["enable_gate"]
        figures["amp_enable_pct"] = start["enable_deviation"] * 100
        figures["startup_band"] = STARTUP_BAND
        figures["amp_start_pct"] = params.amp_start * 100
        figures["amp_tau_fast_ns"] = params.amp_tau_fast * 1e9
        figures["amp_tau_narrow_us"] = params.amp_tau_narrow * 1e6
        figures["amp_pushing_mhz"] = params.amp_pushing / 1e6
    figures["reset_pulse_ps"] = params.reset_pulse * 1e12
    if params.ripple is not None:
        figures["pump_gain_ratio"] = params.gain_ratio
        figures["ripple_mv"] = params.ripple["amplitude"] * 1e3
        figures["ripple_offset_ps"] = blocks["ripple"]["offset"] * 1e12
    figures["vmon_low_v"] = params.vmon_low
    figures["vmon_high_v"] = params.vmon_high
    figures["vmon_high_headroom_v"] = params.vdd - params.vmon_high
    return figures


def model_figures(params, drifted=()):
    """Worst bandwidth, phase margin, lock and relock time and spur, each with its band and vlock."""
    found = corner_figures(params, drifted=drifted)
    figures = {}
    for name in ("bandwidth_mhz", "phase_margin_deg", "lock_time_us", "relock_time_us",
                 "ref_spur_dbc"):
        figures[name] = found[name]
        stem = name.rsplit("_", 1)[0]
        figures[f"{stem}_band"] = found[f"{name}_band"]
        figures[f"{stem}_vlock_v"] = found[f"{name}_vlock_v"]
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    if unset_environment("model.py", ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                      "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP")):
        return 2
    if arguments:
        say(f"model.py: unknown arguments {' '.join(arguments)}")
        return 2
    started = monotonic()
    header = os.environ["SIGNOFF_HEADER"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    folder = spice.prepare(os.path.join(os.environ["SIGNOFF_DIR"], "model"))

    # The block runs need no oscillator, so they start at once beside the sweeps.
    pool = ThreadPoolExecutor(max_workers=2)
    fixed = pool.submit(block_runs, folder, header, vdd)
    blocks = measure_oscillator(folder, header, every_band=True)
    blocks.update(fixed.result())
    say("divider")
    divider_block(folder, header, vdd, blocks)

    say("the search's trial bands at the other temperature ends, in the background")
    drift_job = pool.submit(drift_bands, folder, header,
                            drift_parameters(corner, vdd, blocks), temperature,
                            blocks["centres"])
    say("pump gain and ripple")
    ripple_block(folder, header, vdd, blocks)
    complete_bands(folder, header, corner, vdd, blocks)
    chosen = drift_job.result()
    drifted = sorted(set().union(*chosen.values()))
    complete_bands(folder, header, corner, vdd, blocks, drifted)
    say("amplitude loop gains")
    blocks["start"].update(amplitude_state(blocks, amplitude_gains(folder, header, blocks)))
    params = loop_parameters(corner, vdd, blocks)
    params.to_json(os.path.join(os.environ["SIGNOFF_DIR"], "params.json"))
    figures = block_figures(blocks, params, drifted)
    figures.update(drift_figures(params, chosen))

    # A drifted band out of reach of 4.0 GHz stops the model; the block
    # figures are printed first so that the failure can be read.
    say("model")
    try:
        figures.update(model_figures(params, drifted))
    except ModelError:
        report(figures)
        raise
    pool.shutdown()
    figures["model_minutes"] = (monotonic() - started) / 60
    report(figures)
    return 0


if __name__ == "__main__":
    run_bench(lambda: main(sys.argv[1:]), "model.py", (ModelError, ParameterError))
