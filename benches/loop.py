#!/usr/bin/env python3
# ==============================================================================
# loop.py                model parameters and closed-loop lock bench
# ==============================================================================
"""Block measurements for the loop model, the settling run and the ten-cycle run.

Run by signoff as the command benches 'model' (with --model: block runs and
the model only) and 'loop', which set SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP. Figures are printed
as 'name = number'; progress goes to stderr.
"""

import glob
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spice                                                    # noqa: E402
from measure.waveform import (MeasurementError, average, crossings, fit_quadratic,  # noqa: E402
                              pair_edges, read_wrdata, solve_quadratic, worst_deviation)
from model.loop import ModelError, edge_errors, step_response                # noqa: E402
from model.loop import overshoot as model_overshoot                          # noqa: E402
from model.loop import settling as model_settling                            # noqa: E402
from model.params import LoopParameters, ParameterError                      # noqa: E402
from model.sequence import FIRST_TRIAL, search_bands                         # noqa: E402
from model.worst import corner_figures, search_bands_at, search_trials_at    # noqa: E402
from parts import (BENCH_PARTS, CLOCK_LOADS, F_REF, F_RESOLVED, F_TARGET,  # noqa: E402
                   GATE_SLOPE, LOGIC_LOAD, N_DIV, PLANT_STEP, T_REF, TAIL_GATE, VCTRL_CENTRE,
                   VCTRL_POINTS, analysis_temperatures, bias_loads, boost_offset, control,
                   enable_gate, held_trend, includes, logic, oscillator_once, oscillator_run,
                   plant_slope, pump_run, read_sweep, nearest_code, regulation_gains, report,
                   rest_offset, run_bench, say, search_parameters, unset_environment,
                   divider_delays, STARTUP_BAND, STARTUP_SETTLED)
from pump import Bench as PumpBench                                          # noqa: E402
from pump import gain_ratio                                                  # noqa: E402
from ten_cycle import ten_cycle_figures, ten_cycle_run                       # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
PHASE_STEP    = 1e-9        # initial phase error of the settling run (fb lags)
SETTLE_TIME   = 2.5e-6      # slow settles by 0.8 us; the final phase is read over the last 1 us
SETTLE_STEP   = 20e-12      # longer steps misplace the pump charge by up to 1.5 fC a cycle
PHASE_BAND    = 20e-12      # lock: phase within 20 ps of its final value
PPM_BAND      = 100e-6      # lock: frequency within 100 ppm
HOLD_CYCLES   = 125         # lock must hold over the last 1 us

BANDS         = range(16)
START_BAND    = 8           # first trial of the band search
ENABLE_AT     = 5e-9        # bias run: enable rises
BIAS_RUN      = 1e-6
BIAS_BAND     = 0.02        # bias running: mirror currents within 2 % of their final values
SETTLE_TAIL   = 100e-9      # bias run: the final values are taken over this
RESTART_AT    = 3e-9        # divider run: div_rst falls
DIVIDER_RUN   = 17e-9
DIVIDER_STEP  = 5e-12
AC_FREQUENCY  = 1e6         # filter capacitances
PUMP_START    = 2e-9        # reset run: first reference edge
# The pulses of the second reference edge match those of the fifth within
# 0.001 ps at typ; only the first edge, from the operating point, differs.
PUMP_EDGE     = 1           # reset run: the reference edge whose pulses are measured
SLIP_PLANNED  = 1e-9        # slip flag threshold, not measured here
CAL_TEMPS     = (-40.0, 125.0)   # C, ends of the range at which the band may be chosen


# ------------------------------------------------------------------------------
# Waveform measurements of the block runs
# ------------------------------------------------------------------------------

def settled_at(time, values, tolerance, tail):
    """Time from which values stay within tolerance of their final value.

    The final value is the mean over the last tail seconds, where every sample
    must already lie within half the tolerance, so that a run too short for
    the values to settle fails.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    last = time >= time[-1] - tail
    if np.count_nonzero(last) < 2 or np.count_nonzero(~last) < 1:
        raise MeasurementError("the waveform is too short for its settling window")
    final = float(np.mean(values[last]))
    if final == 0 or np.max(np.abs(values[last] / final - 1)) > tolerance / 2:
        raise MeasurementError(f"not settled by the end: {np.min(values[last]):.4g} to "
                               f"{np.max(values[last]):.4g}")
    outside = np.nonzero(np.abs(values / final - 1) > tolerance)[0]
    if len(outside) == 0:
        raise MeasurementError("already settled at the start, so no settling time")
    return float(time[outside[-1] + 1])


def restart_edges(time, rst, clock, fb, level):
    """Clock rising edges from rst falling up to the one that raises the first fb edge."""
    release = crossings(time, rst, level, "fall")
    if len(release) != 1:
        raise MeasurementError(f"{len(release)} falling rst edges, one expected")
    fb = crossings(time, fb, level, "rise")
    fb = fb[fb > release[0]]
    if len(fb) == 0:
        raise MeasurementError("no fb edge after the restart")
    clock = crossings(time, clock, level, "rise")
    counted = clock[(clock > release[0]) & (clock < fb[0])]
    if len(counted) == 0:
        raise MeasurementError("no clock edge between the restart and the first fb edge")
    return len(counted)


def pulse_width(time, values, level, high, start, stop):
    """Length of the one pulse of values inside [start, stop], high or low going."""
    lead, trail = ("rise", "fall") if high else ("fall", "rise")
    begins = crossings(time, values, level, lead)
    ends = crossings(time, values, level, trail)
    begins = begins[(begins >= start) & (begins < stop)]
    if len(begins) != 1:
        raise MeasurementError(f"{len(begins)} pulses between {start:g} and {stop:g} s")
    ends = ends[ends > begins[0]]
    if len(ends) == 0 or ends[0] > stop:
        raise MeasurementError(f"the pulse from {begins[0]:g} s does not end by {stop:g} s")
    return float(ends[0] - begins[0])


def subckt_ports(netlist, name):
    """Port names of subcircuit name in a netlist file, continuation lines joined."""
    with open(netlist) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    found = re.findall(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)", text,
                       re.IGNORECASE | re.MULTILINE)
    if not found:
        return None
    return [port for port in found[-1].split() if "=" not in port]


# ------------------------------------------------------------------------------
# Oscillator bands
# ------------------------------------------------------------------------------

def measure_centres(folder, header, vctrl=VCTRL_CENTRE, temperature=None):
    """Every band at vctrl, frequency only, from a cold start of the first trial band.

    Each band starts warm from its neighbour nearer the first trial band,
    with the tail gate along the trend of the two bands before. The bands
    above and below the first run side by side, each in a run folder of its
    own.
    """
    first = oscillator_run(folder, header, START_BAND, vctrl, capacitance=False,
                           temperature=temperature)

    def side(order, name):
        place = spice.prepare(os.path.join(folder, f"centres_{name}"))
        found, warm, before, slope = {START_BAND: first}, first["state"], None, first["slope"]
        for code in order:
            if before is not None:
                warm = dict(warm, held=held_trend(warm["held"], before["held"]))
            found[code] = oscillator_run(place, header, code, vctrl, capacitance=False,
                                         warm=warm, temperature=temperature, slope=slope)
            slope = found[code]["slope"]
            before, warm = found[code - order.step]["state"], found[code]["state"]
        return found

    centres = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(side, range(START_BAND + 1, len(BANDS)), "up"),
                pool.submit(side, range(START_BAND - 1, -1, -1), "down")]
        for job in jobs:
            centres.update(job.result())
    return dict(sorted(centres.items())), first["state"], first["seconds"]


def measure_curve(folder, header, code, warm, slope=GATE_SLOPE, offsets=None):
    """One band at the three vctrl points, with the vctrl capacitance, from the band's
    own run at 0.6 V.

    The 0.6 V point ramps from the tail gate found there. The others search
    from it, moved by offsets (vctrl -> tail gate less that at 0.6 V), those
    of a band measured before, where there is one.
    """
    order = [VCTRL_CENTRE] + [vctrl for vctrl in VCTRL_POINTS if vctrl != VCTRL_CENTRE]
    curve = {}
    for vctrl in order:
        start = warm if vctrl == VCTRL_CENTRE else curve[VCTRL_CENTRE]["state"]
        if offsets and vctrl != VCTRL_CENTRE:
            held = dict(start["held"])
            held[TAIL_GATE] += offsets[vctrl]
            start = dict(start, held=held)
        curve[vctrl] = oscillator_run(folder, header, code, vctrl, warm=start, slope=slope,
                                      settled=vctrl == VCTRL_CENTRE)
        slope = curve[vctrl]["slope"]
    return {vctrl: curve[vctrl] for vctrl in VCTRL_POINTS}


def gate_offsets(curve):
    """Tail gate at each vctrl point less that at 0.6 V, of one measured band."""
    return {vctrl: curve[vctrl]["tail_gate"] - curve[VCTRL_CENTRE]["tail_gate"]
            for vctrl in VCTRL_POINTS}


def preset_band(centres):
    """The band whose 0.6 V frequency lies nearest to 4.0 GHz."""
    return min(centres, key=lambda code: (abs(centres[code]["f"] - F_TARGET), code))


def band_table(centres, curves):
    """f, cvar and the measured flags of every band for the model.

    A band without a curve takes the shape of its nearest measured band, scaled
    to its own 0.6 V frequency, and that band's vctrl capacitance.
    """
    if not curves:
        raise MeasurementError("no band was measured at the three vctrl points")
    bands = []
    for code in BANDS:
        if code not in curves and code not in centres:
            bands.append(unmeasured_band(centres, curves, code))
            continue
        if code in curves:
            curve = curves[code]
            bands.append({"f": [curve[v]["f"] for v in VCTRL_POINTS],
                          "cvar": [curve[v]["cvctrl"] for v in VCTRL_POINTS],
                          "measured": [True] * len(VCTRL_POINTS)})
            continue
        nearest = curves[nearest_code(curves, code)]
        scale = centres[code]["f"] / nearest[VCTRL_CENTRE]["f"]
        bands.append({"f": [nearest[v]["f"] * scale for v in VCTRL_POINTS],
                      "cvar": [nearest[v]["cvctrl"] for v in VCTRL_POINTS],
                      "measured": [v == VCTRL_CENTRE for v in VCTRL_POINTS]})
    return bands


def unmeasured_band(centres, curves, code):
    """A band never run: the nearest curve, scaled by the mean ratio of neighbouring bands
    at 0.6 V once for each code between."""
    measured = sorted(centres)
    if len(measured) < 2:
        raise MeasurementError("two bands at 0.6 V are needed to estimate the others")
    ratio = (centres[measured[-1]]["f"] / centres[measured[0]]["f"]) ** \
        (1 / (measured[-1] - measured[0]))
    nearest = nearest_code(curves, code)
    scale = ratio ** (code - nearest)
    return {"f": [curves[nearest][v]["f"] * scale for v in VCTRL_POINTS],
            "cvar": [curves[nearest][v]["cvctrl"] for v in VCTRL_POINTS],
            "measured": [False] * len(VCTRL_POINTS)}


# ------------------------------------------------------------------------------
# Start-up, divider, filter and window comparator
# ------------------------------------------------------------------------------

def bias_deck():
    return f"""* bias start-up from enable
{includes()}
{BENCH_PARTS}
venable enable_drv 0 pwl(0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + 50e-12:.4e} {{vdd}})
renable enable_drv enable 1k
xbias  enable ib_vco ib_cml ib_cp vhold vamp vgate vdd 0 bias
* mirror inputs of the vco, div2cml and cp
vmvco  ib_vco dvco 0
vmcml  ib_cml dcml 0
xdvco  dvco dvco 0 0 sg13_lv_nmos w=8u l=0.35u ng=2
xdcml  dcml dcml 0 0 sg13_lv_nmos w=10u l=0.5u
xdcp   ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=2u
{control(f'1n {BIAS_RUN:.4e} 0 1n', ['v(enable)', 'i(vmvco)', 'i(vmcml)', 'v(vhold)'])}"""


def start_run(folder, header, vdd):
    """Enable to the bias currents within 2 %, and vhold."""
    result = spice.run(folder, "bias", bias_deck(), header, 5)
    data = read_wrdata(os.path.join(folder, "out.txt"))
    time = data["time"]
    enabled = crossings(time, data["v(enable)"], vdd / 2, "rise")
    if len(enabled) != 1:
        raise MeasurementError(f"{len(enabled)} enable edges in the bias run")
    bias = max(settled_at(time, data[name], BIAS_BAND, SETTLE_TAIL)
               for name in ("i(vmvco)", "i(vmcml)")) - enabled[0]
    vhold = average(time, data["v(vhold)"], time[-1] - SETTLE_TAIL, time[-1])
    say(f"  bias {bias * 1e9:.1f} ns, {result['seconds']:.1f} s")
    return {"bias": bias, "vhold": vhold, "seconds": result["seconds"]}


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


def pfd_instance(name, ref, fb, outputs):
    """The pfd instance line, with its slip flag loaded and cleared when the block has one."""
    ports = subckt_ports(os.environ["SIGNOFF_NETLIST"], "pfd")
    base = ["ref", "fb", "up", "upb", "dn", "dnb", "vdd", "vss"]
    if ports == base:
        return f"{name} {ref} {fb} {outputs} vdd 0 pfd\n"
    if ports == base[:6] + ["slip", "slip_clr"] + base[6:]:
        return (f"{name} {ref} {fb} {outputs} {name}_slip {name}_slip_clr vdd 0 pfd\n"
                f"c{name}_slip {name}_slip 0 {LOGIC_LOAD}\n"
                f"v{name}_clr {name}_clr_drv 0 0\nr{name}_clr {name}_clr_drv {name}_slip_clr 1k\n")
    raise MeasurementError(f"unknown pfd ports: {ports}")


def divider_deck(vdd, amplitude):
    return f"""* divider chain from a tank stand-in to fb, restart and delay
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}
xbias  enable ib_vco ib_cml ib_cp vhold vamp vgate vdd 0 bias
xdvco  ib_vco ib_vco 0 0 sg13_lv_nmos w=10u l=0.5u
xdcp   ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u
* tank at 4.0 GHz with the oscillator's own swing, 100 Ohm a side
vtankp sourcep 0 sin({vdd / 2:.4f} {amplitude / 2:.4f} {F_TARGET:.6e} 0 0 0)
vtankn sourcen 0 sin({vdd / 2:.4f} {amplitude / 2:.4f} {F_TARGET:.6e} 0 0 180)
rtankp sourcep tankp 100
rtankn sourcen tankn 100
xdiv2  tankp tankn ip in qp qn ib_cml vdd 0 div2cml
xbufi  ip in clki vdd 0 cml2cmos
xbufq  qp qn clkq vdd 0 cml2cmos
cclkq  clkq 0 {CLOCK_LOADS[1]}
xtspc  clki clk1g vdd 0 div2tspc
vrst   rst_drv 0 pwl(0 {{vdd}} {RESTART_AT:.4e} {{vdd}} {RESTART_AT + 50e-12:.4e} 0)
rrst   rst_drv rst 1k
xdiv8  clk1g rst fb vdd 0 div8
* fb loads: the first inverter of the pfd's input buffer with its wire, and the controller input
xfbp   fbn fb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xfbn   fbn fb 0 0 sg13_lv_nmos w=0.5u l=0.13u
cfbn   fbn 0 3f
cfbw   fb 0 3f
cfb    fb 0 {LOGIC_LOAD}
.ic v(ip)=1.1 v(in)=0.9
{control(f'1p {DIVIDER_RUN:.4e} 0 {DIVIDER_STEP:.0e}',
         ['v(tankp)', 'v(tankn)', 'v(ip)', 'v(in)', 'v(clki)', 'v(clk1g)', 'v(rst)', 'v(fb)'])}"""


DIVIDER_NODES = {"tankp": "v(tankp)", "tankn": "v(tankn)", "ip": "v(ip)", "in": "v(in)",
                 "clk2g": "v(clki)", "clk1g": "v(clk1g)", "fb": "v(fb)"}


def divider_run(folder, header, vdd, amplitude):
    """Tank-to-fb delay of each stage and the restart, driven at 4.0 GHz with the given swing."""
    result = spice.run(folder, "divider", divider_deck(vdd, amplitude), header, 10)
    data = read_wrdata(os.path.join(folder, "out.txt"))
    time = data["time"]
    delays = divider_delays(time, data, vdd, DIVIDER_NODES, RESTART_AT)
    edges = restart_edges(time, data["v(rst)"], data["v(clk1g)"], data["v(fb)"], vdd / 2)
    say(f"  divider: {sum(delays.values()) * 1e12:.0f} ps, restart {edges} edges, "
        f"{result['seconds']:.1f} s")
    return {"delays": delays, "delay": sum(delays.values()), "restart_edges": edges,
            "seconds": result["seconds"]}


def filter_deck(vdd):
    return f"""* filter capacitances with the pump idle on them
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{logic('pump_en', 1)}{logic('hold', 0)}
xbias  enable ib_vco ib_cml ib_cp vhold vamp vgate vdd 0 bias
{bias_loads()}
vup    up   0 0
vupb   upb  0 {{vdd}}
vdn    dn   0 0
vdnb   dnb  0 {{vdd}}
xcp    up upb dn dnb vctrl c1 vhold pump_en hold ib_cp vdd 0 cp
xlf    vctrl c1 0 lf
vctl   vctrl 0 dc {VCTRL_CENTRE} ac 1
vc1    c1    0 dc {VCTRL_CENTRE} ac 1
.control
set num_threads=1
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let c2 = -imag(i(vctl))/(2*pi*{AC_FREQUENCY:g})
let c1 = -imag(i(vc1))/(2*pi*{AC_FREQUENCY:g})
echo "c2 = $&c2"
echo "c1 = $&c1"
.endc
.end
"""


def filter_run(folder, header, vdd):
    """C1 and C2 as the loop sees them: both filter nodes driven alike, so R1 carries nothing."""
    result = spice.run(folder, "filter", filter_deck(vdd), header, 5, transient=False)
    found = spice.values(result["log"], ["c1", "c2"])
    if not (1e-12 < found["c1"] < 1e-10 and 1e-14 < found["c2"] < 1e-11):
        raise MeasurementError(f"filter capacitances out of range: {found}")
    return found


def vmon_deck():
    return f"""* window comparator thresholds
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}
xvmon  vctrl vlow vhigh enable vdd 0 vmon
clow   vlow  0 {LOGIC_LOAD}
chigh  vhigh 0 {LOGIC_LOAD}
vctl   vctrl 0 0.6
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vctl 0.1 1.1 0.001
wrdata up.txt v(vctrl) v(vlow) v(vhigh)
dc vctl 1.1 0.1 -0.001
wrdata down.txt v(vctrl) v(vlow) v(vhigh)
.endc
.end
"""


def vmon_thresholds(sweeps, vdd):
    """vlow and vhigh thresholds, each the mean of its mid-supply crossing in every sweep."""
    levels = {"low": [], "high": []}
    for data in sweeps:
        sweep = data["v(vctrl)"]
        order = np.argsort(sweep)
        for side in levels:
            output = data[f"v(v{side})"][order]
            found = np.concatenate([crossings(sweep[order], output, vdd / 2, way)
                                    for way in ("rise", "fall")])
            if len(found) != 1:
                raise MeasurementError(f"v{side} crosses mid-supply {len(found)} times in a sweep")
            levels[side].append(float(found[0]))
    if not levels["low"] or levels["low"][0] >= levels["high"][0]:
        raise MeasurementError(f"vmon thresholds missing or out of order: {levels}")
    return {side: float(np.mean(found)) for side, found in levels.items()}


def vmon_run(folder, header, vdd):
    """vlow and vhigh thresholds of the window comparator, from sweeps up and down."""
    spice.run(folder, "vmon", vmon_deck(), header, 5, transient=False)
    return vmon_thresholds([read_sweep(os.path.join(folder, name))
                            for name in ("up.txt", "down.txt")], vdd)


# ------------------------------------------------------------------------------
# Pump and filter in lock
# ------------------------------------------------------------------------------

def reset_deck():
    stop = PUMP_START + (PUMP_EDGE + 0.5) * T_REF
    return f"""* pfd reset pulse, ref and fb together, vctrl held
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{logic('pump_en', 1)}{logic('hold', 0)}
xbias  enable ib_vco ib_cml ib_cp vhold vamp vgate vdd 0 bias
{bias_loads()}
vref   refin 0 pulse(0 {{vdd}} {PUMP_START:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})
xrefb  refin ref vbench 0 clock_driver
vfb    fbin 0 pulse(0 {{vdd}} {PUMP_START:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})
xfbb   fbin fb vbench 0 clock_driver
{pfd_instance('xpfd', 'ref', 'fb', 'up upb dn dnb')}xcp    up upb dn dnb vctrl c1 vhold pump_en hold ib_cp vdd 0 cp
xlf    vctrl c1 0 lf
vctl   vctrl 0 {VCTRL_CENTRE}
{control(f'2p {stop:.6e} 0 10p', ['v(upb)', 'v(dn)'])}"""


def reset_run(folder, header, vdd):
    """Widths of the up and dn pulses that ref and fb edges at the same time give."""
    result = spice.run(folder, "reset", reset_deck(), header, 5)
    data = read_wrdata(os.path.join(folder, "out.txt"))
    time = data["time"]
    start = PUMP_START + (PUMP_EDGE - 0.5) * T_REF
    up = pulse_width(time, data["v(upb)"], vdd / 2, False, start, start + T_REF)
    down = pulse_width(time, data["v(dn)"], vdd / 2, True, start, start + T_REF)
    say(f"  reset pulse: up {up * 1e12:.0f} ps, dn {down * 1e12:.0f} ps, {result['seconds']:.1f} s")
    return {"up": up, "dn": down, "seconds": result["seconds"]}


def ripple_run(folder, header, vdd, cvar, icp):
    """Pump gain near lock and the 125 MHz vctrl ripple in lock at 0.6 V, from the pump
    bench's own runs.

    The gain is the charge slope over the points 10 ps either side of the zero-charge
    offset, as a share of icp. The ripple run then starts at that offset, so the
    gain costs no run of its own.
    """
    bench = PumpBench(os.path.join(folder, "ripple"), header, os.environ["SIGNOFF_NETLIST"],
                      vdd, cvar)
    zero, _, fine = bench.zero_offset()
    ratio = gain_ratio(*zip(*fine), icp)
    found = bench.lock(zero)
    found["gain_ratio"] = ratio
    say(f"  pump gain {ratio:.3f} Icp; ripple {found['ripple_h1'] * 1e3:.3f} mV at "
        f"{found['offset'] * 1e12:.1f} ps, {found['seconds']:.1f} s")
    return found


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
xbias  enable ib_vco ib_cml ib_cp vhold vamp vgate vdd 0 bias
{bias_loads()}
* The reference is vcodiv_phase's own divided edge at phase zero, with no pulse
* source: a pulse's breakpoints stopped this run on falling edges (design failure
* notes of the loop bench).
xrefe  0 ref vbench 0 divided_edge fnom={F_TARGET:.6e} ndiv={N_DIV} delay={delay:.6e}
xpfd   ref fb up upb dn dnb slip slip_clr vdd 0 pfd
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
# Model parameters and figures
# ------------------------------------------------------------------------------

def walk_centres(folder, header):
    """Bands at 0.6 V from the first trial band toward 4.0 GHz, until two neighbours
    bracket it."""
    first = oscillator_run(folder, header, START_BAND, VCTRL_CENTRE, capacitance=False)
    centres, code = {START_BAND: first}, START_BAND
    while True:
        # a higher code switches in more capacitance and runs lower
        step = 1 if centres[code]["f"] > F_TARGET else -1
        if code + step not in BANDS:
            break
        centres[code + step] = oscillator_run(folder, header, code + step, VCTRL_CENTRE,
                                              capacitance=False, warm=centres[code]["state"],
                                              slope=centres[code]["slope"])
        code += step
        if (centres[code]["f"] > F_TARGET) != (centres[code - step]["f"] > F_TARGET):
            break
    return dict(sorted(centres.items())), first["state"], first["seconds"]


def measure_oscillator(folder, header, every_band=True):
    """The bands at 0.6 V, every one or only those walked to 4.0 GHz, and the preset
    band's curve."""
    blocks = {}
    if every_band:
        say("oscillator bands at 0.6 V")
        blocks["centres"], blocks["warm"], blocks["first_seconds"] = \
            measure_centres(folder, header)
    else:
        say("oscillator bands at 0.6 V toward 4.0 GHz")
        blocks["centres"], blocks["warm"], blocks["first_seconds"] = \
            walk_centres(folder, header)
    blocks["preset"] = preset_band(blocks["centres"])
    say(f"band {blocks['preset']} at the three vctrl points")
    preset = blocks["preset"]
    centre = blocks["centres"][preset]
    blocks["curves"] = {preset: measure_curve(folder, header, preset, centre["state"],
                                              centre["slope"])}
    return blocks


def block_runs(folder, header, vdd):
    """Bias, pump, filter, window comparator and pfd reset, which need no oscillator, in a
    run folder of their own."""
    place = spice.prepare(os.path.join(folder, "blocks"))
    blocks = {"start": start_run(place, header, vdd)}
    blocks["currents"], blocks["r1"], _ = pump_run(place, header, vdd)
    blocks["filter"] = filter_run(place, header, vdd)
    blocks["vmon"] = vmon_run(place, header, vdd)
    blocks["reset"] = reset_run(place, header, vdd)
    return blocks


def divider_block(folder, header, vdd, blocks):
    swing = blocks["curves"][blocks["preset"]][VCTRL_CENTRE]["amplitude"]
    blocks["divider"] = divider_run(folder, header, vdd, swing)


def ripple_block(folder, header, vdd, blocks):
    centre = blocks["curves"][blocks["preset"]][VCTRL_CENTRE]["cvctrl"]
    blocks["ripple"] = ripple_run(folder, header, vdd, centre,
                                  min(blocks["currents"][VCTRL_CENTRE]))


def preset_lock(blocks):
    """Quadratic fit of the preset band, its lock voltage and vctrl capacitance there, and
    the start voltage of the ten-cycle run.

    The ten-cycle run integrates the tank with the same steps as the oscillator
    runs, so it starts where their uncorrected frequencies reach 4.0 GHz.
    """
    curve = blocks["curves"][blocks["preset"]]
    fit = fit_quadratic([(v, curve[v]["f"]) for v in VCTRL_POINTS], VCTRL_CENTRE)
    vlock = solve_quadratic(*fit, VCTRL_CENTRE, F_TARGET, 0.3, 0.9)
    cvar = float(np.interp(vlock, VCTRL_POINTS, [curve[v]["cvctrl"] for v in VCTRL_POINTS]))
    simulated = fit_quadratic([(v, curve[v]["f_simulated"]) for v in VCTRL_POINTS], VCTRL_CENTRE)
    vstart = solve_quadratic(*simulated, VCTRL_CENTRE, F_TARGET, 0.3, 0.9)
    return fit, vlock, cvar, vstart


def loop_parameters(corner, vdd, blocks):
    curves = blocks["curves"]
    vmon = blocks["vmon"]
    measured = ", ".join(str(code) for code in sorted(curves))
    notes = [f"band{'s' if len(curves) > 1 else ''} {measured} measured at 0.35, 0.6 and "
             "0.85 V; the others run at 0.6 V take the shape and vctrl capacitance of the "
             "nearest measured band, and a band not run is that band scaled by the mean "
             "step of the bands run"]
    ripple = blocks.get("ripple")
    if ripple is None:
        notes.append("no vctrl ripple and no pump gain")
    else:
        notes += ["vctrl ripple at 0.6 V",
                  "pump gain within 10 ps of the zero-charge offset at 0.6 V, over the "
                  "smaller of the up and down currents there"]
    notes.append("slip threshold as planned, not measured")
    start = blocks["start"]
    names = ("bias_start", "amp_start", "amp_tau_fast", "amp_tau_narrow", "amp_pushing")
    if "amp_start" in start:
        startup = {name: float(start[name]) for name in names}
        notes.append("amplitude state from the small-signal loop at the start-up band, "
                     "with the boosted settling from the tail gate's level at enable")
    else:
        startup = dict.fromkeys(names)
        notes.append("no start-up from enable, so the swing stays at its narrow rest")
    return LoopParameters(
        corner=corner, vdd=vdd, f_ref=F_REF, n_div=N_DIV, vhold=float(start["vhold"]),
        bands=band_table(blocks["centres"], curves),
        icp={"vctrl": list(VCTRL_POINTS),
             "up": [float(blocks["currents"][v][0]) for v in VCTRL_POINTS],
             "dn": [float(blocks["currents"][v][1]) for v in VCTRL_POINTS]},
        r1=float(blocks["r1"]), c1=float(blocks["filter"]["c1"]),
        c2=float(blocks["filter"]["c2"]),
        divider_delay=float(blocks["divider"]["delay"]),
        restart_edges=int(blocks["divider"]["restart_edges"]),
        reset_pulse=float(np.mean([blocks["reset"]["up"], blocks["reset"]["dn"]])),
        vmon_low=float(vmon["low"]), vmon_high=float(vmon["high"]),
        slip_threshold=SLIP_PLANNED,
        ripple=None if ripple is None else {"amplitude": float(ripple["ripple_h1"])},
        notes="; ".join(notes),
        gain_ratio=None if ripple is None else float(ripple["gain_ratio"]), **startup)


def complete_bands(folder, header, corner, vdd, blocks, extra=()):
    """Measure the curves of every band the search can choose and of the extra bands, until
    that set stops changing."""
    for _ in range(len(BANDS)):
        params = loop_parameters(corner, vdd, blocks)
        wanted = [entry.band for entry in search_bands(params)] + list(extra)
        missing = sorted(set(wanted) - set(blocks["curves"]))
        if not missing:
            return params
        for code in missing:
            centres = blocks["centres"]
            if code not in centres:
                say(f"band {code} at 0.6 V")
                near = centres[nearest_code(centres, code)]
                centres[code] = oscillator_run(folder, header, code, VCTRL_CENTRE,
                                               capacitance=False, warm=near["state"],
                                               slope=near["slope"])
            say(f"band {code} at the three vctrl points")
            nearest = blocks["curves"][nearest_code(blocks["curves"], code)]
            blocks["curves"][code] = measure_curve(folder, header, code,
                                                   blocks["centres"][code]["state"],
                                                   nearest[VCTRL_CENTRE]["slope"],
                                                   gate_offsets(nearest))
    raise MeasurementError("the bands of the search did not settle")


# ------------------------------------------------------------------------------
# Bands chosen at the other temperature ends
# ------------------------------------------------------------------------------

def check_temperature(folder, temperature):
    """Every run logged in folder must have been simulated at temperature."""
    logs = sorted(glob.glob(os.path.join(folder, "*.log")))
    if not logs:
        raise MeasurementError(f"no run log in {folder}")
    for path in logs:
        with open(path) as handle:
            found = set(analysis_temperatures(handle.read()))
        if found != {temperature}:
            raise MeasurementError(f"{os.path.basename(path)} ran at {sorted(found)} C, "
                                   f"not {temperature:g} C")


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


def pump_divider_figures(blocks, params):
    figures = {}
    for vctrl, (up, down) in blocks["currents"].items():
        tag = int(round(vctrl * 100))
        figures[f"icp_up_ua_{tag}"] = up * 1e6
        figures[f"icp_dn_ua_{tag}"] = down * 1e6
    figures["r1_kohm"] = params.r1 / 1e3
    figures["c1_pf"] = params.c1 * 1e12
    figures["c2_pf"] = params.c2 * 1e12
    for stage, value in blocks["divider"]["delays"].items():
        figures[f"delay_ps_{stage}"] = value * 1e12
    figures["divider_delay_ps"] = params.divider_delay * 1e12
    figures["restart_edges"] = params.restart_edges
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
    if arguments not in ([], ["--model"]):
        say(f"loop.py: unknown arguments {' '.join(arguments)}; only --model is known")
        return 2
    model_only = arguments == ["--model"]
    started = monotonic()
    header = os.environ["SIGNOFF_HEADER"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    folder = spice.prepare(os.path.join(os.environ["SIGNOFF_DIR"],
                                        "model" if model_only else "loop"))

    # The block runs need no oscillator, so they start at once beside the sweeps.
    pool = ThreadPoolExecutor(max_workers=2)
    fixed = pool.submit(block_runs, folder, header, vdd)
    blocks = measure_oscillator(folder, header, every_band=model_only)
    code = blocks["preset"]
    fit, vlock, cvar, vstart = preset_lock(blocks)
    blocks.update(fixed.result())
    say("divider")
    divider_block(folder, header, vdd, blocks)

    # The ten-cycle run needs only the preset band and the divider, and it is
    # the loop bench's longest run, so it starts now in its own folder.
    if not model_only:
        say("ten-cycle run, in the background")
        params = loop_parameters(corner, vdd, blocks)
        nearest = min(VCTRL_POINTS, key=lambda vctrl: abs(vctrl - vstart))
        ten_job = pool.submit(ten_cycle_run, spice.prepare(os.path.join(folder, "ten_cycle")),
                              header, vdd, code, vstart, blocks["curves"][code][nearest]["state"],
                              blocks["divider"], filter_at(params, code, vstart))
        figures = preset_figures(blocks, params)
    else:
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
