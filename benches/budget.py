#!/usr/bin/env python3
# ==============================================================================
# budget.py              jitter budget of the locked loop
# ==============================================================================
"""Jitter and phase-noise budget of the loop at one corner, an estimate.

Run by signoff as the command bench 'budget' (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP set). ngspice has
no periodic noise analysis and its devices are silent in transient, so every
figure combines simulated sensitivities with device noise from .noise runs.
Figures are printed as 'name = number'; progress goes to stderr.
"""

import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import noise, spice                                            # noqa: E402
from measure.waveform import MeasurementError, average, crossings, read_wrdata, window  # noqa: E402
from measure.waveform import frequency as mean_frequency                    # noqa: E402
from model.loop import ModelError, lock_point                              # noqa: E402
from model.params import ParameterError                                    # noqa: E402
from model.sequence import search_bands                                    # noqa: E402
from parts import (BENCH_PARTS, CLOCK_LOADS, COLD_RUNS, F_TARGET, HELD_NODES,  # noqa: E402
                   TAIL_GATE, bias_loads, block_runs, coil_at, complete_bands, control,
                   divider_block, find_tail_gate, held_levels, includes, logic, loop_error,
                   measure_oscillator, oscillator_core, preset_lock, read_sweep, report,
                   rest_offset, ripple_block, run_bench, say, unset_environment, vco_at_dc,
                   warm_start)

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
WORKERS       = 4           # ngspice runs at a time, the block runs included
TRAP_BENEFIT  = "LUGTANK_TRAP_BENEFIT"    # set to 1 by make budget: also the traps shorted
LOW_OFFSET    = 10e3        # jitter integration band
HIGH_OFFSET   = 62.5e6
OFFSETS       = np.geomspace(1e3, 1e8, 501)
NOISE_SWEEP   = "dec 10 1e3 1e10"
KICK_CHARGE   = 50e-15      # about 4 % of a tank node's peak charge
KICK_WIDTH    = 6e-12       # triangle base
KICKS         = 20          # kicks a run, spread over one cycle
KICK_SPACING  = 12          # cycles between kicks
KICK_SETTLE   = 6           # cycles after a kick before its phase is read
KICK_START    = 6e-9        # first kick, after a settled start
KICK_STEP     = 5e-12       # largest time step of the kick runs, as the oscillator runs
KICK_DRIFT    = 1e-3        # tail gate move allowed before the first kick
BIAS_POINTS   = 24          # device bias points over one cycle

SETTLE_RUN    = 10e-9       # held runs that find the tail gate at the kick point
FORCED_STEP   = 5e-3        # tail gate either side of its running level
FORCED_RUN    = 24e-9
FORCED_WINDOW = 2e-9        # end of a forced run, where its levels are read

# The dividers and pfd are not simulated for noise. Their white phase noise,
# referred to the 125 MHz pfd input, is bounded at -150 dBc/Hz, about 0.45 ps
# rms per fb edge over the integration band.
DIVIDER_FLOOR = -150.0

# Kick sources (from, into) and the device whose drain noise each ISF carries
SOURCES = {
    "traps":   {"pmos": ("ptrap", "tankp"), "nmos": ("ntrap", "tankp"), "tail": ("0", "tail"),
                "ptrap": ("vdd", "ptrap"), "ntrap": ("tail", "ntrap")},
    "notraps": {"pmos": ("vdd", "tankp"), "nmos": ("tail", "tankp"), "tail": ("0", "tail")},
}
DEVICES = {"pmos": ("xmp1", "tankp", "tankn", "ptrap", "vdd"),
           "nmos": ("xmn1", "tankp", "tankn", "ntrap", "0"),
           "tail": ("xmtail", "tail", "xvco.nbias", "0", "0")}
TWINS = {"pmos": 2, "nmos": 2, "tail": 1}
COILS = {"tank": "coil_tank", "ptrap": "coil_trap_p", "ntrap": "coil_trap_n"}
WAVES = ["v(tankp)", "v(tankn)", "v(ptrap)", "v(ntrap)", "v(tail)"] + \
        [f"v({node})" for node in HELD_NODES]

# Parts of the amplitude loop whose noise is listed apart, by subcircuit and
# instance. The bias cell's other devices form one more part.
LOOP_PARTS = {
    "detector":        ("vco", ("xmdp", "xmdn", "xrdp", "xrdn")),
    "sinks":           ("vco", ("xmdk", "xmrk", "xmref")),
    "replica":         ("vco", ("xmr",)),
    "transconductor":  ("vco", ("xmnr", "xrsr", "xmnf", "xmnd", "xmnt", "xmna", "xmnb",
                                "xmnla", "xmnlb")),
    "boost":           ("vco", ("xmbr", "xmbd", "xmbt", "xmba", "xmbb", "xmbla", "xmblb",
                                "xmblc", "xmbka", "xmbkb", "xmbkc", "xmbpa", "xmbpb",
                                "xmbsp", "xmbsn")),
    "gate_switches":   ("vco", ("xoff", "xmpre", "xmcon")),
    "divider":         ("bias", ("xsw", "xrd1", "xrd2", "xrd3", "xrd4", "xrd5", "xrd6")),
}
INSTANCES = {"vco": "xvco", "bias": "xbias"}

# The kit wraps each transistor and rppd in a subcircuit, whose noisy device
# ngspice names n<model> and nr1 in the .noise summary.
KIT_NOISE = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos", "rppd": "nr1"}

slots = threading.Semaphore(WORKERS)


# ------------------------------------------------------------------------------
# Netlist values
# ------------------------------------------------------------------------------

def subckt_lines(path, name):
    """Instance lines of subcircuit name, continuations joined and comments cut."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    found = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise MeasurementError(f"no subcircuit {name} in {path}")
    lines = {}
    for line in found.group(0).splitlines()[1:-1]:
        line = line.split("$")[0].strip()
        if line and not line.startswith("*"):
            lines[line.split()[0].lower()] = line.split()
    return lines


def device_model(netlist, instance):
    """Model and parameters of a transistor of the vco subcircuit."""
    words = subckt_lines(netlist, "vco").get(instance)
    if not words or len(words) < 6:
        raise MeasurementError(f"no transistor {instance} in the vco subcircuit")
    return " ".join(words[5:])


def noise_vectors(netlist):
    """Summary noise vectors of the .noise run by part of the amplitude loop, and of the
    rest of the bias cell."""
    parts, taken = {}, set()
    for part, (cell, instances) in LOOP_PARTS.items():
        lines = subckt_lines(netlist, cell)
        parts[part] = []
        for instance in instances:
            if instance not in lines:
                raise MeasurementError(f"no {instance} in the {cell} subcircuit")
            parts[part].append(noise_vector(f"{INSTANCES[cell]}.{instance}", lines[instance]))
            taken.add((cell, instance))
    parts["bias"] = [noise_vector(f"xbias.{instance}", words)
                     for instance, words in subckt_lines(netlist, "bias").items()
                     if ("bias", instance) not in taken and kit_model(words)]
    return parts


def kit_model(words):
    models = [word.lower() for word in words[1:] if word.lower() in KIT_NOISE]
    if len(models) > 1:
        raise MeasurementError(f"{words[0]} names {len(models)} kit models")
    return models[0] if models else None


def noise_vector(path, words):
    model = kit_model(words)
    if model is None:
        raise MeasurementError(f"{path} is no kit transistor or rppd")
    return f"onoise_n.{path}.{KIT_NOISE[model]}"


# ------------------------------------------------------------------------------
# Oscillator runs
# ------------------------------------------------------------------------------

def kick_times(period):
    return np.array([KICK_START + k * KICK_SPACING * period + k * period / KICKS
                     for k in range(KICKS)])


def oscillator_text(code, vctrl, state, warm, stop, title, sources="", waves=WAVES):
    """The oscillator of the kick runs at one band and vctrl, started from warm, with
    extra bench sources."""
    core = oscillator_core(code)
    if state == "notraps":
        shorted = core.replace("xltp   ptrap vdd 0 coil_trap_p", "vtrapp ptrap vdd 0") \
                      .replace("xltn   ntrap tail 0 coil_trap_n", "vtrapn ntrap tail 0")
        if shorted.count("vtrap") != 2:
            raise MeasurementError("the trap coils were not found in the oscillator core")
        core = shorted
    return f"""* {title} at band {code}, vctrl {vctrl:.4f} V, {state}
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{core}
cclki  clki 0 {CLOCK_LOADS[0]}
vctl   vctrl 0 {vctrl:.4f}
{sources}
{warm_start(warm)}
.ic v(ip)=1.1 v(in)=0.9
{control(f'1p {stop:.4e} 0 {KICK_STEP:.0e}', waves)}"""


def kick_deck(code, vctrl, state, source, warm, period):
    start, end = SOURCES[state][source]
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for at in kick_times(period):
        points.append(f"{at - KICK_WIDTH / 2:.6e} 0 {at:.6e} {peak:.6e} {at + KICK_WIDTH / 2:.6e} 0")
    stop = kick_times(period)[-1] + (KICK_SETTLE + 6) * period
    return oscillator_text(code, vctrl, state, warm, stop, f"oscillator kicks, {source}",
                           f"ikick  {start} {end} pwl({' '.join(points)})")


def running_state(data):
    """State for a warm start (as oscillator_run returns it) and the mean of every
    saved node over the last eight cycles of a run."""
    time = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    rises = crossings(time, tank, 0.0, "rise")
    if len(rises) < 9:
        raise MeasurementError(f"{len(rises)} cycles in the run, at least 9 needed")
    first, last = rises[-9], rises[-1]
    levels = {name: average(time, values, first, last)
              for name, values in data.items() if name != "time"}
    _, swing = window(time, tank, first, last)
    state = {"tank_cm": 0.5 * (levels["v(tankp)"] + levels["v(tankn)"]),
             "tail": levels["v(tail)"], "swing": 0.5 * float(np.ptp(swing)),
             "f": 8 / (last - first), "held": held_levels(data, first, last)}
    return state, levels


def cycle_means(time, values, edges):
    """Mean of values over each whole cycle between edges: (cycle centres, means)."""
    if len(edges) < 2:
        raise MeasurementError("fewer than two edges, so no whole cycle")
    means = [average(time, values, start, stop) for start, stop in zip(edges[:-1], edges[1:])]
    return 0.5 * (edges[:-1] + edges[1:]), np.array(means)


def cycle_drift(time, values, edges, start, stop):
    """Largest move of the one-cycle mean of values away from start, over the whole
    cycles that end before stop."""
    edges = np.asarray(edges, dtype=float)
    _, means = cycle_means(time, values, edges[edges <= stop])
    if not np.all(np.isfinite(means)):
        raise MeasurementError("the waveform is garbled")
    return float(np.max(np.abs(means - start)))


def settle(folder, code, vctrl, state, warm):
    """State and node levels of the kick circuit at vctrl where the amplitude loop rests,
    from a start at warm.

    Each run starts the tail gate at a level, which parts.find_tail_gate moves
    from warm's. warm comes from another vctrl or from the circuit with the
    traps, so the search takes as many runs as from a cold start.
    """
    name = f"settle_b{code}_{state}"
    header = os.environ["SIGNOFF_HEADER"]
    start = [warm]

    def once(level):
        begin = dict(start[0], held=dict(start[0]["held"], **{TAIL_GATE: level}))
        with slots:
            offset = rest_offset(folder, header, level)
            result = spice.run(folder, name, oscillator_text(code, vctrl, state, begin,
                                                             SETTLE_RUN, "tail gate from a level"),
                               header, 10)
        data = read_wrdata(os.path.join(folder, "out.txt"))
        found, levels = running_state(data)
        rises = crossings(data["time"], data["v(tankp)"] - data["v(tankn)"], 0.0, "rise")
        error = loop_error(data, rises[-9], rises[-1], offset)
        found["held"][TAIL_GATE] = level
        start[0] = found
        say(f"  {name}: tail gate {level:.4f} V, error {error * 1e3:+.2f} mV, "
            f"{result['seconds']:.1f} s")
        return error, (found, levels)

    _, (found, levels), _, _ = find_tail_gate(once, warm["held"][TAIL_GATE], runs=COLD_RUNS,
                                              near=False)
    return found, levels


def bias_points(data):
    """Node voltages at BIAS_POINTS phases of the last whole cycle before the first kick."""
    time = data["time"]
    rises = crossings(time, data["v(tankp)"] - data["v(tankn)"], 0.0, "rise")
    rises = rises[rises < KICK_START - 10e-12]
    if len(rises) < 2:
        raise MeasurementError("no whole cycle before the first kick")
    grid = rises[-2] + np.arange(BIAS_POINTS) / BIAS_POINTS * (rises[-1] - rises[-2])
    return {name: np.interp(grid, time, data[name]) for name in WAVES}


def noise_deck(netlist, bias, state, vdd):
    lines, runs = [], []
    for device, (instance, drain, gate, source, bulk) in DEVICES.items():
        model = device_model(netlist, instance)
        for index in range(BIAS_POINTS):
            def level(node):
                if node == "0":
                    return 0.0
                if node == "vdd" or (state == "notraps" and node == "ptrap"):
                    return vdd
                if state == "notraps" and node == "ntrap":
                    return float(bias["v(tail)"][index])
                return float(bias[f"v({node})"][index])
            tag = f"{device}{index}"
            lines.append(f"vd{tag} d{tag} 0 dc {level(drain):.5f}\n"
                         f"vg{tag} g{tag} 0 dc {level(gate):.5f} ac 1\n"
                         f"vs{tag} s{tag} 0 dc {level(source):.5f}\n"
                         f"vb{tag} b{tag} 0 dc {level(bulk):.5f}\n"
                         f"x{tag} d{tag} g{tag} s{tag} b{tag} {model}\n"
                         f"h{tag} o{tag} 0 vd{tag} 1\n")
            # each noise analysis adds a spectrum plot and a total plot
            plot = f"noise{2 * len(runs) + 1}"
            runs.append(f"noise v(o{tag}) vg{tag} {NOISE_SWEEP}\n"
                        f"wrdata noise_{tag}.txt {plot}.onoise_spectrum {plot}.inoise_spectrum\n")
    return f"""* drain noise of the core and tail devices at the bias points of a cycle, {state}
{''.join(lines)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{''.join(runs)}.endc
.end
"""


def noise_columns(path, names):
    """Frequencies and the named columns of a wrdata file of a noise analysis, each name
    matched by the end of a column name exactly once."""
    sweep = read_sweep(path)
    if "frequency" not in sweep:
        raise MeasurementError(f"{path}: no frequency column")
    columns = []
    for name in names:
        found = [column for column in sweep if column.endswith(name)]
        if len(found) != 1:
            raise MeasurementError(f"{path}: {len(found)} columns for {name}")
        columns.append(sweep[found[0]])
    frequency = sweep["frequency"]
    if np.any(np.diff(frequency) <= 0) or any(np.any(column <= 0) for column in columns):
        raise MeasurementError(f"{path}: frequencies not rising or noise not positive")
    return frequency, columns


def spectrum_file(path):
    """Frequencies and output noise PSD (V^2/Hz) of a wrdata file of one noise analysis."""
    frequency, (spectrum,) = noise_columns(path, ["onoise_spectrum"])
    return frequency, spectrum ** 2


def gain_file(path):
    """Frequencies and gain |output / input| of a wrdata file of one noise analysis, from
    its output and input-referred noise."""
    frequency, (output, referred) = noise_columns(path, ["onoise_spectrum", "inoise_spectrum"])
    return frequency, output / referred


def device_noise(folder, bias, state, vdd):
    """White PSD (M), flicker PSD (M by OFFSETS) and transconductance (M) of each
    device's drain current."""
    spice.run(folder, f"noise_{state}", noise_deck(os.environ["SIGNOFF_NETLIST"], bias, state, vdd),
              os.environ["SIGNOFF_HEADER"], 10, transient=False)
    found = {}
    for device in DEVICES:
        white, flicker, gains = [], [], []
        for index in range(BIAS_POINTS):
            path = os.path.join(folder, f"noise_{device}{index}.txt")
            frequency, spectrum = spectrum_file(path)
            if frequency[-1] < 1e9 or frequency[0] > OFFSETS[0] * 1.01:
                raise MeasurementError(f"noise sweep of {device} {index} is short")
            white.append(spectrum[-1])
            excess = np.maximum(np.interp(np.log(OFFSETS), np.log(frequency), spectrum)
                                - spectrum[-1], 0.0)
            flicker.append(excess)
            gains.append(gain_file(path)[1][0])
        found[device] = {"white": np.array(white), "flicker": np.array(flicker),
                         "gain": np.array(gains)}
    return found


def kick_run(folder, code, vctrl, state, source, warm, vdd):
    name = f"kick_b{code}_{state}_{source}"
    period = 1 / warm["f"]
    with slots:
        result = spice.run(folder, name, kick_deck(code, vctrl, state, source, warm, period),
                           os.environ["SIGNOFF_HEADER"], 15)
        data = read_wrdata(os.path.join(folder, "out.txt"))
        tank = data["v(tankp)"] - data["v(tankn)"]
        phases, isf = noise.kick_isf(data["time"], tank, kick_times(period), KICK_CHARGE,
                                     KICK_SETTLE, KICK_SPACING - KICK_SETTLE - 1,
                                     KICK_WIDTH)
        rises = crossings(data["time"], tank, 0.0, "rise")
        drift = cycle_drift(data["time"], data[f"v({TAIL_GATE})"], rises,
                            warm["held"][TAIL_GATE], kick_times(period)[0])
        frequency = (len(rises) - 1) / (rises[-1] - rises[0])
        say(f"  {name}: {frequency / 1e9:.4f} GHz, ISF rms "
            f"{np.sqrt(np.mean(isf ** 2)) * 1e-12:.3f} rad/pC, tail gate drift "
            f"{drift * 1e3:.2f} mV before the first kick, {result['seconds']:.1f} s")
        if drift > KICK_DRIFT:
            raise MeasurementError(f"{name}: the tail gate moved {drift * 1e3:.2f} mV "
                                   "before the first kick")
        before = (data["time"] > KICK_START - 2e-9) & (data["time"] < KICK_START)
        found = {"phases": phases, "isf": isf, "frequency": frequency, "drift": drift,
                 "amplitude": 0.5 * float(np.ptp(tank[before])), "seconds": result["seconds"]}
        if source == "pmos":
            found["devices"] = device_noise(folder, bias_points(data), state, vdd)
        return found


# ------------------------------------------------------------------------------
# Amplitude loop
# ------------------------------------------------------------------------------

def forced_runs(folder, code, vctrl, state, settled):
    """Peak hold, tank swing and frequency with the tail gate held either side of its
    running level: the plant dv(pk)/dv(nbias), its lag and the pushing df/dv(nbias)."""
    held = {node: level for node, level in settled["held"].items() if node != TAIL_GATE}
    warm = dict(settled, held=held)
    found = {}
    for sign, tag in ((1, "up"), (-1, "down")):
        level = settled["held"][TAIL_GATE] + sign * FORCED_STEP
        # ngspice names a node inside an instance by its path, so a bench source
        # placed on xvco.nbias holds the tail gate without a copy of the vco
        deck = oscillator_text(code, vctrl, state, warm, FORCED_RUN, "tail gate held",
                               f"vforce {TAIL_GATE} 0 dc {level:.5f}")
        place = spice.prepare(os.path.join(folder, f"forced_{tag}"))
        with slots:
            result = spice.run(place, f"forced_b{code}_{state}_{tag}", deck,
                               os.environ["SIGNOFF_HEADER"], 10)
        data = read_wrdata(os.path.join(place, "out.txt"))
        time, tank = data["time"], data["v(tankp)"] - data["v(tankn)"]
        rises = crossings(time, tank, 0.0, "rise")
        end = FORCED_RUN - FORCED_WINDOW, FORCED_RUN
        _, swing = window(time, tank, *end)
        found[tag] = {"cycles": cycle_means(time, data["v(xvco.pk)"], rises),
                      "pk": average(time, data["v(xvco.pk)"], *end),
                      "swing": 0.5 * float(np.ptp(swing)),
                      "f": mean_frequency(time, tank, 0.0, *end)}
        say(f"  forced_b{code}_{state}_{tag}: tail gate {level:.4f} V, pk "
            f"{found[tag]['pk']:.4f} V, swing {found[tag]['swing']:.3f} V, "
            f"{result['seconds']:.1f} s")
    centres, rising = found["up"]["cycles"]
    difference = rising - np.interp(centres, *found["down"]["cycles"])
    final = found["up"]["pk"] - found["down"]["pk"]
    return {"plant": final / (2 * FORCED_STEP),
            "lag": noise.step_lag(centres, difference, final),
            "pushing": (found["up"]["f"] - found["down"]["f"]) / (2 * FORCED_STEP),
            "swing_per_v": (found["up"]["swing"] - found["down"]["swing"]) / (2 * FORCED_STEP)}


def loop_deck(netlist, levels, vctrl, vdd, vectors):
    """Bias cell and vco at the running levels of a settled run, for the amplitude loop's
    forward gain and open-loop noise at the tail gate."""
    names = " ".join(name for part in vectors.values() for name in part)
    tank = 0.5 * (levels["v(tankp)"] + levels["v(tankn)"])
    echoes = "".join(f'let loop_{name} = v({node})\necho "loop_{name} = $&loop_{name}"\n'
                     for name, node in (("pk", "xvco.pk"), ("nbias", TAIL_GATE),
                                        ("offset", "peak_offset"), ("vhold", "bias_hold")))
    return f"""* amplitude loop gain and noise at the running point
.include {netlist}
{BENCH_PARTS}
{logic('enable', 1)}{logic('amp_fast', 0)}
{vco_at_dc("bias_hold")}
vtankp tankp 0 dc {tank:.5f}
vtankn tankn 0 dc {tank:.5f}
vctl   vctrl 0 dc {vctrl:.4f}
vptrap ptrap 0 dc {levels['v(ptrap)']:.5f}
vntrap ntrap 0 dc {levels['v(ntrap)']:.5f}
vtail  tail  0 dc {levels['v(tail)']:.5f}

* The detector's gates sit above vhold by the offset that holds the tail gate at
* its running level, found by a servo that is open above a few microhertz. The
* followers then carry the sink current as they do on average at the peaks.
vinj   bias_hold hold_in dc 0 ac 1
epeak  vhold hold_in peak_offset 0 1
eservo servo_out 0 {TAIL_GATE} servo_target 1e4
lservo servo_out peak_offset 1e6
cservo peak_offset 0 1e6
vtarget servo_target 0 dc {levels[f'v({TAIL_GATE})']:.5f}
.options rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{echoes}ac {NOISE_SWEEP}
let forward_re = real(v({TAIL_GATE}) / v(xvco.pk))
let forward_im = imag(v({TAIL_GATE}) / v(xvco.pk))
wrdata loop_forward.txt forward_re forward_im
noise v({TAIL_GATE}) vinj {NOISE_SWEEP} 1
setplot noise1
wrdata loop_noise.txt onoise_spectrum {names}
.endc
.end
"""


def loop_run(folder, code, vctrl, state, levels, vdd):
    """Forward gain pk to nbias and open-loop noise PSD at nbias, total and by part."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    vectors = noise_vectors(netlist)
    with slots:
        result = spice.run(folder, f"loop_b{code}_{state}",
                           loop_deck(netlist, levels, vctrl, vdd, vectors),
                           os.environ["SIGNOFF_HEADER"], 5, transient=False)
    point = spice.values(result["log"], ["loop_pk", "loop_nbias", "loop_offset", "loop_vhold"])
    if abs(point["loop_nbias"] - levels[f"v({TAIL_GATE})"]) > 0.1e-3:
        raise MeasurementError(f"the loop run's tail gate sits at {point['loop_nbias']:.4f} V")
    forward = read_sweep(os.path.join(folder, "loop_forward.txt"))
    frequency, columns = noise_columns(os.path.join(folder, "loop_noise.txt"),
                                       ["onoise_spectrum"])
    sweep = read_sweep(os.path.join(folder, "loop_noise.txt"))
    parts = {part: sum(sweep[name] ** 2 for name in names) for part, names in vectors.items()}
    if len(forward["frequency"]) != len(frequency) or \
            np.any(np.abs(forward["frequency"] / frequency - 1) > 1e-6):
        raise MeasurementError("the loop run's ac and noise sweeps differ")
    return {"frequency": frequency, "forward": forward["forward_re"] + 1j * forward["forward_im"],
            "open": columns[0] ** 2, "parts": parts, "pk_dc": point["loop_pk"],
            "offset": point["loop_offset"]}


def log_interp(offsets, frequency, psd):
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(psd)))


def regulation(plant, loop):
    """Loop gain, crossover and closed-loop noise at the tail gate on OFFSETS."""
    gain = noise.regulation_loop(loop["frequency"], loop["forward"], plant["plant"], plant["lag"])
    if gain[0].real <= 0:
        raise MeasurementError("the amplitude loop's feedback is positive at DC")
    unity, margin = noise.crossover(loop["frequency"], gain)
    closed = loop["open"] / np.abs(1 + gain) ** 2
    return {"gain": gain, "unity": unity, "margin": margin,
            "closed": log_interp(OFFSETS, loop["frequency"], closed)}


def state_runs(folder, code, vctrl, state, warm, vdd):
    """Settling, forced and loop runs of one state, then its kick runs from the settled start."""
    place = spice.prepare(os.path.join(folder, f"b{code}_{state}_settle"))
    settled, levels = settle(place, code, vctrl, state, warm)
    plant = forced_runs(place, code, vctrl, state, settled)
    loop = loop_run(spice.prepare(os.path.join(folder, f"b{code}_{state}_loop")),
                    code, vctrl, state, levels, vdd)
    with ThreadPoolExecutor(max_workers=len(SOURCES[state])) as pool:
        jobs = {source: pool.submit(kick_run,
                                    spice.prepare(os.path.join(folder, f"b{code}_{state}_{source}")),
                                    code, vctrl, state, source, settled, vdd)
                for source in SOURCES[state]}
        runs = {source: job.result() for source, job in jobs.items()}
    return {"settled": settled, "levels": levels, "plant": plant, "loop": loop,
            "closed": regulation(plant, loop), "runs": runs}


def oscillator_noise(found, kelvin):
    """Free-running L(f) on OFFSETS, total and by source, from the runs of one state."""
    runs = found["runs"]
    grid = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    isf = {source: noise.periodic(run["phases"], run["isf"], grid) for source, run in runs.items()}
    devices = runs["pmos"]["devices"]
    carrier = runs["pmos"]["frequency"]
    parts = {}
    for device, values in devices.items():
        parts[device] = noise.cyclostationary_ssb(OFFSETS, isf[device], values["white"],
                                                  values["flicker"], TWINS[device])

    # The loop's noise at the tail gate is slow against the carrier and reaches
    # the tank through the tail's transconductance at each bias point.
    gain = devices["tail"]["gain"]
    parts["regulation"] = noise.cyclostationary_ssb(
        OFFSETS, isf["tail"], np.zeros(BIAS_POINTS),
        gain[:, None] ** 2 * found["closed"]["closed"][None, :])

    # tank coil current from tankn into tankp, the pMOS kick less its mirror
    differential = isf["pmos"] - np.roll(isf["pmos"], -BIAS_POINTS // 2)
    coils = {"tank": differential}
    if "ptrap" in isf:
        coils.update(ptrap=isf["ptrap"], ntrap=isf["ntrap"])
    for coil, shape in coils.items():
        inductance, resistance = coil_at(kelvin - 273.15, COILS[coil])
        parts[f"coil_{coil}"] = noise.stationary_ssb(OFFSETS, shape, carrier,
                                                     noise.coil_psd(resistance, inductance, kelvin))
    return sum(parts.values()), parts


def regulation_figures(found, tag):
    """Figures of the amplitude loop of one state."""
    plant, loop, closed = found["plant"], found["loop"], found["closed"]
    devices, runs = found["runs"]["pmos"]["devices"], found["runs"]
    grid = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    isf = noise.periodic(runs["tail"]["phases"], runs["tail"]["isf"], grid)
    gain = devices["tail"]["gain"]
    transconductance = float(np.mean(gain))

    # a kick into the tail node takes current from the tail device
    isf_pushing = -float(np.mean(isf * gain)) / (2 * math.pi)
    by_pushing = noise.pushing_ssb(OFFSETS, plant["pushing"], closed["closed"])
    open_noise = log_interp(OFFSETS, loop["frequency"], loop["open"])
    figures = {
        f"regulation{tag}_loop_gain_db": 20 * math.log10(abs(closed["gain"][0])),
        f"regulation{tag}_crossover_khz": closed["unity"] / 1e3,
        f"regulation{tag}_phase_margin_deg": closed["margin"],
        f"regulation{tag}_forward_v_per_v": float(loop["forward"][0].real),
        f"regulation{tag}_forward_ms": float(loop["forward"][0].real) * transconductance * 1e3,
        f"regulation{tag}_plant_v_per_v": plant["plant"],
        f"regulation{tag}_plant_v_per_ma": plant["plant"] / transconductance / 1e3,
        f"regulation{tag}_lag_ns": plant["lag"] * 1e9,
        f"regulation{tag}_swing_per_v": plant["swing_per_v"],
        f"regulation{tag}_tail_gm_ms": transconductance * 1e3,
        f"regulation{tag}_gate_offset_mv": loop["offset"] * 1e3,
        f"regulation{tag}_pk_dc_mv": (loop["pk_dc"] - found["levels"]["v(xvco.pk)"]) * 1e3,
        f"regulation{tag}_pushing_mhz_per_v": plant["pushing"] / 1e6,
        f"regulation{tag}_isf_pushing_mhz_per_v": isf_pushing / 1e6,
        f"vco_pn_1mhz{tag}_regulation_pushing_dbc": at_offset(by_pushing, 1e6),
    }
    for offset, label in ((100e3, "100khz"), (1e6, "1mhz")):
        figures[f"regulation{tag}_open_nv_rthz_{label}"] = \
            math.sqrt(float(log_interp([offset], OFFSETS, open_noise)[0])) * 1e9
        figures[f"regulation{tag}_closed_nv_rthz_{label}"] = \
            math.sqrt(float(log_interp([offset], OFFSETS, closed["closed"])[0])) * 1e9
        figures[f"regulation{tag}_tail_na_rthz_{label}"] = \
            figures[f"regulation{tag}_closed_nv_rthz_{label}"] * transconductance
    for part, psd in loop["parts"].items():
        level = float(np.interp(math.log(1e6), np.log(loop["frequency"]), psd))
        figures[f"regulation{tag}_open_nv_rthz_1mhz_{part}"] = math.sqrt(level) * 1e9
    return figures


# ------------------------------------------------------------------------------
# Pump noise
# ------------------------------------------------------------------------------

def pump_deck(vlock, vdd):
    return f"""* pump output noise at lock, both sides on and both off
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{logic('pump_en', 1)}{logic('hold', 0)}
xbias  enable ib_vco ib_cml ib_cp ib_frac vhold vamp vgate vdd 0 bias
{bias_loads()}
vup    up   0 {vdd}
vupb   upb  0 0
vdn    dn   0 {vdd}
vdnb   dnb  0 0
xcp    up upb dn dnb vctrl c1 vhold pump_en hold ib_cp vdd 0 cp
vctl   vctrl 0 dc {vlock:.4f} ac 1
vc1    c1    0 dc {vlock:.4f}
hout   onode 0 vctl 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(onode) vctl {NOISE_SWEEP}
wrdata pump_on.txt noise1.onoise_spectrum
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = 0
alter vdnb dc = {vdd}
noise v(onode) vctl {NOISE_SWEEP}
wrdata pump_off.txt noise3.onoise_spectrum
.endc
.end
"""


def pump_noise(folder, vlock, vdd, duty):
    """Output noise current PSD on OFFSETS, the on and off states weighted by duty."""
    with slots:
        spice.run(folder, f"pump_noise_v{int(round(vlock * 1000))}", pump_deck(vlock, vdd),
                  os.environ["SIGNOFF_HEADER"], 5, transient=False)
    spectra = []
    for state in ("on", "off"):
        frequency, spectrum = spectrum_file(os.path.join(folder, f"pump_{state}.txt"))
        spectra.append(log_interp(OFFSETS, frequency, spectrum))
    return duty * spectra[0] + (1 - duty) * spectra[1], spectra


# ------------------------------------------------------------------------------
# Budget of one lock point
# ------------------------------------------------------------------------------

def budget(params, band, vlock, vco, regulation_ssb, pump_psd):
    """L(f) at the output by source, and the jitter of each in ps. The oscillator's
    figure holds its amplitude loop, which is also given alone."""
    point = lock_point(params, band, vlock)
    low, high = noise.transfer(point, OFFSETS)
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    sources = {
        "ref": noise.from_dbc(noise.reference_dbc(OFFSETS)) * np.abs(low) ** 2,
        "vco": vco * np.abs(high) ** 2,
        "r1": noise.r1_ssb(point, OFFSETS, kelvin),
        "pump": noise.pump_ssb(point, OFFSETS, pump_psd),
        "div": noise.from_dbc(DIVIDER_FLOOR) * np.abs(low) ** 2,
    }
    sources["total"] = sum(sources.values())
    sources["regulation"] = regulation_ssb * np.abs(high) ** 2
    shares = {name: noise.jitter(OFFSETS, ssb, F_TARGET, LOW_OFFSET, HIGH_OFFSET) * 1e12
              for name, ssb in sources.items()}
    return sources, shares


def at_offset(ssb, offset):
    return float(noise.dbc(np.exp(np.interp(math.log(offset), np.log(OFFSETS), np.log(ssb)))))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    if unset_environment("budget.py", ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                       "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP")):
        return 2
    if arguments:
        say(f"budget.py: unknown arguments {' '.join(arguments)}")
        return 2
    started = monotonic()
    header = os.environ["SIGNOFF_HEADER"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    folder = spice.prepare(os.path.join(os.environ["SIGNOFF_DIR"], "budget"))

    with slots:
        blocks = measure_oscillator(folder, header, every_band=False)
    code = blocks["preset"]
    _, vlock, _, _ = preset_lock(blocks)

    # Both states settle at the lock voltage from the preset band's run at
    # 0.6 V, then kick, beside the block runs, which hold one of the slots.
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    # The state with the traps shorted feeds no row, so sign-off leaves it out and
    # make budget asks for it, for the traps' benefit in the budget document.
    states_run = ("traps", "notraps") if os.environ.get(TRAP_BENEFIT) == "1" else ("traps",)
    with slots:
        say(f"oscillator at band {code}, {vlock:.3f} V, in the background")
        jobs = {state: pool.submit(state_runs, folder, code, vlock, state,
                                   blocks["centres"][code]["state"], vdd)
                for state in states_run}
        blocks.update(block_runs(folder, header, vdd))
        say("divider")
        divider_block(folder, header, vdd, blocks)
        say("pump gain and ripple")
        ripple_block(folder, header, vdd, blocks)
        params = complete_bands(folder, header, corner, vdd, blocks)
    params.to_json(os.path.join(os.environ["SIGNOFF_DIR"], "params.json"))

    search = search_bands(params)
    for entry in search:
        if entry.vlock is None:
            raise ModelError(f"band {entry.band} of the search has no lock voltage")

    say("pump noise")
    duty = params.reset_pulse / params.period
    pumps = {entry.band: pump_noise(spice.prepare(os.path.join(folder, f"pump_b{entry.band}")),
                                    entry.vlock, vdd, duty) for entry in search}

    # The preset band's oscillator noise stands for every band of the search,
    # which lie within a bank step or two of it.
    states = {state: job.result() for state, job in jobs.items()}
    pool.shutdown()
    vco, vco_parts = oscillator_noise(states["traps"], kelvin)
    notrap, notrap_parts = (oscillator_noise(states["notraps"], kelvin) if "notraps" in states
                            else (None, {}))
    results = {}
    for entry in search:
        sources, shares = budget(params, entry.band, entry.vlock, vco, vco_parts["regulation"],
                                 pumps[entry.band][0])
        results[entry.band] = {"sources": sources, "shares": shares, "vlock": entry.vlock}

    worst = max(results, key=lambda band: (results[band]["shares"]["total"], band))
    chosen = results[worst]
    figures = {"jitter_ps": chosen["shares"]["total"]}
    for name in ("ref", "vco", "regulation", "r1", "pump", "div"):
        figures[f"jitter_{name}_ps"] = chosen["shares"][name]
    for offset, tag in ((100e3, "100khz"), (1e6, "1mhz"), (10e6, "10mhz")):
        figures[f"vco_pn_{tag}_dbc"] = at_offset(vco, offset)
    if notrap is not None:
        for offset, tag in ((100e3, "100khz"), (1e6, "1mhz"), (10e6, "10mhz")):
            figures[f"vco_pn_{tag}_notrap_dbc"] = at_offset(notrap, offset)
        figures["trap_gain_db"] = figures["vco_pn_1mhz_notrap_dbc"] - figures["vco_pn_1mhz_dbc"]
    for part, ssb in vco_parts.items():
        figures[f"vco_pn_1mhz_{part}_dbc"] = at_offset(ssb, 1e6)
    for parts, tag in ((vco_parts, ""), (notrap_parts, "_notrap")):
        if not parts:
            continue
        rest = sum(ssb for part, ssb in parts.items() if part != "regulation")
        figures[f"vco_pn_1mhz{tag}_core_dbc"] = at_offset(rest, 1e6)
        figures[f"regulation{tag}_noise_margin_db"] = at_offset(rest, 1e6) - \
            at_offset(parts["regulation"], 1e6)
    for part, ssb in notrap_parts.items():
        figures[f"vco_pn_1mhz_notrap_{part}_dbc"] = at_offset(ssb, 1e6)
    for name, ssb in chosen["sources"].items():
        figures[f"pn_1mhz_{name}_dbc"] = at_offset(ssb, 1e6)
    for state, tag in (("traps", ""), ("notraps", "_notrap")):
        if state in states:
            figures.update(regulation_figures(states[state], tag))
    point = lock_point(params, worst, chosen["vlock"])
    figures["band"] = worst
    figures["vlock_v"] = chosen["vlock"]
    figures["osc_band"] = code
    figures["osc_vlock_v"] = vlock
    figures["kv_mhz_per_v"] = point.kv / 1e6
    figures["icp_ua"] = point.icp * 1e6
    figures["r1_kohm"] = point.r1 / 1e3
    figures["pump_duty_pct"] = 100 * duty
    figures["pump_on_na_rthz_1mhz"] = math.sqrt(np.interp(1e6, OFFSETS, pumps[worst][1][0])) * 1e9
    figures["pump_off_na_rthz_1mhz"] = math.sqrt(np.interp(1e6, OFFSETS, pumps[worst][1][1])) * 1e9
    figures["divider_floor_dbc"] = DIVIDER_FLOOR
    for coil, name in COILS.items():
        figures[f"coil_{coil}_r_ohm"] = coil_at(kelvin - 273.15, name)[1]
    for state, tag in (("traps", ""), ("notraps", "_notrap")):
        if state not in states:
            continue
        runs = states[state]["runs"]
        figures[f"kick_frequency{tag}_ghz"] = runs["pmos"]["frequency"] / 1e9
        figures[f"tank_amplitude{tag}_v"] = runs["pmos"]["amplitude"]
        figures[f"kick_tail_drift{tag}_mv"] = max(run["drift"] for run in runs.values()) * 1e3
        for source, run in runs.items():
            figures[f"isf_rms_rad_per_pc{tag}_{source}"] = \
                float(np.sqrt(np.mean(run["isf"] ** 2))) * 1e-12
    figures["budget_minutes"] = (monotonic() - started) / 60

    arrays = {f"{name}": ssb for name, ssb in chosen["sources"].items()}
    arrays.update({f"vco_free_{part}": ssb for part, ssb in vco_parts.items()})
    if notrap is not None:
        arrays["vco_free_notrap"] = notrap
    np.savez(os.path.join(os.environ["SIGNOFF_DIR"], "phase_noise.npz"), offsets=OFFSETS,
             vco_free=vco, corner=corner, band=worst,
             vlock=chosen["vlock"], low=LOW_OFFSET, high=HIGH_OFFSET, carrier=F_TARGET,
             **arrays)
    report(figures)
    say(f"{corner}: jitter {figures['jitter_ps']:.3f} ps, oscillator "
        f"{figures['vco_pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz (estimates)")
    return 0


if __name__ == "__main__":
    run_bench(lambda: main(sys.argv[1:]), "budget.py", (ModelError, ParameterError))
