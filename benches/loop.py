#!/usr/bin/env python3
# ==============================================================================
# loop.py                closed-loop lock bench at one corner
# ==============================================================================
"""Loop bench: block measurements, the settling run and the ten-cycle run.

Run by signoff as the command bench 'loop', which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD. Figures are printed as
'name = number'; progress goes to stderr.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spice                                           # noqa: E402
from measure.waveform import (MeasurementError, correction_slope, crossings,  # noqa: E402
                              fit_quadratic, mean_power, pair_edges, read_wrdata, settling,
                              solve_quadratic, trace_back, worst_deviation)
from parts import (BENCH_PARTS, F_TARGET, LOGIC_LOAD, N_DIV, OUTPUT_LOAD, T_REF,  # noqa: E402
                   VCTRL_CENTRE, VCTRL_POINTS, bias_loads, band_logic, choose_band, control,
                   includes, logic, oscillator_run, pump_run, say)

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
PHASE_STEP    = 1e-9        # initial phase error of the settling run (fb lags)
SETTLE_TIME   = 3e-6
PHASE_BAND    = 20e-12      # lock: phase within 20 ps of its final value
PPM_BAND      = 100e-6      # lock: frequency within 100 ppm
HOLD_CYCLES   = 125         # lock must hold over the last 1 us
REF_LEAD      = 100e-12     # ten-cycle run: ref leads fb by about this much
BUFFER_DELAY  = 25e-12      # ref bench buffer delay, first estimate
RELEASE_TIME  = 40e-9       # ten-cycle run: div_rst falls once the oscillator has settled
FIRST_RUN     = 50e-9       # ten-cycle run: length of the run that finds the first fb edge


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
xbias  enable ib_vco ib_cml ib_cp vhold vgate vdd 0 bias
{bias_loads()}
vref   refin 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})
xrefb  refin ref vbench 0 bench_buffer
xpfd   ref fb up upb dn dnb vdd 0 pfd
xcp    up upb dn dnb vctrl c1 vhold pump_en hold ib_cp vdd 0 cp
xlf    vctrl c1 0 lf
xosc   vctrl fb vdd 0 vcodiv_phase fnom={F_TARGET:.6e} f0={f0:.6e} v0={VCTRL_CENTRE}
+      kv={kv:.6e} k2={k2:.6e} cvar={cvar:.6e} delay={delay:.6e} ndiv={N_DIV}
cfb    fb 0 {LOGIC_LOAD}
.ic v(vctrl)={vinit:.4f} v(c1)={vinit:.4f} v(xosc.phase)={phi0:.6f}
.ic v(up)=0 v(dn)=0 v(upb)={{vdd}} v(dnb)={{vdd}}
{control(f'5p {SETTLE_TIME:.6e} 0 100p',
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
    settled_at, final = settling(times, offsets, period_error, PHASE_BAND, PPM_BAND,
                                 HOLD_CYCLES)
    tail = slice(-HOLD_CYCLES, None)
    np.savetxt(os.path.join(folder, "settling_edges.txt"),
               np.column_stack([times, offsets, period_error,
                                np.interp(times, time, data["v(vctrl)"])]),
               header="ref_edge_s fb_offset_s period_error vctrl_v")
    return {"settled_at": settled_at, "final": final,
            "start_error": offsets[0],
            "phase_spread": worst_deviation(offsets[tail], final),
            "ppm_worst": worst_deviation(period_error[tail]) * 1e6,
            "vctrl_end": float(data["v(vctrl)"][-1]),
            "seconds": result["seconds"], "points": result["points"]}


# ------------------------------------------------------------------------------
# Ten-cycle run: every block on transistors, started in lock
# ------------------------------------------------------------------------------

def ten_cycle_deck(code, vlock, ref_source, stop):
    return f"""* every block on transistors, started in lock
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{band_logic(code)}{logic('hold', 0)}{logic('pump_en', 1)}
{logic('os0', 0)}{logic('os1', 0)}
vrst   rst_drv 0 pwl(0 {{vdd}} {RELEASE_TIME:.4e} {{vdd}} {RELEASE_TIME + 50e-12:.4e} 0)
rrst   rst_drv rst 1k
{ref_source}
xrefb  refin ref vbench 0 bench_buffer
xpll   ref fb clk_out enable b0 b1 b2 b3 hold pump_en rst os0 os1 vdd 0 pll
cfb    fb 0 {LOGIC_LOAD}
cout   clk_out 0 {OUTPUT_LOAD}
.ic v(xpll.vctrl)={vlock:.4f} v(xpll.c1)={vlock:.4f} v(xpll.tankp)=0.9 v(xpll.tankn)=0.3
.ic v(xpll.ip)=1.1 v(xpll.in)=0.9
{control(f'2p {stop:.6e} 0 5p',
         ['v(ref)', 'v(fb)', 'v(xpll.tankp)', 'v(xpll.tankn)', 'v(xpll.ip)', 'v(xpll.in)',
          'v(xpll.clk2g)', 'v(xpll.clk1g)', 'v(xpll.c1)', 'v(xpll.vctrl)', 'i(vdd)'])}"""


def divider_delays(time, data, vdd):
    """Median delay of each divider stage, traced back from the fb rising edges."""
    tank = data["v(xpll.tankp)"] - data["v(xpll.tankn)"]
    half = data["v(xpll.ip)"] - data["v(xpll.in)"]
    chain = [crossings(time, data["v(fb)"], vdd / 2, "rise"),
             crossings(time, data["v(xpll.clk1g)"], vdd / 2, "rise"),
             crossings(time, data["v(xpll.clk2g)"], vdd / 2, "rise"),
             crossings(time, half, 0.0, "fall"),
             crossings(time, tank, 0.0, "rise")]
    chain[0] = chain[0][chain[0] > RELEASE_TIME]
    stages = ("div8", "div2tspc", "cml2cmos", "div2cml")
    return {stage: float(np.median(delays)) for stage, delays in zip(stages, trace_back(chain))}


def ten_cycle_runs(folder, header, vdd, code, vlock):
    # The first run finds the first fb edge after the restart; ref stays low
    # and the pfd idle until then, so the second run matches it up to there.
    held = "vref refin 0 0"
    first = spice.run(folder, "ten_cycle_start", ten_cycle_deck(code, vlock, held, FIRST_RUN),
                      header, 30)
    data = read_wrdata(os.path.join(folder, "out.txt"))
    time = data["time"]
    fb = crossings(time, data["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > RELEASE_TIME]
    if len(fb) < 1:
        raise MeasurementError("no fb edge after the divider restart in the first run")
    first_edge = fb[0]
    start = fb[0] - REF_LEAD - BUFFER_DELAY - 25e-12
    stop = fb[0] + 10 * T_REF + 1e-9
    source = (f"vref refin 0 pulse(0 {{vdd}} {start:.6e} 50p 50p "
              f"{T_REF / 2 - 50e-12:.6e} {T_REF:.6e})")
    second = spice.run(folder, "ten_cycle", ten_cycle_deck(code, vlock, source, stop),
                       header, 50)
    data = read_wrdata(os.path.join(folder, "out.txt"))
    time = data["time"]
    ref = crossings(time, data["v(ref)"], vdd / 2, "rise")
    fb = crossings(time, data["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > RELEASE_TIME]
    if len(fb) < 11 or len(ref) < 11:
        raise MeasurementError(f"{len(fb)} fb and {len(ref)} ref edges in the ten-cycle run")
    delays = divider_delays(time, data, vdd)
    lead = pair_edges(ref[:11], fb)
    cycles_window = (ref[0] - T_REF / 2, ref[0] + 10 * T_REF - T_REF / 2)
    fb_edges = np.count_nonzero((fb >= cycles_window[0]) & (fb < cycles_window[1]))
    tank = data["v(xpll.tankp)"] - data["v(xpll.tankn)"]
    cycles = crossings(time, tank, 0.0, "rise")
    total = sum(delays.values())
    period = 1 / F_TARGET
    guard = total + period / 2
    count = np.count_nonzero((cycles >= fb[0] - guard) & (cycles < fb[10] - guard))
    c1 = np.interp([fb[0], fb[10]], time, data["v(xpll.c1)"])
    power = mean_power(time, data["i(vdd)"], vdd, fb[0], fb[10])
    return {"delays": delays, "count": int(count), "fb_edges": int(fb_edges),
            "lead": float(np.mean(lead[:10])), "c1_step": float(c1[1] - c1[0]),
            "first_lead": float(lead[0]), "slope": correction_slope(lead),
            "first_edge_shift": float(fb[0] - first_edge),
            "power": power, "fb_period": float((fb[10] - fb[0]) / 10),
            "seconds": first["seconds"] + second["seconds"],
            "points": first["points"] + second["points"]}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            say(f"loop.py: {name} is not set; run it through signoff (make loop)")
            return 2
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = spice.prepare(os.path.join(os.environ["SIGNOFF_DIR"], "loop"))
    figures = {}

    say("oscillator")
    code, centre, step, _ = choose_band(folder, header)
    points = []
    for vctrl in VCTRL_POINTS:
        run = centre if vctrl == VCTRL_CENTRE else oscillator_run(folder, header, code, vctrl)
        points.append((vctrl, run))
    fit = fit_quadratic([(v, run["f"]) for v, run in points], VCTRL_CENTRE)
    vlock = solve_quadratic(*fit, VCTRL_CENTRE, F_TARGET, 0.3, 0.9)
    cvar = float(np.interp(vlock, [v for v, _ in points], [run["cvctrl"] for _, run in points]))
    figures["band"] = code
    figures["band_step_mhz"] = step / 1e6
    for v, run in points:
        tag = int(round(v * 100))
        figures[f"f0_ghz_{tag}"] = run["f"] / 1e9
        figures[f"cvctrl_pf_{tag}"] = run["cvctrl"] * 1e12
    figures["kv_mhz_per_v"] = fit[1] / 1e6
    figures["vctrl_lock_v"] = vlock
    figures["amplitude_v"] = centre["amplitude"]
    figures["osc_run_s"] = sum(run["seconds"] for _, run in points)

    say("pump")
    currents, r1, pump = pump_run(folder, header, vdd)
    for v, (up, down) in currents.items():
        tag = int(round(v * 100))
        figures[f"icp_up_ua_{tag}"] = up * 1e6
        figures[f"icp_dn_ua_{tag}"] = down * 1e6
        figures[f"mismatch_pct_{tag}"] = 200 * (up - down) / (up + down)
    icp = 0.5 * sum(currents[VCTRL_CENTRE])
    figures["icp_ua"] = icp * 1e6
    figures["r1_kohm"] = r1 / 1e3
    figures["icp_r1_v"] = icp * r1

    say("ten-cycle run")
    ten = ten_cycle_runs(folder, header, vdd, code, vlock)
    delay = sum(ten["delays"].values())
    for stage, value in ten["delays"].items():
        figures[f"delay_ps_{stage}"] = value * 1e12
    figures["divider_delay_ps"] = delay * 1e12

    say("settling run")
    settle = settling_run(folder, header, vdd, fit, cvar, delay, vdd / 2)
    figures["settle_start_error_ps"] = settle["start_error"] * 1e12
    figures["settle_time_us"] = (settle["settled_at"] or SETTLE_TIME) * 1e6
    figures["settle_phase_spread_ps"] = settle["phase_spread"] * 1e12
    figures["settle_ppm_worst"] = settle["ppm_worst"]
    figures["settle_vctrl_end_v"] = settle["vctrl_end"]
    figures["static_phase_error_ps"] = settle["final"] * 1e12
    figures["settle_steps"] = settle["points"]
    figures["settle_run_s"] = settle["seconds"]

    figures["ten_osc_cycles"] = ten["count"]
    figures["ten_fb_edges"] = ten["fb_edges"]
    figures["ten_first_offset_ps"] = ten["first_lead"] * 1e12
    figures["ten_mean_offset_ps"] = ten["lead"] * 1e12
    figures["ten_correction_slope"] = ten["slope"]
    figures["ten_c1_step_mv"] = ten["c1_step"] * 1e3
    figures["ten_fb_period_ns"] = ten["fb_period"] * 1e9
    figures["ten_first_edge_shift_ps"] = ten["first_edge_shift"] * 1e12
    figures["ten_steps"] = ten["points"]
    figures["ten_run_s"] = ten["seconds"]
    figures["power_mw"] = ten["power"] * 1e3

    settled = settle["settled_at"] is not None
    right_count = ten["count"] == N_DIV * 10 and ten["fb_edges"] == 10
    right_sign = (ten["slope"] < 0 and ten["lead"] != 0
                  and np.sign(ten["c1_step"]) == np.sign(ten["lead"]))
    figures["settled"] = int(settled)
    figures["right_count"] = int(right_count)
    figures["right_sign"] = int(right_sign)
    figures["locked"] = int(settled and right_count and right_sign)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError) as error:
        say(f"loop.py: {error}")
        sys.exit(1)
