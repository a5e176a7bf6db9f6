#!/usr/bin/env python3
# ==============================================================================
# parts.py               deck parts and block runs shared by the benches
# ==============================================================================
"""Deck parts, oscillator runs, pump DC runs and the block runs of the loop model,
used by more than one bench."""

import glob
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spice                                           # noqa: E402
from measure.waveform import (MeasurementError, average, crossings, fit_quadratic,  # noqa: E402
                              read_columns, read_wrdata, solve_quadratic, trace_back, window)
from model.params import LoopParameters                             # noqa: E402
from model.sequence import search_bands                             # noqa: E402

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
# A short oscillator run reads a band's frequency to about 1 MHz, so where the
# benches choose bands by the search rule, a band within that of either end of
# the count boundary is taken to end the search either way.
F_RESOLVED    = 1e6
RAMP_MV       = 25          # vctrl ramp for the capacitance
WARM_WINDOWS  = ((4e-9, 10e-9), (10e-9, 18e-9), (18e-9, 26e-9))    # hold, up, down
COLD_SWING    = 0.5         # differential peak guessed for a cold start
COLD_COMMON   = 0.68        # tank common mode guessed for a cold start
COLD_TAIL     = 0.45        # tail gate guessed for a cold start, 0.35 to 0.56 V seen
TNOM          = 27.0        # temperature of the coil values
COIL_LIBRARY  = os.path.join(ROOT, "circuits", "coils.lib")
OSC_STEP      = 5e-12       # largest time step of the oscillator runs
LOGIC_LOAD    = "5f"        # fb into the controller, estimate
FB_WIRE       = "5f"        # div8 output route to the pfd, as in div8
OUTPUT_LOAD   = "100f"      # clock tree input, as planned
CLOCK_LOADS   = ("10f", "16f")   # div2tspc and postdiv inputs with wire, estimated

# The amplitude loop's tail gate, peak hold and replica. A warm start sets
# each to its running level from an earlier run at the corner.
HELD_NODES    = ("xvco.nbias", "xvco.pk", "xvco.rep")
TAIL_GATE     = "xvco.nbias"

# The narrow transconductor charges the tail gate's 61 pF with nanoamperes,
# so in a run of tens of nanoseconds the gate stays within microvolts of
# where the run starts it. Each run starts it at a level, and a secant over
# such runs finds the level at which the transconductor's output current is
# zero, where the loop rests. The error is rep less pk plus the
# transconductor's rest offset at that level, from an operating point of
# the vco at each temperature, because the offset (0.2 to 1.6 mV of pk,
# growing with the gate) would otherwise move the found level by up to
# 2 mV at slow.
GATE_SLOPE    = -2.0        # error over tail gate, first guess
GATE_RESOLVED = 0.6e-3      # V, tail gate distance from the zero that ends a search
GATE_BASE     = 1.5e-3      # V, least step whose secant replaces the slope
GATE_RUNS     = 10          # held runs a search may take
COLD_RUNS     = 12          # the same from a cold start
GATE_RANGE    = (0.2, 0.9)  # V, tail gate levels a search may try
GATE_FAR      = 3e-3        # V, step after which a run has not settled
GATE_STEP     = 20e-3       # V, largest step of a search
GATE_SLOPES   = (-4.0, -0.15)   # secants outside these come from runs not yet settled

# The band search reads only the bands and vhold. The rest of the parameters
# are the plan's values, which the parameter checks need.
PLAN_VALUES = {"icp": {"vctrl": list(VCTRL_POINTS), "up": [150e-6] * 3, "dn": [150e-6] * 3},
               "r1": 13.8e3, "c1": 19e-12, "c2": 0.3e-12, "divider_delay": 0.7e-9,
               "restart_edges": 1, "bias_start": 0.5e-6, "reset_pulse": 200e-12,
               "vmon_low": 0.33, "vmon_high": 0.87, "slip_threshold": 1e-9, "ripple": None,
               "amp_start": 0.0, "amp_tau_fast": 40e-9, "amp_tau_narrow": 8e-6,
               "amp_pushing": 0.0}

# The extracted bank's resistor bodies are nets held to ground by 1e15 Ohm
# alone, on which the ten-cycle run's operating point failed at fast. Every
# deck with the bank shunts each node with 1e12 Ohm (1 pA/V) instead.
BANK_SHUNT    = ".options rshunt=1e12"


def search_parameters(corner, vdd, vhold, table, flags, notes):
    """Loop parameters for the band search alone: table[code] holds a band's frequencies at
    VCTRL_POINTS and flags[code] which of them were measured."""
    bands = [{"f": [float(f) for f in table[code]], "cvar": [0.0] * len(VCTRL_POINTS),
              "measured": list(flags[code])} for code in sorted(table)]
    return LoopParameters(corner=corner, vdd=vdd, f_ref=F_REF, n_div=N_DIV, vhold=vhold,
                          bands=bands, notes=notes, **PLAN_VALUES)


def say(text):
    print(text, file=sys.stderr, flush=True)


DIVIDER_STAGES = ("div8", "div2tspc", "cml2cmos", "div2cml")


def divider_delays(time, data, vdd, nodes, release):
    """Median delay of each divider stage, traced back from the fb rising edges after release."""
    tank = data[nodes["tankp"]] - data[nodes["tankn"]]
    half = data[nodes["ip"]] - data[nodes["in"]]
    chain = [crossings(time, data[nodes["fb"]], vdd / 2, "rise"),
             crossings(time, data[nodes["clk1g"]], vdd / 2, "rise"),
             crossings(time, data[nodes["clk2g"]], vdd / 2, "rise"),
             crossings(time, half, 0.0, "fall"),
             crossings(time, tank, 0.0, "rise")]
    chain[0] = chain[0][chain[0] > release]
    return {stage: float(np.median(delays))
            for stage, delays in zip(DIVIDER_STAGES, trace_back(chain))}


def nearest_code(codes, code):
    """The code of codes nearest to code, the lower one where two are as near."""
    return min(codes, key=lambda other: (abs(other - code), other))


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def unset_environment(script, names):
    """True, after saying which, when signoff has not set one of names."""
    for name in names:
        if not os.environ.get(name):
            say(f"{script}: {name} is not set; run it through signoff")
            return True
    return False


def run_bench(main, script, errors=()):
    """Exit with main()'s status, or with 1 when a run or a measurement fails."""
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError, *errors) as error:
        say(f"{script}: {error}")
        sys.exit(1)


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def includes():
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([f".include {netlist}",
                      f".include {ROOT}/circuits/coils.lib",
                      f".include {ROOT}/circuits/pll.sp",
                      f".include {ROOT}/benches/vcodiv_phase.sp"])


# The reference reaches the pfd from a clock driver like div8's output stage,
# with the same route and controller input. The pfd turns a difference in edge
# time between ref and fb into about half of it in offset, so the reference
# input is specified with edges like fb's.
BENCH_PARTS = f"""
* reference clock driver, div8's output stage with its route and the controller input
.subckt clock_driver in out vdd vss
rs  in  gate 1k
xp1 mid gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn1 mid gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
cw  out vss {FB_WIRE}
cl  out vss {LOGIC_LOAD}
.ends clock_driver

vdd    vdd    0  {{vdd}}
vbench vbench 0  {{vdd}}
"""


def logic(name, level):
    """A controller output driving the IP through 1 kOhm."""
    volts = "{vdd}" if level else "0"
    return f"v{name} {name}_drv 0 {volts}\nr{name} {name}_drv {name} 1k\n"


# ref and fb pass the feedback selector in integer mode, as in the top netlist
FEEDBACK_SELECTOR = f"""xmux   fb fbf ref frac_en div_rst fb_sel refd rsti rstf vdd 0 fbmux
{logic('frac_en', 0)}{logic('fbf', 0)}{logic('div_rst', 0)}* the controller's fb input
cfbc   fb_sel 0 {LOGIC_LOAD}
"""


def band_logic(code):
    return "".join(logic(f"b{bit}", (code >> bit) & 1) for bit in range(4))


def bias_loads():
    """Diode loads standing for the vco, div2cml and div23cml mirror inputs in runs without
    them."""
    return ("xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=10u l=0.5u\n"
            "xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=10u l=0.5u\n"
            "xdfrac ib_frac ib_frac 0 0 sg13_lv_nmos w=2u l=0.5u\n")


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


def subckt_ports(netlist, name):
    """Port names of subcircuit name in a netlist file, continuation lines joined."""
    with open(netlist) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    found = re.findall(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)", text,
                       re.IGNORECASE | re.MULTILINE)
    if not found:
        return None
    return [port for port in found[-1].split() if "=" not in port]


# With div23cml on, the operating point does not converge unless every node has a
# path to ground, because the dynamic nodes of mmd's TSPC cells float while its
# clock is still. 10 GOhm stands for their leakage (0.1 nA at 1 V).
FRACTIONAL_OPTIONS = ".options rshunt=1e10"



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


# ------------------------------------------------------------------------------
# Oscillator runs
# ------------------------------------------------------------------------------

def oscillator_core(code, boost=None, vco_enable="enable"):
    """Bias, core, bank, coils and the divider's CML stage and converters, with enable left to the
    deck and amp_fast low unless boost gives its source."""
    return f"{band_logic(code)}\n" + tank_circuit(
        f"xbank  tankp tankn b0 b1 b2 b3 vdd 0 bank\n{BANK_SHUNT}", boost, vco_enable)


def tank_circuit(bank, boost=None, vco_enable="enable"):
    """The oscillator around the given bank lines, on tankp and tankn, with band bits b0 to b3,
    amp_fast low unless boost gives its source, and the vco on vco_enable."""
    return f"""{boost or logic('amp_fast', 0)}xbias  enable ib_vco ib_cml ib_cp ib_frac vhold vamp vgate vdd 0 bias
xdcp   ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u
xvco   tankp tankn vctrl vgate ptrap ntrap tail ib_vco {vco_enable} amp_fast vhold vamp vdd 0 vco
{bank}
xlt    tankp tankn 0 coil_tank
xltp   ptrap vdd 0 coil_trap_p
xltn   ntrap tail 0 coil_trap_n
xdiv2  tankp tankn ip in qp qn ib_cml vdd 0 div2cml
xbufi  ip in clki vdd 0 cml2cmos
xbufq  qp qn clkq vdd 0 cml2cmos
* postdiv clock input with its wire, estimated
cclkq  clkq 0 {CLOCK_LOADS[1]}
* the fractional prescaler loads the tank in integer mode too, with its tails off
xdiv23 tankp tankn 0 fp fn ib_frac 0 vdd 0 div23cml
"""


def analysis_temperatures(log):
    """Every temperature that ngspice reports an analysis at."""
    found = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
    if not found:
        raise MeasurementError("the log names no analysis temperature")
    return [float(value) for value in found]


def spice_number(token):
    """A SPICE value such as 2.3, 1.0n or 5meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         token.strip().lower())
    if not match:
        raise MeasurementError(f"{token!r} is not a SPICE value")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}[match.group(2)]
    return float(match.group(1)) * scale


def coil_values(library, name, temperature):
    """Series L and R at temperature (C) of coil name in the coil library text, with its
    tc1 and tc2."""
    block = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends", library,
                      re.M | re.S | re.I)
    if not block:
        raise MeasurementError(f"the coil library has no {name} subcircuit")
    elements = {}
    for line in block.group(1).splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() in ("l1", "r1"):
            if len(words) < 4:
                raise MeasurementError(f"{name}: {line.strip()!r} has no value")
            elements[words[0].lower()] = (spice_number(words[3]), words[4:])
    if set(elements) != {"l1", "r1"}:
        raise MeasurementError(f"{name} lacks l1 or r1")
    (inductance, _), (resistance, extra) = elements["l1"], elements["r1"]
    try:
        options = dict(word.lower().split("=", 1) for word in extra)
    except ValueError as error:
        raise MeasurementError(f"{name}: r1 has {' '.join(extra)!r}") from error
    unknown = set(options) - {"tc1", "tc2"}
    if unknown:
        raise MeasurementError(f"{name}: r1 has {', '.join(sorted(unknown))}")
    rise = temperature - TNOM
    scale = 1 + spice_number(options.get("tc1", "0")) * rise \
        + spice_number(options.get("tc2", "0")) * rise ** 2
    if inductance <= 0 or resistance * scale <= 0:
        raise MeasurementError(f"{name}: L {inductance} and R {resistance * scale}")
    return inductance, resistance * scale


def coil_at(temperature, name="coil_tank", library=COIL_LIBRARY):
    """Inductance and series resistance at temperature of a coil of the coil library file."""
    with open(library) as handle:
        return coil_values(handle.read(), name, temperature)


def tank_start(common, swing, frequency, coil, prefix=""):
    """.ic of the tank nodes that starts the coil at the peak current of swing.

    A differential .ic drives its voltage over the coil's series resistance
    at the operating point, so an imbalance of a few hundred millivolts
    starts an amp in the coil and throws the amplitude loop off for tens of
    nanoseconds. Here the imbalance is the one that carries the swing's own
    peak current, a quarter cycle before its voltage peak.
    """
    half = coil_imbalance(swing, frequency, coil)
    return f".ic v({prefix}tankp)={common + half:.4f} v({prefix}tankn)={common - half:.4f}"


def coil_imbalance(swing, frequency, coil):
    """Half the tank voltage that drives the peak coil current of swing through the coil's
    series resistance."""
    inductance, resistance = coil
    return 0.5 * resistance * swing / (2 * np.pi * frequency * inductance)


def held_trend(last, before):
    """HELD_NODES levels one band on from the two bands before, along their trend.

    The tail current the loop needs changes by nearly the same step from one
    band to the next, so the trend starts a band closer to its level than the
    band before does.
    """
    return {node: 2 * last[node] - before[node] for node in last}


def held_start(held, prefix=""):
    """.ic of the HELD_NODES levels of a settled run, empty without them."""
    if not held:
        return ""
    return ".ic " + " ".join(f"v({prefix}{node})={level:.4f}" for node, level in held.items())


def held_levels(data, first, last, prefix=""):
    """Mean of every HELD_NODES voltage between two times."""
    levels = {}
    for node in HELD_NODES:
        name = f"v({prefix}{node})"
        if name not in data:
            raise MeasurementError(f"{name} was not saved")
        levels[node] = average(data["time"], data[name], first, last)
    return levels


def warm_start(warm, temperature=None, prefix=""):
    """.ic lines that start the oscillator near the settled state warm of oscillator_run, at
    temperature or, without one, at the corner's."""
    if temperature is None:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    coil = coil_at(temperature)
    return "\n".join(line for line in (
        tank_start(warm["tank_cm"], warm["swing"], warm["f"], coil, prefix),
        f".ic v({prefix}tail)={warm['tail']:.4f}",
        held_start(warm["held"], prefix)) if line)


def oscillator_deck(code, vctrl, capacitance=True, warm=None, temperature=None, level=None):
    """The oscillator at one band and vctrl with its tail gate started at level; without
    capacitance, a shorter run at constant vctrl.

    warm holds the state of an earlier run at the corner (from oscillator_run),
    which starts this run near its steady state. Without it the tank starts
    from a guessed swing.
    """
    high = vctrl + RAMP_MV / 1000
    (_, start), (_, top), (_, stop) = WARM_WINDOWS
    if capacitance:
        source = f"pwl(0 {vctrl} {start:.4e} {vctrl} {top:.4e} {high} {stop:.4e} {vctrl})"
    else:
        source, stop = f"{vctrl}", start
    if level is None:
        level = COLD_TAIL if warm is None else warm["held"][TAIL_GATE]
    if warm:
        initial = warm_start(dict(warm, held=dict(warm["held"], **{TAIL_GATE: level})),
                             temperature)
    else:
        coil = coil_at(float(os.environ["SIGNOFF_TEMP"]) if temperature is None else temperature)
        initial = (tank_start(COLD_COMMON, COLD_SWING, F_TARGET, coil) +
                   f"\n.ic v({TAIL_GATE})={level:.5f}")
    initial += "\n.ic v(ip)=1.1 v(in)=0.9"
    if temperature is not None:
        initial += f"\n.temp {temperature:g}"
    vectors = ['v(tankp)', 'v(tankn)', 'v(tail)', 'v(vctrl)', 'i(vctl)']
    vectors += [f"v({node})" for node in HELD_NODES]
    return f"""* oscillator at band {code}, vctrl {vctrl} V, tail gate from {level:.4f} V
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{oscillator_core(code)}
* div2tspc clock input with its wire, estimated
cclki  clki 0 {CLOCK_LOADS[0]}
vctl   vctrl 0 {source}
{initial}
{control(f'2p {stop:.4e} 0 {OSC_STEP:.0e}', vectors)}"""


def trap_correction(time, start, stop, frequency):
    """Factor that removes the frequency error of trapezoidal integration from a measured frequency.

    The rule turns an LC resonance at w into (2/h) atan(w h / 2), which is low
    by (w h)^2 / 12 for a step h. The steps inside [start, stop] are weighted by
    their length.
    """
    time = np.asarray(time, dtype=float)
    steps = np.diff(time[(time >= start) & (time <= stop)])
    steps = steps[steps != 0]
    if len(steps) < 2 or np.any(steps < 0):
        raise MeasurementError(f"no usable time steps between {start:g} and {stop:g} s")
    mean_square = np.sum(steps ** 3) / np.sum(steps)
    return 1 / (1 - (2 * np.pi * frequency) ** 2 * mean_square / 12)


def find_tail_gate(run, level, slope=GATE_SLOPE, resolved=GATE_RESOLVED, runs=GATE_RUNS,
                   bounds=GATE_RANGE, base=GATE_BASE, near=True):
    """Tail gate level at which the amplitude loop's error is zero, by a secant.

    run(level) makes one run with the tail gate started at level and returns
    (error, found), the error being loop_error's, which falls as the gate
    rises. Each step takes the secant of the last two runs, or slope where
    there is no second run yet, where the two lie less than base apart, so
    that the error's own scatter of a few tenths of a millivolt would set
    it, or where the secant falls outside GATE_SLOPES, as it can while a run
    from a cold start still settles. No step is longer than GATE_STEP, since
    far from its zero the swing is limited by the core rather than the tail. The search ends at the
    first run whose error, over the slope, puts the zero within resolved of
    its level, and fails after runs runs or on a level outside bounds. A run
    whose start lay more than GATE_FAR from its level still settles, so it
    never ends the search: the first run unless near, and any run after a
    longer step. Two settled runs that lie either side of the zero within
    twice resolved of each other also end it, at the one with the smaller
    error, because the error's scatter can keep either from resolved alone.
    Returns (level, found, slope, runs made).
    """
    low, high = bounds
    points = []
    while len(points) < runs:
        if not low <= level <= high:
            raise MeasurementError(f"the tail gate search left {low:g} to {high:g} V "
                                   f"at {level:.4f} V")
        error, found = run(level)
        if not math.isfinite(error):
            raise MeasurementError(f"no usable loop error at a tail gate of {level:.4f} V")
        settled = near if not points else abs(level - points[-1][0]) <= GATE_FAR
        points.append((level, error, found, settled))
        if len(points) >= 2:
            (first, before, earlier, steady), (last, after) = points[-2], points[-1][:2]
            secant = (after - before) / (last - first) if last != first else 0.0
            if abs(last - first) >= base and GATE_SLOPES[0] <= secant <= GATE_SLOPES[1]:
                slope = secant

            # two settled runs close either side of the zero: the nearer serves
            if settled and steady and before * after <= 0 and abs(last - first) <= 2 * resolved:
                if abs(before) < abs(after):
                    return first, earlier, slope, len(points)
                return last, found, slope, len(points)
        if settled and abs(error / slope) <= resolved:
            return level, found, slope, len(points)
        level -= max(-GATE_STEP, min(GATE_STEP, error / slope))
    raise MeasurementError(f"the tail gate search found no zero in {runs} runs: "
                           + ", ".join(f"{v:.4f} V {e * 1e3:+.2f} mV" for v, e, _, _ in points))


def oscillator_run(folder, header, code, vctrl, capacitance=True, warm=None, temperature=None,
                   slope=GATE_SLOPE, far=False, settled=False):
    """Frequency and amplitude at one band and vctrl, and the vctrl capacitance unless told not to.

    Each run starts the tail gate at a level, and find_tail_gate moves it to
    where the amplitude loop rests, from warm's level or a cold guess. The
    vctrl ramp then runs from that level. Where warm is settled, already this
    point's own rest, the ramp needs no search. The returned state (tank
    common mode, tail voltage, swing, frequency and the HELD_NODES levels at
    the end of the hold window, the tail gate at its start) can start a later
    run warm. runs and wall give the ngspice runs made and their wall time,
    and slope the last secant. A warm start from another temperature is far,
    and its search may take as many runs as a cold start.
    """
    made = []
    start = [warm]
    level = COLD_TAIL if warm is None else warm["held"][TAIL_GATE]

    def once(level):
        found = oscillator_once(folder, header, code, vctrl, False, start[0], temperature, level)
        made.append(found)
        start[0] = found["state"]
        return found["error"], found

    if not (capacitance and settled and warm is not None):
        level, found, slope, _ = find_tail_gate(
            once, level, slope, runs=COLD_RUNS if warm is None or far else GATE_RUNS,
            near=warm is not None and not far)
        found["state"]["held"][TAIL_GATE] = level
    if capacitance:
        found = oscillator_once(folder, header, code, vctrl, True, start[0], temperature, level)
        made.append(found)
    found.update(runs=len(made), wall=sum(each["wall"] for each in made), slope=slope,
                 tail_gate=level)
    return found


def oscillator_once(folder, header, code, vctrl, capacitance, warm, temperature, level):
    name = f"osc_b{code}_v{int(round(vctrl * 1000))}"
    deck = oscillator_deck(code, vctrl, capacitance, warm, temperature, level)
    result = spice.run(folder, name, deck, header, 10)
    data = read_wrdata(os.path.join(folder, "out.txt"))
    time = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    edges = crossings(time, tank, 0.0, "rise")
    windows = WARM_WINDOWS if capacitance else WARM_WINDOWS[:1]
    spans = [edges[(edges >= start) & (edges <= stop)] for start, stop in windows]
    if min(len(span) for span in spans) < 8:
        raise MeasurementError(f"{name}: the oscillator gave {[len(s) for s in spans]} cycles "
                               f"in the {len(windows)} windows")
    hold = spans[0]
    f_simulated = (len(hold) - 1) / (hold[-1] - hold[0])
    f_hold = f_simulated * trap_correction(time, hold[0], hold[-1], f_simulated)
    _, swing = window(time, tank, *windows[0])
    late = hold[-9], hold[-1]
    amplitude = 0.5 * (np.max(swing) - np.min(swing))
    error = loop_error(data, *late, rest_offset(folder, header, level, temperature))
    found = {"f": f_hold, "f_simulated": f_simulated, "cvctrl": None, "amplitude": amplitude,
             "error": error,
             "state": {"tank_cm": average(time, 0.5 * (data["v(tankp)"] + data["v(tankn)"]), *late),
                       "tail": average(time, data["v(tail)"], *late),
                       "swing": amplitude, "f": f_simulated,
                       "held": held_levels(data, *late)},
             "seconds": result["seconds"], "points": result["points"], "wall": result["wall"]}
    say(f"  {name}: {f_hold / 1e9:.4f} GHz, {amplitude:.3f} V, tail gate from {level:.4f} V, "
        f"error {error * 1e3:+.2f} mV" + (", vctrl ramp" if capacitance else "")
        + f", {result['seconds']:.1f} s")
    if not capacitance:
        return found

    # vctrl charge over whole cycles of the ramp up and back down; a steady
    # drift of the bias adds the same to both and drops out
    _, up, down = spans
    current = data["i(vctl)"]
    charge = [-average(time, current, span[0], span[-1]) * (span[-1] - span[0])
              for span in (up, down)]
    volts = [np.diff(np.interp([span[0], span[-1]], time, data["v(vctrl)"]))[0]
             for span in (up, down)]
    found["cvctrl"] = (charge[0] - charge[1]) / (volts[0] - volts[1])
    return found


def loop_error(data, first, last, offset, prefix=""):
    """Mean of rep less pk between two times plus the transconductor's rest offset, which
    is zero where its output current is."""
    names = [f"v({prefix}xvco.rep)", f"v({prefix}xvco.pk)"]
    for name in names:
        if name not in data:
            raise MeasurementError(f"{name} was not saved")
    replica, peak = (average(data["time"], data[name], first, last) for name in names)
    return replica - peak + offset


# ------------------------------------------------------------------------------
# Narrow transconductor at DC
# ------------------------------------------------------------------------------
OFFSET_LEVELS = (0.2, 0.9, 0.01)    # V, tail gate sweep of the offset table
OFFSET_STEP   = 1e-3                # V, pk step for the transconductance
GATE_AC       = 100e3               # Hz, where the tail gate's capacitance is read
PLANT_STEP    = 3e-3                # V, tail gate either side of a found level for the plant

_tables = {}
_tables_lock = threading.Lock()


def vco_at_dc(hold="vhold"):
    """The bias cell with diode loads on its pump and divider outputs, and the vco on it,
    for runs at DC; hold is the net on the bias cell's vhold pin."""
    return f"""xbias  enable ib_vco ib_cml ib_cp ib_frac {hold} vamp vgate vdd 0 bias
xdcp   ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u
xdcml  ib_cml ib_cml 0 0 sg13_lv_nmos w=10u l=0.5u
xvco   tankp tankn vctrl vgate ptrap ntrap tail ib_vco enable amp_fast vhold vamp vdd 0 vco"""


def transconductor_deck(vdd):
    """The vco at DC with pk held by a bench source, swept over the tail gate at pk = rep
    and at pk 1 mV lower, with amp_fast low and high, and the tail gate's capacitance."""
    low, high, step = OFFSET_LEVELS
    return f"""* narrow transconductor output current against the tail gate
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{logic('amp_fast', 0)}
{vco_at_dc()}
vtankp tankp 0 dc {COLD_COMMON}
vtankn tankn 0 dc {COLD_COMMON}
vctl   vctrl 0 dc {VCTRL_CENTRE}
vptrap ptrap 0 dc {{vdd}}
vntrap ntrap 0 dc 0.15
vtail  tail  0 dc 0.15
vpk    xvco.pk 0 dc 0.3
vgate  {TAIL_GATE} 0 dc {COLD_TAIL} ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let replica = v(xvco.rep)
echo "replica = $&replica"
alter vpk dc = $&replica
dc vgate {low} {high} {step}
let balanced = i(vgate)
wrdata offset_balanced.txt balanced
let lower = op1.replica - {OFFSET_STEP}
alter vpk dc = $&lower
dc vgate {low} {high} {step}
let lowered = i(vgate)
wrdata offset_lowered.txt lowered
ac lin 1 {GATE_AC:g} {GATE_AC:g}
let capacitance = abs(imag(i(vgate))) / (2 * pi * {GATE_AC:g})
echo "capacitance = $&capacitance"
alter vamp_fast dc = {vdd}
alter vpk dc = $&op1.replica
dc vgate {low} {high} {step}
let boosted = i(vgate)
wrdata offset_boosted.txt boosted
alter vpk dc = $&dc1.lower
dc vgate {low} {high} {step}
let boosted_lowered = i(vgate)
wrdata offset_boosted_lowered.txt boosted_lowered
.endc
.end
"""


def read_sweep(path):
    """Columns of a wrdata file of a DC sweep, by name."""
    return read_columns(path)


def transconductor_table(folder, header, temperature=None):
    """Tail gate levels, rest offset (pk less rep where the output current is zero) and
    transconductance of the narrow transconductor, the boosted current at pk = rep and
    transconductance, and the tail gate's capacitance at temperature, from one run a
    temperature and header."""
    if temperature is None:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    key = (header, float(temperature))
    with _tables_lock:
        if key not in _tables:
            place = spice.prepare(os.path.join(folder, f"transconductor_{temperature:g}"))
            deck = transconductor_deck(float(os.environ["SIGNOFF_VDD"])).replace(
                "\n.control", f"\n.temp {temperature:g}\n.control", 1)
            result = spice.run(place, "transconductor", deck, header, 5, transient=False)
            names = ("balanced", "lowered", "boosted", "boosted_lowered")
            sweeps = [read_sweep(os.path.join(place, f"offset_{name}.txt")) for name in names]
            for sweep, name in zip(sweeps, names):
                if set(sweep) != {"v-sweep", name}:
                    raise MeasurementError(f"the {name} sweep has columns {sorted(sweep)}")
            levels = sweeps[0]["v-sweep"]
            if len(levels) < 10 or np.any(np.diff(levels) <= 0) or \
                    any(not np.array_equal(levels, sweep["v-sweep"]) for sweep in sweeps):
                raise MeasurementError("the transconductor sweep is short or garbled")
            currents = [sweep[name] for sweep, name in zip(sweeps, names)]
            gm, gm_boost = ((currents[k + 1] - currents[k]) / OFFSET_STEP for k in (0, 2))
            capacitance = spice.values(result["log"], ["capacitance"])["capacitance"]
            _tables[key] = {"level": levels, "balanced": currents[0], "gm": gm,
                            "boosted": currents[2], "gm_boost": gm_boost,
                            "capacitance": capacitance}
        return _tables[key]


def table_value(table, name, level):
    """One column of a transconductor table at a tail gate level inside its sweep."""
    if not table["level"][0] <= level <= table["level"][-1]:
        raise MeasurementError(f"tail gate {level:.4f} V lies outside the transconductor table")
    return float(np.interp(level, table["level"], table[name]))


def plant_slope(run, level, step=PLANT_STEP):
    """The loop error's slope over the tail gate from two runs either side of level.

    run(level) returns the error of one run started there. The secant's own
    slope may come from another point or from the first guess where a
    search ends at its first run, so the loop gains take this one.
    """
    above, below = run(level + step), run(level - step)
    slope = (above - below) / (2 * step)
    if not GATE_SLOPES[0] <= slope <= GATE_SLOPES[1]:
        raise MeasurementError(f"the loop error moves {slope:g} V/V with the tail gate at "
                               f"{level:.4f} V, outside {GATE_SLOPES}")
    return slope


def regulation_gains(folder, header, level, slope, temperature=None):
    """Narrow and boosted transconductance at a tail gate level, the tail gate's
    capacitance, and each loop's crossover and time constant with the plant
    d(rep - pk)/d(gate) = -slope, which the secant measures."""
    table = transconductor_table(folder, header, temperature)
    found = {"capacitance": table["capacitance"]}
    for name, tag in (("gm", "narrow"), ("gm_boost", "boost")):
        gm = table_value(table, name, level)
        rate = -slope * gm / table["capacitance"]
        if not rate > 0:
            raise MeasurementError(f"the {tag} amplitude loop has no gain at a tail gate of "
                                   f"{level:.4f} V: transconductance {gm:g} S, slope {slope:g}")
        found.update({f"gm_{tag}": gm, f"crossover_{tag}": rate / (2 * math.pi),
                      f"tau_{tag}": 1 / rate})
    return found


def rest_offset(folder, header, level, temperature=None):
    """The narrow transconductor's rest offset at a tail gate level, for loop_error."""
    table = transconductor_table(folder, header, temperature)
    gm = table_value(table, "gm", level)
    if not gm > 0:
        raise MeasurementError(f"the narrow transconductor has no gain at {level:.4f} V")
    return table_value(table, "balanced", level) / gm


def boost_offset(folder, header, level, temperature=None):
    """pk less rep at which both transconductors together, amp_fast high, give no current
    at a tail gate level."""
    table = transconductor_table(folder, header, temperature)
    gm = table_value(table, "gm_boost", level)
    if not gm > 0:
        raise MeasurementError(f"the boosted transconductor has no gain at {level:.4f} V")
    return table_value(table, "boosted", level) / gm


# ------------------------------------------------------------------------------
# Start-up run
# ------------------------------------------------------------------------------
STARTUP_BAND    = 8          # the band register's reset code
STARTUP_ENABLE  = 2e-9       # vco enable rises, the bias already running
STARTUP_FALL    = 0.5e-6     # amp_fast falls, as hold falls after the search, here early,
                             # unless a bench gives its corner's fall
STARTUP_AFTER   = 40e-9      # run past the fall
STARTUP_SETTLED = 0.02       # amplitude within this of its boosted rest
STARTUP_WINDOW  = 5e-9       # where the boosted rest and the step are read
STARTUP_FIT     = (0.2, 0.02)   # deviations between which the settling is fitted
STARTUP_KICK    = 50e-15     # charge into tankp at enable, which breaks the tank's symmetry


def startup_deck(code, vctrl, fall=STARTUP_FALL):
    """The core from enable with the bias running and amp_fast high from enable to fall,
    as the controller drives it from enable until hold falls."""
    stop = fall + STARTUP_AFTER
    rise = STARTUP_ENABLE + 50e-12
    width = 50e-12
    sources = (f"vvcoen vcoen_drv 0 pwl(0 0 {STARTUP_ENABLE:.4e} 0 {rise:.4e} {{vdd}})\n"
               "rvcoen vcoen_drv vcoen 1k\n")
    boost = (f"vamp_fast amp_fast_drv 0 pwl(0 0 {STARTUP_ENABLE:.4e} 0 {rise:.4e} {{vdd}} "
             f"{fall:.4e} {{vdd}} {fall + 50e-12:.4e} 0)\nramp_fast amp_fast_drv amp_fast 1k\n")
    kick = f"ikick  0 tankp pulse(0 {STARTUP_KICK / width:.4e} {rise:.4e} 1p 1p {width:.4e})"
    vectors = ["v(tankp)", "v(tankn)", f"v({TAIL_GATE})", "v(xvco.pk)", "v(xvco.rep)"]
    return f"""* oscillator from enable at band {code}, vctrl {vctrl} V, amp_fast as at start-up
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{sources}{oscillator_core(code, boost, "vcoen")}
* div2tspc clock input with its wire, estimated
cclki  clki 0 {CLOCK_LOADS[0]}
vctl   vctrl 0 {vctrl}
{kick}
{control(f'2p {stop:.4e} 0 {OSC_STEP:.0e}', vectors)}"""


def startup_figures(time, tank, rest, fall=STARTUP_FALL):
    """Settling of the swing from enable with amp_fast, and the step when it falls at fall.

    rest is the swing where the narrow loop rests (a run at the level the
    secant finds). Swings are half the peak-to-peak over STARTUP_WINDOW, as
    in the other oscillator runs. The step is the larger, with its sign, of
    the swing just after the fall and the narrow loop's rest, each against
    the boosted swing before the fall, since the narrow loop carries the
    swing from the one to the other over microseconds.
    """
    def swing(start, stop):
        keep = (time >= start) & (time <= stop)
        if np.count_nonzero(keep) < 20:
            raise MeasurementError(f"no samples of the start-up run between {start:g} and {stop:g} s")
        return 0.5 * float(np.ptp(tank[keep]))

    boosted = swing(fall - STARTUP_WINDOW, fall)
    after = swing(time[-1] - STARTUP_WINDOW, time[-1])
    edges = crossings(time, tank, 0.0, "rise")
    edges = edges[edges > STARTUP_ENABLE]
    if len(edges) < 20 or boosted < 0.1:
        raise MeasurementError(f"the core did not start: {len(edges)} cycles, swing {boosted:.3f} V")
    centres = 0.5 * (edges[:-1] + edges[1:])
    swings = np.array([0.5 * float(np.ptp(tank[(time >= a) & (time <= b)]))
                       for a, b in zip(edges[:-1], edges[1:])])
    deviation = swings / boosted - 1
    boosting = centres < fall
    outside = np.nonzero(boosting & (np.abs(deviation) > STARTUP_SETTLED))[0]
    settled = edges[outside[-1] + 1] if len(outside) else edges[0]
    if settled > fall - STARTUP_WINDOW:
        raise MeasurementError(f"the swing had not settled {STARTUP_WINDOW * 1e9:g} ns before "
                               "amp_fast fell")

    # first-order fit of the approach
    high, low = STARTUP_FIT
    fit = boosting & (np.abs(deviation) <= high) & (np.abs(deviation) >= low) & \
        (centres > edges[0] + 2e-9)
    if np.count_nonzero(fit) < 8:
        raise MeasurementError("too few cycles to fit the boosted settling")
    slope = np.polyfit(centres[fit], np.log(np.abs(deviation[fit])), 1)[0]
    if not slope < 0:
        raise MeasurementError("the boosted swing does not approach its rest")
    kick, rested = after / boosted - 1, rest / boosted - 1
    return {"settle": settled - STARTUP_ENABLE, "boosted": boosted, "after": after,
            "rest": rest, "kick": kick, "rested": rested,
            "step": kick if abs(kick) > abs(rested) else rested,
            "tau_fast": -1 / slope, "start": boosted / rest - 1}


def startup_run(folder, header, code=STARTUP_BAND, vctrl=VCTRL_CENTRE, fall=STARTUP_FALL):
    """Time and tank voltage of a run from enable at a band and vctrl with amp_fast falling
    at fall, and its seconds."""
    place = spice.prepare(os.path.join(folder, "startup"))
    result = spice.run(place, f"startup_b{code}", startup_deck(code, vctrl, fall), header, 20)
    data = read_wrdata(os.path.join(place, "out.txt"))
    return data["time"], data["v(tankp)"] - data["v(tankn)"], result["seconds"]


def startup_report(found, code=STARTUP_BAND):
    say(f"  startup_b{code}: within {STARTUP_SETTLED:.0%} {found['settle'] * 1e6:.3f} us after "
        f"enable, {found['boosted']:.3f} V boosted, {found['after']:.3f} V after amp_fast "
        f"falls, {found['rest']:.3f} V at the narrow loop's rest, time constant "
        f"{found['tau_fast'] * 1e9:.1f} ns")


ENABLE_READ     = (2.5e-9, 3.5e-9)   # after enable, where the shared tail gate level is read


def enable_gate_deck():
    """The vco from enable with the bias running, amp_fast low and the tank held at DC, so
    that only the precharge moves the tail gate."""
    rise = STARTUP_ENABLE + 50e-12
    stop = STARTUP_ENABLE + ENABLE_READ[1] + 0.5e-9
    sources = (f"vvcoen vcoen_drv 0 pwl(0 0 {STARTUP_ENABLE:.4e} 0 {rise:.4e} {{vdd}})\n"
               "rvcoen vcoen_drv vcoen 1k\n")
    return f"""* tail gate level at the vco's enable
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{logic('amp_fast', 0)}{sources}xbias  enable ib_vco ib_cml ib_cp ib_frac vhold vamp vgate vdd 0 bias
xdcp   ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u
xdcml  ib_cml ib_cml 0 0 sg13_lv_nmos w=10u l=0.5u
xvco   tankp tankn vctrl vgate ptrap ntrap tail ib_vco vcoen amp_fast vhold vamp vdd 0 vco
vtankp tankp 0 dc {COLD_COMMON}
vtankn tankn 0 dc {COLD_COMMON}
vctl   vctrl 0 dc {VCTRL_CENTRE}
vptrap ptrap 0 dc {{vdd}}
vntrap ntrap 0 dc 0.15
vtail  tail  0 dc 0.15
{control(f'5p {stop:.4e} 0 20p', ['v(vcoen)', f'v({TAIL_GATE})'])}"""


def enable_gate(folder, header, vdd):
    """Tail gate level just after the vco's enable, where the precharge capacitor shares
    its charge with the gate's."""
    place = spice.prepare(os.path.join(folder, "enable"))
    result = spice.run(place, "enable_gate", enable_gate_deck(), header, 5)
    level = enable_gate_level(read_wrdata(os.path.join(place, "out.txt")), vdd)
    say(f"  tail gate at {level:.4f} V after enable, {result['seconds']:.1f} s")
    return level


def enable_gate_level(data, vdd):
    time = data["time"]
    enabled = crossings(time, data["v(vcoen)"], vdd / 2, "rise")
    if len(enabled) != 1:
        raise MeasurementError(f"{len(enabled)} enable edges in the enable run")
    first, last = (enabled[0] + offset for offset in ENABLE_READ)
    if time[-1] < last:
        raise MeasurementError("the enable run ends before its reading window")
    level = average(time, data[f"v({TAIL_GATE})"], first, last)
    if not 0 < level < vdd:
        raise MeasurementError(f"tail gate at {level:.4f} V after enable")
    return level


# ------------------------------------------------------------------------------
# Pump and filter at DC
# ------------------------------------------------------------------------------

def pump_deck(vdd):
    points = " ".join(str(v) for v in VCTRL_POINTS)
    return f"""* pump currents against vctrl, and R1
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}
xbias  enable ib_vco ib_cml ib_cp ib_frac vhold vamp vgate vdd 0 bias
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
# Settings of the block runs
# ------------------------------------------------------------------------------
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


# ------------------------------------------------------------------------------
# Bias start-up, divider, filter and window comparator
# ------------------------------------------------------------------------------

def bias_deck():
    return f"""* bias start-up from enable
{includes()}
{BENCH_PARTS}
venable enable_drv 0 pwl(0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + 50e-12:.4e} {{vdd}})
renable enable_drv enable 1k
xbias  enable ib_vco ib_cml ib_cp ib_frac vhold vamp vgate vdd 0 bias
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


def divider_deck(vdd, amplitude):
    return f"""* divider chain from a tank stand-in to fb, restart and delay
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}
xbias  enable ib_vco ib_cml ib_cp ib_frac vhold vamp vgate vdd 0 bias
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
* fb load: the feedback selector, whose ref side the loop's decks pass as well
xmux   fb 0 0 0 0 fb_sel refd rsti rstf vdd 0 fbmux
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
xbias  enable ib_vco ib_cml ib_cp ib_frac vhold vamp vgate vdd 0 bias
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
xbias  enable ib_vco ib_cml ib_cp ib_frac vhold vamp vgate vdd 0 bias
{bias_loads()}
vref   refin 0 pulse(0 {{vdd}} {PUMP_START:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})
xrefb  refin ref vbench 0 clock_driver
vfb    fbin 0 pulse(0 {{vdd}} {PUMP_START:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})
xfbb   fbin fb vbench 0 clock_driver
{FEEDBACK_SELECTOR}{pfd_instance('xpfd', 'refd', 'fb_sel', 'up upb dn dnb')}xcp    up upb dn dnb vctrl c1 vhold pump_en hold ib_cp vdd 0 cp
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
    # pump.py imports parts, so the pump bench is imported here and not at the top
    from pump import Bench as PumpBench, gain_ratio

    bench = PumpBench(os.path.join(folder, "ripple"), header, os.environ["SIGNOFF_NETLIST"],
                      vdd, cvar, mux=True)
    zero, _, fine = bench.zero_offset()
    ratio = gain_ratio(*zip(*fine), icp)
    found = bench.lock(zero)
    found["gain_ratio"] = ratio
    say(f"  pump gain {ratio:.3f} Icp; ripple {found['ripple_h1'] * 1e3:.3f} mV at "
        f"{found['offset'] * 1e12:.1f} ps, {found['seconds']:.1f} s")
    return found


# ------------------------------------------------------------------------------
# Block runs and loop parameters
# ------------------------------------------------------------------------------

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
