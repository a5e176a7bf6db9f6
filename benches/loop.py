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
from measure.waveform import (MeasurementError, average, correction_slope,  # noqa: E402
                              crossings, fit_quadratic, mean_power, pair_edges,
                              read_wrdata, settling, solve_quadratic, trace_back, window,
                              worst_deviation)

ROOT = spice.ROOT

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
F_TARGET      = 4.0e9       # oscillator frequency in lock
F_REF         = 125e6       # reference
N_DIV         = 32
T_REF         = 1 / F_REF
VCTRL_POINTS  = (0.35, 0.6, 0.85)
VCTRL_CENTRE  = 0.6
RAMP_MV       = 25          # vctrl ramp for the capacitance
OSC_WINDOWS   = ((14e-9, 20e-9), (20e-9, 28e-9), (28e-9, 36e-9))   # hold, up, down
PHASE_STEP    = 1e-9        # initial phase error of the settling run (fb lags)
SETTLE_TIME   = 3e-6
PHASE_BAND    = 20e-12      # lock: phase within 20 ps of its final value
PPM_BAND      = 100e-6      # lock: frequency within 100 ppm
HOLD_CYCLES   = 125         # lock must hold over the last 1 us
REF_LEAD      = 100e-12     # ten-cycle run: ref leads fb by about this much
BUFFER_DELAY  = 25e-12      # ref bench buffer delay, first estimate
RELEASE_TIME  = 40e-9       # ten-cycle run: div_rst falls once the oscillator has settled
FIRST_RUN     = 50e-9       # ten-cycle run: length of the run that finds the first fb edge
LOGIC_LOAD    = "5f"        # fb into the controller, estimate
OUTPUT_LOAD   = "100f"      # clock tree input, as planned
CLOCK_LOADS   = ("10f", "16f")   # div2tspc and postdiv inputs with wire, estimated


def say(text):
    print(text, file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def includes():
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([f".include {netlist}",
                      f".include {ROOT}/circuits/coils.lib",
                      f".include {ROOT}/circuits/bank_wires.sp",
                      f".include {ROOT}/circuits/pll.sp",
                      f".include {ROOT}/benches/vcodiv_phase.sp"])


BENCH_PARTS = """
* bench clock buffer, kit transistors on the bench supply
.subckt bench_buffer in out vdd vss
xp1 mid in  vdd vdd sg13_lv_pmos w=4u l=0.13u
xn1 mid in  vss vss sg13_lv_nmos w=2u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u
.ends bench_buffer

vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}
"""


def logic(name, level):
    """A controller output driving the IP through 1 kOhm."""
    volts = "{vdd}" if level else "0"
    return f"v{name} {name}_drv 0 {volts}\nr{name} {name}_drv {name} 1k\n"


def band_logic(code):
    return "".join(logic(f"b{bit}", (code >> bit) & 1) for bit in range(4))


def bias_loads():
    """Diode loads standing for the vco and div2cml mirror inputs in runs without them."""
    return ("xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=10u l=0.5u\n"
            "xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=10u l=0.5u\n")


def control(tran, vectors, data="out.txt"):
    return f"""
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(vectors)}
tran {tran}
wrdata {data} {' '.join(vectors)}
rusage all
.endc
.end
"""


# ------------------------------------------------------------------------------
# Oscillator runs
# ------------------------------------------------------------------------------

def oscillator_deck(code, vctrl):
    high = vctrl + RAMP_MV / 1000
    (_, start), (_, top), (_, stop) = OSC_WINDOWS
    return f"""* oscillator at band {code}, vctrl {vctrl} V
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{band_logic(code)}
xbias  enable ib_vco ib_cml ib_cp vhold vgate vdd 0 bias
xdcp   ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u
xvco   tankp tankn vctrl vgate ptrap ntrap tail ib_vco vdd 0 vco
xbank  tankp tankn b0 b1 b2 b3 vdd 0 bank
xbankw tankp tankn b0 b1 b2 b3 0 bank_wires
xlt    tankp tankn 0 coil_tank
xltp   ptrap vdd 0 coil_trap_p
xltn   ntrap tail 0 coil_trap_n
xdiv2  tankp tankn ip in qp qn ib_cml vdd 0 div2cml
xbufi  ip in clki vdd 0 cml2cmos
xbufq  qp qn clkq vdd 0 cml2cmos
* div2tspc and postdiv clock inputs with their wires, estimated
cclki  clki 0 {CLOCK_LOADS[0]}
cclkq  clkq 0 {CLOCK_LOADS[1]}
vctl   vctrl 0 pwl(0 {vctrl} {start:.4e} {vctrl} {top:.4e} {high} {stop:.4e} {vctrl})
.ic v(tankp)=0.9 v(tankn)=0.3 v(ip)=1.1 v(in)=0.9
{control(f'2p {stop:.4e} 0 5p', ['v(tankp)', 'v(tankn)', 'v(vctrl)', 'i(vctl)'])}"""


def oscillator_run(folder, header, code, vctrl):
    name = f"osc_b{code}_v{int(round(vctrl * 1000))}"
    result = spice.run(folder, name, oscillator_deck(code, vctrl), header, 10)
    data = read_wrdata(os.path.join(folder, "out.txt"))
    time = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    edges = crossings(time, tank, 0.0, "rise")
    spans = [edges[(edges >= start) & (edges <= stop)] for start, stop in OSC_WINDOWS]
    if min(len(span) for span in spans) < 8:
        raise MeasurementError(f"{name}: the oscillator gave {[len(s) for s in spans]} cycles "
                               "in the three windows")
    hold, up, down = spans
    f_hold = (len(hold) - 1) / (hold[-1] - hold[0])

    # vctrl charge over whole cycles of the ramp up and back down; a steady
    # drift of the bias adds the same to both and drops out
    current = data["i(vctl)"]
    charge = [-average(time, current, span[0], span[-1]) * (span[-1] - span[0])
              for span in (up, down)]
    volts = [np.diff(np.interp([span[0], span[-1]], time, data["v(vctrl)"]))[0]
             for span in (up, down)]
    _, swing = window(time, tank, *OSC_WINDOWS[0])
    say(f"  {name}: {f_hold / 1e9:.4f} GHz, {result['seconds']:.1f} s")
    return {"f": f_hold,
            "cvctrl": (charge[0] - charge[1]) / (volts[0] - volts[1]),
            "amplitude": 0.5 * (np.max(swing) - np.min(swing)),
            "seconds": result["seconds"], "points": result["points"]}


def choose_band(folder, header):
    """Preset band: the code whose 0.6 V frequency lies nearest to 4.0 GHz."""
    runs = {code: oscillator_run(folder, header, code, VCTRL_CENTRE) for code in (7, 8)}
    step = runs[7]["f"] - runs[8]["f"]
    if step <= 0:
        raise MeasurementError(f"band 8 is not below band 7 ({step / 1e6:.1f} MHz)")
    code = int(np.clip(7 + round((runs[7]["f"] - F_TARGET) / step), 0, 15))
    if code not in runs:
        runs[code] = oscillator_run(folder, header, code, VCTRL_CENTRE)
    return code, runs[code], step, runs


# ------------------------------------------------------------------------------
# Pump and filter at DC
# ------------------------------------------------------------------------------

def pump_deck(vdd):
    points = " ".join(str(v) for v in VCTRL_POINTS)
    return f"""* pump currents against vctrl, and R1
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}
xbias  enable ib_vco ib_cml ib_cp vhold vgate vdd 0 bias
{bias_loads()}
vup    up   0 {{vdd}}
vupb   upb  0 0
vdn    dn   0 0
vdnb   dnb  0 {{vdd}}
{logic('pump_en', 1)}{logic('hold', 0)}
xcp    up upb dn dnb vctrl c1 vhold pump_en hold ib_cp vdd 0 cp
vctl   vctrl 0 0.6
vc1    c1    0 0.6
xlf    rtop rbot 0 lf
vrtop  rtop 0 0.6
vrbot  rbot 0 0.5
.options method=trap
.control
set num_threads=1
foreach v {points}
  alter vctl dc = $v
  alter vc1 dc = $v
  alter vup dc = {vdd}
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = {vdd}
  op
  let iu = i(vctl)
  echo "up_$v = $&iu"
  alter vup dc = 0
  alter vupb dc = {vdd}
  alter vdn dc = {vdd}
  alter vdnb dc = 0
  op
  let id = -i(vctl)
  echo "dn_$v = $&id"
end
let r1 = 0.1 / i(vrbot)
echo "r1 = $&r1"
.endc
.end
"""


def pump_run(folder, header, vdd):
    result = spice.run(folder, "pump_dc", pump_deck(vdd), header, 5, transient=False)
    names = [f"{side}_{v}" for v in VCTRL_POINTS for side in ("up", "dn")] + ["r1"]
    found = spice.values(result["log"], names)
    currents = {v: (found[f"up_{v}"], found[f"dn_{v}"]) for v in VCTRL_POINTS}
    for v, (up, down) in currents.items():
        if up <= 0 or down <= 0:
            raise MeasurementError(f"pump current of the wrong sign at {v} V: up {up}, dn {down}")
    return currents, found["r1"], result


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
