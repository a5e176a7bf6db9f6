#!/usr/bin/env python3
# ==============================================================================
# loop.py                closed-loop lock bench
# ==============================================================================
"""The preset band, the settling run and the ten-cycle run of the loop bench.

Run by signoff as the command bench 'loop', which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP.
Figures are printed as 'name = number'; progress goes to stderr.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spice                                                    # noqa: E402
from measure.waveform import (MeasurementError, crossings, pair_edges, read_wrdata,  # noqa: E402
                              worst_deviation)
from model.loop import ModelError, edge_errors, step_response                # noqa: E402
from model.loop import overshoot as model_overshoot                          # noqa: E402
from model.loop import settling as model_settling                            # noqa: E402
from model.params import ParameterError                                      # noqa: E402
from parts import (BENCH_PARTS, FEEDBACK_SELECTOR, F_TARGET, LOGIC_LOAD, N_DIV, T_REF, VCTRL_CENTRE,  # noqa: E402
                   VCTRL_POINTS, bias_loads, block_runs, control, divider_block, includes,
                   logic, loop_parameters, measure_oscillator, nearest_code, preset_lock,
                   pump_divider_figures, report, run_bench, say, unset_environment)
from ten_cycle import ten_cycle_figures, ten_cycle_run                       # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
PHASE_STEP    = 1e-9        # initial phase error of the settling run (fb lags)
SETTLE_TIME   = 2.0e-6      # slow settles by 0.8 us; the final phase is read over the last 1 us
SETTLE_STEP   = 20e-12      # longer steps misplace the pump charge by up to 1.5 fC a cycle
PHASE_BAND    = 20e-12      # lock: phase within 20 ps of its final value
PPM_BAND      = 100e-6      # lock: frequency within 100 ppm
HOLD_CYCLES   = 125         # lock must hold over the last 1 us


# ------------------------------------------------------------------------------
# Settling run: transistor pfd, pump, filter and bias, phase-domain oscillator
# ------------------------------------------------------------------------------

def settling_deck(fit, cvar, delay, vinit):
    f0, kv, k2 = fit
    phi0 = -PHASE_STEP * F_TARGET
    return f"""* settling run, phase-domain oscillator and divider
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{logic('pump_en', 1)}{logic('hold', 0)}
xbias  enable ib_vco ib_cml ib_cp ib_frac vhold vamp vgate vdd 0 bias
{bias_loads()}
* The reference is vcodiv_phase's own divided edge at phase zero, with no pulse
* source: a pulse's breakpoints stopped this run on falling edges (design failure
* notes of the loop bench).
xrefe  0 ref vbench 0 divided_edge fnom={F_TARGET:.6e} ndiv={N_DIV} delay={delay:.6e}
{FEEDBACK_SELECTOR}xpfd   refd fb_sel up upb dn dnb slip slip_clr vdd 0 pfd
cslip  slip 0 {LOGIC_LOAD}
{logic('slip_clr', 0)}xcp    up upb dn dnb vctrl c1 vhold pump_en hold ib_cp vdd 0 cp
xlf    vctrl c1 0 lf
xosc   vctrl fb vdd 0 vcodiv_phase fnom={F_TARGET:.6e} f0={f0:.6e} v0={VCTRL_CENTRE}
+      kv={kv:.6e} k2={k2:.6e} cvar={cvar:.6e} delay={delay:.6e} ndiv={N_DIV}
.ic v(vctrl)={vinit:.4f} v(c1)={vinit:.4f} v(xosc.phase)={phi0:.6f}
.ic v(up)=0 v(dn)=0 v(upb)={{vdd}} v(dnb)={{vdd}}
{control(f'5p {SETTLE_TIME:.6e} 0 {SETTLE_STEP:.0e}',
         ['v(ref)', 'v(fb)', 'v(vctrl)', 'v(c1)', 'v(xosc.phase)'])}"""


def settling_run(folder, header, vdd, fit, cvar, delay, vinit):
    result = spice.run(folder, "settling", settling_deck(fit, cvar, delay, vinit), header, 25)
    data = read_wrdata(os.path.join(folder, "out.txt"))
    time = data["time"]
    ref = crossings(time, data["v(ref)"], vdd / 2, "rise")
    fb = crossings(time, data["v(fb)"], vdd / 2, "rise")
    ref = ref[ref < time[-1] - T_REF / 2]
    offsets = pair_edges(ref, fb)
    phase = np.interp(ref, time, data["v(xosc.phase)"])
    period_error = np.diff(phase) / N_DIV
    times, offsets = ref[:-1], offsets[:-1]
    settled = model_settling(times, offsets, period_error, start=0.0, phase_band=PHASE_BAND,
                             period_band=PPM_BAND, hold=HOLD_CYCLES)
    settled_at, final = settled.time, settled.final
    tail = slice(-HOLD_CYCLES, None)
    np.savetxt(os.path.join(folder, "settling_edges.txt"),
               np.column_stack([times, offsets, period_error,
                                np.interp(times, time, data["v(vctrl)"])]),
               header="ref_edge_s fb_offset_s period_error vctrl_v")
    return {"settled_at": settled_at, "final": final, "ref": ref, "fb": fb,
            "start_error": offsets[0],
            "phase_spread": worst_deviation(offsets[tail], final),
            "ppm_worst": worst_deviation(period_error[tail]) * 1e6,
            "vctrl_end": float(data["v(vctrl)"][-1]),
            "seconds": result["seconds"], "points": result["points"]}


# ------------------------------------------------------------------------------
# Block figures and the ten-cycle filter
# ------------------------------------------------------------------------------

def filter_at(params, code, vctrl):
    """kv, the filter's capacitances with the varactors and its time constant at vctrl."""
    shunt = params.c2 + params.cvar(code, vctrl)
    return {"kv": params.kv(code, vctrl), "c1": params.c1, "c2": shunt,
            "tau": params.r1 * params.c1 * shunt / (params.c1 + shunt)}


def preset_figures(blocks, params):
    """The loop bench's own block figures: the preset band, pump and divider."""
    code = blocks["preset"]
    curve = blocks["curves"][code]
    centres = blocks["centres"]
    figures = {"vhold_v": params.vhold, "band": code}
    neighbour = nearest_code([other for other in centres if other != code], code)
    figures["band_step_mhz"] = abs(centres[code]["f"] - centres[neighbour]["f"]) / \
        abs(code - neighbour) / 1e6
    for v in VCTRL_POINTS:
        tag = int(round(v * 100))
        figures[f"f0_ghz_{tag}"] = curve[v]["f"] / 1e9
        figures[f"cvctrl_pf_{tag}"] = curve[v]["cvctrl"] * 1e12
    figures["amplitude_v"] = curve[VCTRL_CENTRE]["amplitude"]
    figures.update(pump_divider_figures(blocks, params))
    for v, (up, down) in blocks["currents"].items():
        figures[f"mismatch_pct_{int(round(v * 100))}"] = 200 * (up - down) / (up + down)
    figures["reset_pulse_ps"] = params.reset_pulse * 1e12
    return figures


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def relative_error(model, reference):
    """|model - reference| in percent of reference; both zero agree exactly."""
    if model == reference:
        return 0.0
    if reference == 0:
        return float("inf")
    return 100 * abs(model - reference) / abs(reference)


def agreement(params, band, vinit, ref_edges, fb_edges):
    """Settling time and overshoot of the transistor edges and of the model from the same start."""
    times, offsets, period_errors = edge_errors(ref_edges, fb_edges, params.period)
    if not np.all(np.isfinite(offsets)):
        raise MeasurementError("a reference edge of the settling run has no fb edge")
    measured = model_settling(times, offsets, period_errors)
    if measured.time is None:
        raise MeasurementError("the settling run did not settle by the model's rule")
    response = step_response(params, band, vinit, float(offsets[0]), c1=vinit)
    if response.settling.time is None:
        raise MeasurementError("the model did not settle from the settling run's start")
    found = {"transistor_settling": measured.time, "model_settling": response.settling.time,
             "transistor_overshoot": model_overshoot(offsets, measured.final),
             "model_overshoot": response.overshoot}
    found["settling_error_pct"] = relative_error(found["model_settling"],
                                                 found["transistor_settling"])
    found["overshoot_error_pct"] = relative_error(found["model_overshoot"],
                                                  found["transistor_overshoot"])
    return found


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    if unset_environment("loop.py", ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP")):
        return 2
    if arguments:
        say(f"loop.py: unknown arguments {' '.join(arguments)}")
        return 2
    started = monotonic()
    header = os.environ["SIGNOFF_HEADER"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = spice.prepare(os.path.join(os.environ["SIGNOFF_DIR"], "loop"))

    # The block runs need no oscillator, so they start at once beside the sweeps.
    pool = ThreadPoolExecutor(max_workers=2)
    fixed = pool.submit(block_runs, folder, header, vdd)
    blocks = measure_oscillator(folder, header, every_band=False)
    code = blocks["preset"]
    fit, vlock, cvar, vstart = preset_lock(blocks)
    blocks.update(fixed.result())
    say("divider")
    divider_block(folder, header, vdd, blocks)

    # The ten-cycle run needs only the preset band and the divider, and it is
    # the bench's longest run, so it starts now in its own folder.
    say("ten-cycle run, in the background")
    params = loop_parameters(corner, vdd, blocks)
    nearest = min(VCTRL_POINTS, key=lambda vctrl: abs(vctrl - vstart))
    ten_job = pool.submit(ten_cycle_run, spice.prepare(os.path.join(folder, "ten_cycle")),
                          header, vdd, code, vstart, blocks["curves"][code][nearest]["state"],
                          blocks["divider"], filter_at(params, code, vstart))
    figures = preset_figures(blocks, params)
    figures["kv_mhz_per_v"] = fit[1] / 1e6
    figures["vctrl_lock_v"] = vlock

    say("settling run")
    settle = settling_run(folder, header, vdd, fit, cvar, params.divider_delay, vdd / 2)
    figures["settle_start_error_ps"] = settle["start_error"] * 1e12
    figures["settle_time_us"] = (settle["settled_at"] or SETTLE_TIME) * 1e6
    figures["settle_phase_spread_ps"] = settle["phase_spread"] * 1e12
    figures["settle_ppm_worst"] = settle["ppm_worst"]
    figures["settle_vctrl_end_v"] = settle["vctrl_end"]
    figures["static_phase_error_ps"] = settle["final"] * 1e12
    figures["settle_steps"] = settle["points"]
    figures["settle_run_s"] = settle["seconds"]

    say("model against transistors")
    agreed = agreement(params, code, vdd / 2, settle["ref"], settle["fb"])
    figures["settling_transistor_us"] = agreed["transistor_settling"] * 1e6
    figures["settling_model_us"] = agreed["model_settling"] * 1e6
    figures["overshoot_transistor_pct"] = agreed["transistor_overshoot"] * 100
    figures["overshoot_model_pct"] = agreed["model_overshoot"] * 100
    figures["settling_error_pct"] = agreed["settling_error_pct"]
    figures["overshoot_error_pct"] = agreed["overshoot_error_pct"]

    say("waiting for the ten-cycle run")
    ten = ten_job.result()
    pool.shutdown()
    figures.update(ten_cycle_figures(ten))

    settled = settle["settled_at"] is not None
    right_count, right_sign = figures["right_count"], figures["right_sign"]
    figures["settled"] = int(settled)
    figures["locked"] = int(settled and right_count and right_sign)
    figures["loop_minutes"] = (monotonic() - started) / 60
    report(figures)

    # The same three figures in plain words as the last lines on stderr, for make loop
    say(f"{corner}: {'locked' if figures['locked'] else 'NOT locked'} "
        f"(settling run {'settled' if settled else 'did not settle'}, ten-cycle count "
        f"{'right' if right_count else 'wrong'}, correction sign {'right' if right_sign else 'wrong'})")
    say(f"{corner}: static phase error {figures['static_phase_error_ps']:.1f} ps")
    say(f"{corner}: power {figures['power_mw']:.2f} mW")
    return 0


if __name__ == "__main__":
    run_bench(lambda: main(sys.argv[1:]), "loop.py", (ModelError, ParameterError))
