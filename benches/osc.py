#!/usr/bin/env python3
# ==============================================================================
# osc.py                 oscillator bands, lock voltages and device stress
# ==============================================================================

import math
import os
import sys
from time import monotonic

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spice                                           # noqa: E402
from measure.waveform import MeasurementError, average, crossings, read_wrdata  # noqa: E402
from model.sequence import FIRST_TRIAL, search_bands, search_trials   # noqa: E402
from parts import (BENCH_PARTS, CLOCK_LOADS, COLD_COMMON, COLD_RUNS, COLD_SWING,  # noqa: E402
                   COLD_TAIL, F_RESOLVED, F_TARGET, GATE_FAR, GATE_RUNS, GATE_SLOPE,
                   HELD_NODES, TAIL_GATE, VCTRL_CENTRE, VCTRL_POINTS, analysis_temperatures,
                   coil_at, coil_imbalance, find_tail_gate, held_levels, held_start, held_trend,
                   includes, logic, loop_error, oscillator_core, plant_slope, regulation_gains,
                   nearest_code, rest_offset, report, run_bench, say, search_parameters,
                   tank_start, trap_correction, unset_environment)

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
BANDS         = range(16)
WINDOW        = (0.35, 0.85)     # lock window of vctrl
SETTLE        = 2e-9             # measurement window after the start
STOP          = 7e-9
LONG_STOP     = 10e-9            # a run from a start farther than GATE_FAR from its level
MAX_STEP      = 5e-12            # 50 steps a cycle
GATE_START    = 0.833            # vgate over vdd, first guess
GATE_EARLY    = (0.5e-9, 2e-9)   # varactor gates just after the start
COUPLING      = 0.9              # varactor gate swing over tank swing
DRIFT_SETTLED = 0.5e6            # first against second half of the window
DRIFT_LIMIT   = 2e6              # the same, after ATTEMPTS runs
ATTEMPTS      = 3                # runs at one tail gate level while the frequency drifts
CLOSED_RUN    = 20e-9            # closed amplitude loop from a found level
CAL_TEMPS     = (-40.0, 125.0)   # calibration and run temperatures
ROOM_TEMP     = 27.0
RAIL_MARGIN   = 0.1              # outermost vctrl point inside either rail
EXTRA_STEP    = 0.1              # largest step of the points past the window

# Core devices as (drain, gate, source). The varactor's source and drain are
# both vctrl, so it only has a gate-drain voltage.
CORE_DEVICES = {
    "xmp1":   ("tankp",  "tankn",       "ptrap"),
    "xmp2":   ("tankn",  "tankp",       "ptrap"),
    "xmn1":   ("tankp",  "tankn",       "ntrap"),
    "xmn2":   ("tankn",  "tankp",       "ntrap"),
    "xmtail": ("tail",   "xvco.nbias",  "0"),
    "xmvp":   ("vctrl",  "xvco.gp",     "vctrl"),
    "xmvn":   ("vctrl",  "xvco.gn",     "vctrl"),
}

SEARCH_NOTE = "oscillator bench: bands and vhold measured, cvar not, the rest plan values"

BANK_NODES = [f"xbank.{side}{bit}" for bit in range(4) for side in ("dp", "dn")]

# AC-coupled nodes whose DC level settles over tens of nanoseconds through
# their bias resistors: the detector gates and the bank's drains. Each starts
# at its running mean plus its share of the tank side's imbalance at the
# start (+1 tankp, -1 tankn), so that no DC step is left to settle.
COUPLED = {"xvco.dgp": 1, "xvco.dgn": -1,
           **{node: 1 if ".dp" in node else -1 for node in BANK_NODES}}


def node_vectors():
    nodes = {"tankp", "tankn", "vhold", "vgate"} | set(HELD_NODES) | set(COUPLED)
    for drain, gate, source in CORE_DEVICES.values():
        nodes |= {drain, gate, source}
    nodes.discard("0")
    return sorted(f"v({node})" for node in nodes) + [f"v({node})" for node in BANK_NODES]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def quiet_start(start, inductance, resistance):
    """Initial conditions that start the tank at a given swing without a kick.

    A differential .ic of a few hundred millivolts drives an amp through the
    tank coil's series resistance at the operating point, and the spike that
    follows upsets the varactor gates and the off bank drains for tens of
    nanoseconds. Here the coil starts with the peak current of a swing
    (differential peak) at frequency instead, the tank at its running common
    mode, the tail capacitor at its running level, vgate at its operating
    point and the varactor gates centred on gate. held gives the running
    level of slow inner nodes (HELD_NODES) where an earlier run found them.

    start is (common, gate, tail, swing, frequency, vgate, held), and
    after a first run also coupled, the COUPLED nodes' (mean, share of the
    tank side's swing). The resistance must be the coil's at the run's
    temperature, because with its tc1 the 27 C value starts a cold tank with
    too much current.
    """
    common, gate, tail, swing, frequency, vgate, held = start[:7]
    coupled = start[7] if len(start) > 7 else {}
    half = coil_imbalance(swing, frequency, (inductance, resistance))
    lines = [tank_start(common, swing, frequency, (inductance, resistance)),
             f".ic v(xvco.gp)={gate + COUPLING * half:.4f} v(xvco.gn)={gate - COUPLING * half:.4f}",
             f".ic v(vgate)={vgate:.4f} v(tail)={tail:.4f} v(ip)=1.1 v(in)=0.9"]
    if coupled:
        lines.append(".ic " + " ".join(f"v({node})={mean + COUPLED[node] * share * half:.4f}"
                                       for node, (mean, share) in coupled.items()))
    return "\n".join(lines + [held_start(held)])


def oscillator_deck(code, vctrl, start, coil, temperature=None, transient=True, stop=STOP):
    """The oscillator from start, its tail gate started at start's level."""
    line = "" if temperature is None else f".temp {temperature:g}\n"
    vectors = " ".join(node_vectors())
    analysis = (f"tran 2p {stop:.4e} 0 {MAX_STEP:.4e}\nwrdata out.txt {vectors}\nrusage all"
                if transient else "")
    level = start[6][TAIL_GATE]
    return f"""* oscillator at band {code}, vctrl {vctrl} V, tail gate from {level:.4f} V
{includes()}
{BENCH_PARTS}
{line}{logic('enable', 1)}{oscillator_core(code)}
* div2tspc clock input with its wire, estimated
cclki  clki 0 {CLOCK_LOADS[0]}
vctl   vctrl 0 {vctrl}
{quiet_start(start, *coil)}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
op
echo "vgate_dc = $&v(vgate)"
{analysis}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Waveform measurements
# ------------------------------------------------------------------------------

def settled_frequency(time, tank, start, stop):
    """Mean frequency over [start, stop] and its change from the first half to the second."""
    edges = crossings(time, tank, 0.0, "rise")
    middle = 0.5 * (start + stop)
    halves = [edges[(edges >= start) & (edges <= middle)],
              edges[(edges >= middle) & (edges <= stop)]]
    if min(len(half) for half in halves) < 4:
        raise MeasurementError(f"{[len(half) for half in halves]} rising edges in the two "
                               "halves of the window, at least 4 each needed")
    every = edges[(edges >= start) & (edges <= stop)]
    first, second = [(len(half) - 1) / (half[-1] - half[0]) for half in halves]
    return (len(every) - 1) / (every[-1] - every[0]), second - first


def coupled_levels(data, late):
    """Mean of each COUPLED node over the late cycles, and its swing over that of its
    tank side there."""
    keep = (data["time"] >= late[0]) & (data["time"] <= late[1])
    found = {}
    for node, side in COUPLED.items():
        name = f"v({node})"
        if name not in data:
            raise MeasurementError(f"{name} was not saved")
        tank = np.ptp(data["v(tankp)" if side > 0 else "v(tankn)"][keep])
        if not tank > 0:
            raise MeasurementError("the tank does not swing in the window")
        found[node] = (average(data["time"], data[name], *late),
                       float(np.ptp(data[name][keep]) / tank))
    return found


def late_cycles(time, tank, start, stop):
    """First and last rising edge of the whole cycles in the second half of [start, stop]."""
    edges = crossings(time, tank, 0.0, "rise")
    late = edges[(edges >= 0.5 * (start + stop)) & (edges <= stop)]
    if len(late) < 2:
        raise MeasurementError(f"{len(late)} rising edges in the second half of the window")
    return float(late[0]), float(late[-1])


def off_bits(code):
    return [bit for bit in range(4) if not (code >> bit) & 1]


def device_peaks(data, code, start, stop):
    """Largest stress in the window: off bank drains, and |Vds|, |Vgd| of the core devices.

    Returns name -> (value, device or node). bank_drain_min is the lowest
    off drain, which must stay well above ground.
    """
    keep = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("fewer than two samples in the stress window")

    def volts(node):
        if node == "0":
            return np.zeros(np.count_nonzero(keep))
        name = f"v({node})"
        if name not in data:
            raise MeasurementError(f"{name} was not saved")
        return data[name][keep]

    peaks = {}
    drains = [f"xbank.{side}{bit}" for bit in off_bits(code) for side in ("dp", "dn")]
    if drains:
        highest = max(drains, key=lambda node: volts(node).max())
        lowest = min(drains, key=lambda node: volts(node).min())
        peaks["bank_drain_max"] = (float(volts(highest).max()), highest)
        peaks["bank_drain_min"] = (float(volts(lowest).min()), lowest)
    vds = {name: float(np.max(np.abs(volts(d) - volts(s))))
           for name, (d, g, s) in CORE_DEVICES.items() if d != s}
    vgd = {name: float(np.max(np.abs(volts(g) - volts(d))))
           for name, (d, g, s) in CORE_DEVICES.items()}
    peaks["core_vds_max"] = max(((value, name) for name, value in vds.items()))
    peaks["core_vgd_max"] = max(((value, name) for name, value in vgd.items()))
    return peaks


def measure_run(data, code, offset, start=SETTLE, stop=STOP):
    time = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    f, drift = settled_frequency(time, tank, start, stop)
    f *= trap_correction(time, start, stop, f)
    keep = (time >= start) & (time <= stop)
    common = 0.5 * (data["v(tankp)"] + data["v(tankn)"])
    gates = 0.5 * (data["v(xvco.gp)"] + data["v(xvco.gn)"])
    early = (time >= GATE_EARLY[0]) & (time <= GATE_EARLY[1])
    edges = crossings(time, tank, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 9:
        raise MeasurementError(f"{len(edges)} rising edges in the window, at least 9 needed")
    error = loop_error(data, edges[-9], edges[-1], offset)
    late = late_cycles(time, tank, start, stop)
    return {"f": f, "drift": drift, "error": error, "held": held_levels(data, *late),
            "coupled": coupled_levels(data, late),
            "amplitude": 0.5 * float(np.ptp(tank[keep])),
            "common": float(np.mean(common[keep])),
            "vhold": float(np.mean(data["v(vhold)"][keep])),
            "tail": float(np.mean(data["v(tail)"][keep])),
            "gate_early": float(np.mean(gates[early])),
            "peaks": device_peaks(data, code, start, stop)}


# ------------------------------------------------------------------------------
# Band table measurements
# ------------------------------------------------------------------------------

def band_edges(table):
    """Lowest and highest frequency over every band and vctrl point: table[code] = [f, f, f]."""
    values = np.array([f for freqs in table.values() for f in freqs], dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("no usable frequencies for the band edges")
    return float(values.min()), float(values.max())


def overlap_min(table):
    """Least overlap of adjacent bands (negative for a gap) and the upper code of that pair.

    Code 0 is the highest band, so band c + 1 must reach above the bottom of
    band c.
    """
    codes = sorted(table)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasurementError(f"adjacent bands needed, got codes {codes}")
    worst = None
    for code in codes[:-1]:
        upper, lower = np.asarray(table[code], float), np.asarray(table[code + 1], float)
        if not (np.all(np.isfinite(upper)) and np.all(np.isfinite(lower))):
            raise MeasurementError(f"a frequency of band {code} or {code + 1} is not finite")
        if np.median(lower) >= np.median(upper):
            raise MeasurementError(f"band {code + 1} is not below band {code}")
        overlap = float(lower.max() - upper.min())
        if worst is None or overlap < worst[0]:
            worst = (overlap, code)
    return worst


def extra_points(vdd, upward):
    """vctrl points past the window, at most EXTRA_STEP apart, out to RAIL_MARGIN from the rail."""
    first, last = (VCTRL_POINTS[-1], vdd - RAIL_MARGIN) if upward else (VCTRL_POINTS[0], RAIL_MARGIN)
    count = max(1, math.ceil(abs(last - first) / EXTRA_STEP - 1e-9))
    return [round(first + (last - first) * step / count, 3) for step in range(1, count + 1)]


def tuning_points(points):
    """(vctrl, f) pairs sorted by vctrl, at least three, finite and at distinct voltages."""
    try:
        pairs = sorted((float(v), float(f)) for v, f in points)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"unusable tuning points: {error}") from error
    if len(pairs) < 3:
        raise MeasurementError(f"{len(pairs)} tuning points, at least three needed")
    if not all(np.isfinite(v) and np.isfinite(f) for v, f in pairs):
        raise MeasurementError("a tuning point is not finite")
    if len({v for v, _ in pairs}) != len(pairs):
        raise MeasurementError("two tuning points share a vctrl")
    return pairs


def brackets(pairs, target):
    """Indices i at which pairs[i] and pairs[i + 1] enclose target."""
    return [index for index in range(len(pairs) - 1)
            if (pairs[index][1] - target) * (pairs[index + 1][1] - target) <= 0]


def lock_voltage(points, low, high, target=F_TARGET):
    """vctrl at which the simulated tuning points reach target, and whether it railed.

    The value is interpolated between the two points that enclose target, by
    the quadratic through them and the nearer neighbour, and never leaves
    that pair. Where the points enclose target more than once, the crossing
    nearer VCTRL_CENTRE is the one the loop settles at. A band that reaches
    target at no point drives vctrl to the rail, low or high, at whose end
    the frequency comes nearer to it.
    """
    pairs = tuning_points(points)
    found = brackets(pairs, target)
    if not found:
        nearer_top = abs(pairs[-1][1] - target) < abs(pairs[0][1] - target)
        return (high if nearer_top else low), True

    candidates = []
    for index in found:
        (v1, f1), (v2, f2) = pairs[index], pairs[index + 1]
        if f1 == target or f2 == target:
            candidates.append(v1 if f1 == target else v2)
            continue
        below = pairs[index - 1] if index > 0 else None
        above = pairs[index + 2] if index + 2 < len(pairs) else None
        if below is None or (above is not None and above[0] - v2 < v1 - below[0]):
            neighbour = above
        else:
            neighbour = below
        volts = np.array([v1, v2, neighbour[0]]) - v1
        freqs = np.array([f1, f2, neighbour[1]]) - target
        roots = np.roots(np.polyfit(volts, freqs, 2))
        inside = [float(r.real) + v1 for r in np.atleast_1d(roots)
                  if abs(r.imag) < 1e-9 and 0 <= r.real <= v2 - v1]
        if len(inside) == 1:
            candidates.append(inside[0])
        else:
            candidates.append(v1 + (v2 - v1) * (target - f1) / (f2 - f1))
    return min(candidates, key=lambda v: abs(v - VCTRL_CENTRE)), False


def amplitude_spread(amplitudes, room=ROOM_TEMP):
    """The signed deviation (%) from the room amplitude farthest from zero, its band and temperature.

    amplitudes[code][temperature] is the tank amplitude of one band.
    """
    deviations = {}
    for code, levels in amplitudes.items():
        if room not in levels or len(levels) < 2:
            raise MeasurementError(f"band {code} lacks the {room:g} C amplitude or any other")
        values = list(levels.values())
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise MeasurementError(f"band {code} has an amplitude that is not finite and positive")
        for temperature, value in levels.items():
            if temperature != room:
                deviations[(code, temperature)] = 100 * (value / levels[room] - 1)
    code, temperature = farthest(deviations, 0.0)
    return deviations[(code, temperature)], code, temperature


def farthest(values, centre):
    """The key of values whose value lies farthest from centre."""
    if not values:
        raise MeasurementError("nothing to pick the farthest of")
    if not all(np.isfinite(v) for v in values.values()):
        raise MeasurementError("a value to pick from is not finite")
    return max(values, key=lambda key: abs(values[key] - centre))


def worst_peak(runs, name, lowest=False):
    """(run key, value, node or device) of the highest peaks[name] over runs, or the lowest."""
    found = [(run["peaks"][name], key) for key, run in runs.items() if name in run["peaks"]]
    if not found:
        raise MeasurementError(f"no run has {name}")
    if not all(np.isfinite(value) for (value, _), _ in found):
        raise MeasurementError(f"a {name} value is not finite")
    pick = min if lowest else max
    (value, where), key = pick(found, key=lambda item: item[0][0])
    return key, value, where


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Sweep:
    """Oscillator runs at one header and temperature, each with its tail gate held.

    Each point starts from the running levels that the run before at the
    same vctrl ended with, its tail gate along the trend of the two bands
    before. The first run at a vctrl starts from the seed sweep's run at the
    same band and vctrl, where there is one, moved by the tail gate offset
    between the two sweeps, or else from the same band's run at the nearest
    vctrl. A secant over held runs (parts.find_tail_gate) then brings the
    tail gate to where the amplitude loop rests.
    """

    def __init__(self, folder, header, vdd, temperature, override=False, seed=None):
        self.folder, self.header, self.vdd = folder, header, vdd
        self.temperature, self.override, self.seed = temperature, override, seed
        self.start = None
        self.starts = {}
        self.runs = {}
        self.coil = None
        self.vgate = None
        self.slope = GATE_SLOPE
        self.offset = None
        self._cold = None
        self.wall = 0.0
        self.count = 0

    def ngspice(self, code, vctrl, start, transient=True, tag="", stop=STOP):
        name = f"osc_b{code}_v{int(round(vctrl * 1000))}"
        line = None
        if self.override:
            name += f"_t{self.temperature:g}"
            line = self.temperature
        if not transient:
            name += "_op"
        name += tag
        if self.coil is None:
            try:
                self.coil = coil_at(self.temperature)
            except OSError as error:
                raise MeasurementError(f"coil library: {error}") from error
        deck = oscillator_deck(code, vctrl, start, self.coil, line, transient, stop)
        result = spice.run(self.folder, name, deck, self.header, 5, transient)
        self.wall += result["wall"]
        self.count += 1
        used = set(analysis_temperatures(result["log"]))
        if used != {self.temperature}:
            raise MeasurementError(f"{name}: ran at {sorted(used)} C, not {self.temperature:g} C")
        self.vgate = spice.values(result["log"], ["vgate_dc"])["vgate_dc"]
        return name, result

    def simulate(self, code, vctrl, start, stop=STOP):
        name, result = self.ngspice(code, vctrl, start, stop=stop)
        data = read_wrdata(os.path.join(self.folder, "out.txt"))
        level = start[6][TAIL_GATE]
        offset = rest_offset(self.folder, self.header, level, self.temperature)
        found = measure_run(data, code, offset, stop - (STOP - SETTLE), stop)
        found["seconds"] = result["seconds"]
        found["held"][TAIL_GATE] = level

        # The gates' mean over a cycle must settle at vgate, which carries
        # no current then. It starts offset from their .ic by an amount that
        # changes little from one run to the next.
        found["start"] = (found["common"], start[1] + self.vgate - found["gate_early"],
                          found["tail"], found["amplitude"], found["f"], self.vgate,
                          found["held"], found["coupled"])
        return name, found

    @property
    def cold_start(self):
        """A guessed start for the first run of a sweep without a seed."""
        if self._cold is None:
            gate = GATE_START * self.vdd
            held = {TAIL_GATE: COLD_TAIL}
            self._cold = (COLD_COMMON, gate, 0.3, COLD_SWING, F_TARGET, gate, held)
        return self._cold

    def seeded(self, code, vctrl):
        """The seed's running levels at this band and vctrl, moved to this sweep's vgate
        and by the tail gate offset of the last point both sweeps share."""
        if self.vgate is None:
            self.ngspice(code, vctrl, self.seed.runs[(code, vctrl)]["start"], transient=False)
        start = self.seed.runs[(code, vctrl)]["start"]
        common, gate, tail, swing, frequency, vgate, held = start[:7]
        held = dict(held)
        if self.offset is not None:
            held[TAIL_GATE] += self.offset
        return (common, gate + self.vgate - vgate, tail, swing, frequency, self.vgate,
                held) + start[7:]

    def first_start(self, code, vctrl):
        """The start of a point's first run. The bank drains' levels travel only within a
        band, since another code switches other bits."""
        start = self.nearest_start(code, vctrl)
        if len(start) > 7 and start is not self.cold_start:
            kept = {node: level for node, level in start[7].items() if node not in BANK_NODES}
            same = any(start is run["start"] for (other, _), run in self.runs.items()
                       if other == code)
            if self.seed is not None and (code, vctrl) in self.seed.runs:
                same = same or start[7] is self.seed.runs[(code, vctrl)]["start"][7]
            start = start[:7] + ((start[7] if same else kept),)
        return start

    def nearest_start(self, code, vctrl):
        if (code - 1, vctrl) in self.runs:
            start = self.runs[(code - 1, vctrl)]["start"]
            before = self.runs.get((code - 2, vctrl))
            if before is not None:
                start = start[:6] + (held_trend(start[6], before["start"][6]),) + start[7:]
            return start
        if self.seed is not None and (code, vctrl) in self.seed.runs:
            return self.seeded(code, vctrl)
        if vctrl in self.starts:
            return self.starts[vctrl]
        if any(other == code for other, _ in self.runs):
            nearest = min((abs(other_vctrl - vctrl), other_vctrl) for other, other_vctrl in self.runs
                          if other == code)[1]
            return self.runs[(code, nearest)]["start"]
        return self.start or self.cold_start

    def run(self, code, vctrl):
        key = (code, vctrl)
        if key in self.runs:
            return self.runs[key]

        start = [self.first_start(code, vctrl)]
        start_point = start[0]
        cold = start[0] is self.cold_start or (self.seed is not None and self.offset is None)

        # A start far from its level, or from a guess, takes a longer run for
        # the tank and detector to settle before the window.
        def held(level):
            begin = start[0]
            far = cold and begin is start_point or abs(level - begin[6][TAIL_GATE]) > GATE_FAR
            name, found = self.simulate(code, vctrl, begin[:6] + (dict(begin[6], **{
                TAIL_GATE: level}),) + begin[7:], LONG_STOP if far else STOP)
            say(f"    {name}: tail gate {level:.4f} V, error {found['error'] * 1e3:+.2f} mV")
            start[0] = found["start"]
            return found["error"], (name, found)

        level, (name, found), self.slope, count = find_tail_gate(
            held, start[0][6][TAIL_GATE], self.slope, runs=COLD_RUNS if cold else GATE_RUNS,
            near=not cold)

        # The varactor gates settle for several nanoseconds from a start that
        # misses their running level, so a run that still drifts is repeated
        # at the same level from where it ended.
        for attempt in range(ATTEMPTS - 1):
            if abs(found["drift"]) <= DRIFT_SETTLED:
                break
            name, found = self.simulate(code, vctrl, found["start"])
            count += 1
        if abs(found["drift"]) > DRIFT_LIMIT:
            raise MeasurementError(f"{name}: frequency still moving by {found['drift'] / 1e6:.2f} "
                                   f"MHz across the window after {ATTEMPTS} runs at one level")
        found["tail_gate"], found["runs"], found["slope"] = level, count, self.slope
        self.runs[key] = found
        self.start = self.starts[vctrl] = found["start"]
        if self.seed is not None and key in self.seed.runs:
            self.offset = level - self.seed.runs[key]["tail_gate"]
        say(f"  {name}: {found['f'] / 1e9:.4f} GHz, {found['amplitude']:.3f} V, tail gate "
            f"{level:.4f} V, drift {found['drift'] / 1e6:+.2f} MHz, {found['seconds']:.1f} s, "
            f"{count} run{'s' if count > 1 else ''}")
        return found

    def closed(self, code, vctrl):
        """The tail gate's largest move, over whole cycles, in a CLOSED_RUN run started from
        the found point (code, vctrl), and its move at the end."""
        point = self.run(code, vctrl)
        name, _ = self.ngspice(code, vctrl, point["start"], tag="_closed", stop=CLOSED_RUN)
        data = read_wrdata(os.path.join(self.folder, "out.txt"))
        time = data["time"]
        edges = crossings(time, data["v(tankp)"] - data["v(tankn)"], 0.0, "rise")
        if len(edges) < 9:
            raise MeasurementError(f"{name}: {len(edges)} cycles in the closed-loop run")
        means = np.array([average(time, data[f"v({TAIL_GATE})"], first, last)
                          for first, last in zip(edges[:-1], edges[1:])]) - point["tail_gate"]
        if not np.all(np.isfinite(means)):
            raise MeasurementError(f"{name}: the tail gate is garbled")
        end = average(time, data[f"v({TAIL_GATE})"], edges[-9], edges[-1]) - point["tail_gate"]
        say(f"  {name}: tail gate moved at most {np.max(np.abs(means)) * 1e3:.2f} mV, "
            f"{end * 1e3:+.2f} mV at the end")
        return float(np.max(np.abs(means))), float(end)

    def table(self, codes):
        """Frequencies of codes at VCTRL_POINTS, run one vctrl point at a time."""
        for vctrl in VCTRL_POINTS:
            for code in codes:
                self.run(code, vctrl)
        return {code: [self.runs[(code, v)]["f"] for v in VCTRL_POINTS] for code in codes}

    def tuning(self, code, target=F_TARGET):
        """(vctrl, f) of a band at VCTRL_POINTS, and past them until target is enclosed.

        Points are added one at a time above the window while every frequency
        is below target, or below it while every frequency is above, out to
        RAIL_MARGIN from the rail.
        """
        points = {vctrl: self.run(code, vctrl)["f"] for vctrl in VCTRL_POINTS}
        for upward in (True, False):
            for vctrl in extra_points(self.vdd, upward):
                if brackets(sorted(points.items()), target):
                    break
                edge = max(points) if upward else min(points)
                if (points[edge] < target) != upward:
                    break
                points[vctrl] = self.run(code, vctrl)["f"]
        return points

    def vhold(self):
        """Mean vhold over the runs at VCTRL_POINTS, the same set whatever points were added."""
        levels = [run["vhold"] for (_, vctrl), run in self.runs.items() if vctrl in VCTRL_POINTS]
        return float(np.mean(levels))


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def scaled_table(centres, reference):
    """Every band at one temperature from the bands run at VCTRL_CENTRE there.

    Each band takes its tuning curve in reference, scaled by the ratio of
    its own frequency at VCTRL_CENTRE in centres where it was run, or else by
    that of the nearest band run. Returns the table and the measured flags.
    """
    if not centres:
        raise MeasurementError("no band measured to scale the others from")
    middle = VCTRL_POINTS.index(VCTRL_CENTRE)
    table, flags = {}, {}
    for code in BANDS:
        nearest = nearest_code(centres, code)
        ratio = centres[nearest] / reference[nearest][middle]
        table[code] = list(np.asarray(reference[code], dtype=float) * ratio)
        flags[code] = [code in centres and point == VCTRL_CENTRE for point in VCTRL_POINTS]
    return table, flags


def selectable_bands(corner, vdd, vhold, table, flags):
    """Codes that the band search can end on, by the model's search rule."""
    params = search_parameters(corner, vdd, vhold, table, flags, SEARCH_NOTE)
    return sorted(result.band for result in search_bands(params, margin=F_RESOLVED))


def searched_bands(corner, vdd, sweep, reference):
    """Codes that the band search can end on at the sweep's temperature.

    Only the trial codes that the search visits, and the next lower band of
    the chosen, are run, at VCTRL_CENTRE. The other bands are scaled from
    reference (scaled_table), and the search's outcome never rests on them.
    """
    sweep.run(FIRST_TRIAL, VCTRL_CENTRE)
    while True:
        centres = {code: run["f"] for (code, vctrl), run in sweep.runs.items()
                   if vctrl == VCTRL_CENTRE}
        params = search_parameters(corner, vdd, sweep.vhold(), *scaled_table(centres, reference),
                                   SEARCH_NOTE)
        missing = sorted(set(search_trials(params, margin=F_RESOLVED)) - set(centres))
        if not missing:
            break
        for code in missing:
            sweep.run(code, VCTRL_CENTRE)
    chosen = sorted(result.band for result in search_bands(params, margin=F_RESOLVED))
    for code in sorted(deciding_bands(chosen) - set(centres)):
        sweep.run(code, VCTRL_CENTRE)
    say(f"  at {sweep.temperature:g} C the search tries "
        f"{sorted(search_trials(params, margin=F_RESOLVED))} and "
        f"can end on {chosen}")
    return chosen


def lock_voltages(sweep, codes, vdd):
    """code -> (lock voltage, railed) of each band, from the sweep's own runs."""
    return {code: lock_voltage(sweep.tuning(code).items(), 0.0, vdd) for code in codes}


def deciding_bands(chosen):
    """The chosen codes and the next lower band, whose failed trial the search also relies on."""
    return set(chosen) | ({max(chosen) + 1} & set(BANDS))


def calibration_drift(folder, header, vdd, corner, sweep, table):
    """Lock voltages of the bands chosen at one end of the temperature range and run at the other.

    The corner's own temperature reuses its sweep and its whole band table.
    At the other end the search runs on its own trial codes (searched_bands),
    and only the bands chosen at the opposite end are run at every vctrl point.
    """
    sweeps, chosen = {}, {}
    for temperature in CAL_TEMPS:
        if temperature == sweep.temperature:
            sweeps[temperature] = sweep
            everything = {code: [True] * 3 for code in BANDS}
            chosen[temperature] = selectable_bands(corner, vdd, sweep.vhold(), table, everything)
        else:
            sweeps[temperature] = Sweep(folder, header, vdd, temperature, override=True,
                                        seed=sweep)
            chosen[temperature] = searched_bands(corner, vdd, sweeps[temperature], table)

    cold, hot = CAL_TEMPS
    return {"cold_hot": lock_voltages(sweeps[hot], chosen[cold], vdd),
            "hot_cold": lock_voltages(sweeps[cold], chosen[hot], vdd),
            "sweeps": sweeps, "chosen": chosen}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def lock_figures(figures, stem, locks, vdd, unit=""):
    """The lock voltage farthest from the window's middle, its band, the extremes and a rail flag.

    locks holds code -> (voltage, railed).
    """
    voltages = {code: vlock for code, (vlock, _) in locks.items()}
    worst = farthest(voltages, 0.5 * sum(WINDOW))
    figures[f"{stem}{unit}"] = voltages[worst]
    figures[f"{stem}_band"] = worst
    figures[f"{stem}_low{unit}"] = min(voltages.values())
    figures[f"{stem}_high{unit}"] = max(voltages.values())
    railed = sorted(code for code, (_, rail) in locks.items() if rail)
    figures[f"{stem}_railed"] = int(bool(railed))
    for code in railed:
        say(f"  {stem}: band {code} reaches {F_TARGET / 1e9:g} GHz nowhere from {RAIL_MARGIN:g} "
            f"to {vdd - RAIL_MARGIN:g} V and leaves vctrl at {voltages[code]:g} V")


def temperature_sweeps(folder, header, vdd, sweep, drift):
    """Sweeps at -40, 27 and 125 C, reusing the corner's and the calibration runs."""
    sweeps = {each.temperature: each for each in [sweep, *drift["sweeps"].values()]}
    for temperature in (CAL_TEMPS[0], ROOM_TEMP, CAL_TEMPS[1]):
        if temperature not in sweeps:
            sweeps[temperature] = Sweep(folder, header, vdd, temperature, override=True,
                                        seed=sweep)
    return sweeps


def main():
    if unset_environment("osc.py", ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                    "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")):
        return 2
    started = monotonic()
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    folder = spice.prepare(os.path.join(os.environ["SIGNOFF_DIR"], "osc"))
    figures = {}

    # Band table
    say("bands")
    sweep = Sweep(folder, header, vdd, float(os.environ["SIGNOFF_TEMP"]))
    table = sweep.table(BANDS)
    low, high = band_edges(table)
    overlap, pair = overlap_min(table)
    figures["band_low_ghz"] = low / 1e9
    figures["band_high_ghz"] = high / 1e9
    figures["overlap_min_mhz"] = overlap / 1e6
    figures["overlap_min_band"] = pair
    figures["vhold_v"] = sweep.vhold()

    # Lock voltages at the corner
    say("bands the search can select")
    everything = {code: [True] * 3 for code in BANDS}
    chosen = selectable_bands(corner, vdd, sweep.vhold(), table, everything)
    preset = min(chosen, key=lambda code: (abs(table[code][1] - F_TARGET), code))
    locks = lock_voltages(sweep, chosen, vdd)
    say(f"  bands {chosen}: " + ", ".join(f"{locks[c][0]:.3f} V" for c in chosen))
    lock_figures(figures, "vctrl_lock", locks, vdd, "_v")

    # Device stress
    say("device voltages")
    window_runs = {key: run for key, run in sweep.runs.items() if key[1] in VCTRL_POINTS}
    for name in ("bank_drain_max", "bank_drain_min", "core_vds_max", "core_vgd_max"):
        (code, vctrl), value, where = worst_peak(window_runs, name, name == "bank_drain_min")
        figures[f"{name}_v"] = value
        figures[f"{name}_band"] = code
        figures[f"{name}_vctrl_v"] = vctrl
        say(f"  {name}: {value:.3f} V at {where}, band {code}, vctrl {vctrl} V")
    amplitudes = [run["amplitude"] for run in window_runs.values()]
    figures["amplitude_min_v"] = min(amplitudes)
    figures["amplitude_max_v"] = max(amplitudes)

    # Calibration drift
    say("calibration at one temperature end, run at the other")
    drift = calibration_drift(folder, header, vdd, corner, sweep, table)
    lock_figures(figures, "lock_v_cal_cold_run_hot", drift["cold_hot"], vdd)
    lock_figures(figures, "lock_v_cal_hot_run_cold", drift["hot_cold"], vdd)
    for case in ("cold_hot", "hot_cold"):
        for code, (vlock, railed) in drift[case].items():
            say(f"  {case.replace('_', ' to ')}: band {code} at {vlock:.3f} V"
                + (" (out of reach, vctrl at the rail)" if railed else ""))
    cold, hot = CAL_TEMPS
    figures["cal_cold_temp_c"] = drift["sweeps"][cold].temperature
    figures["cal_hot_temp_c"] = drift["sweeps"][hot].temperature
    figures["vhold_cold_v"] = drift["sweeps"][cold].vhold()
    figures["vhold_hot_v"] = drift["sweeps"][hot].vhold()

    # Amplitude over temperature, each at the tail gate where the loop rests
    say(f"amplitude at {VCTRL_CENTRE} V over temperature")
    by_temperature = temperature_sweeps(folder, header, vdd, sweep, drift)
    levels = {code: {temperature: each.run(code, VCTRL_CENTRE)["amplitude"]
                     for temperature, each in by_temperature.items()} for code in chosen}
    for code in chosen:
        say(f"  band {code}: " + ", ".join(f"{levels[code][t]:.3f} V at {t:g} C"
                                           for t in sorted(levels[code])))
    spread, band, temperature = amplitude_spread(levels)
    figures["amplitude_cold_v"] = levels[band][cold]
    figures["amplitude_room_v"] = levels[band][ROOM_TEMP]
    figures["amplitude_hot_v"] = levels[band][hot]
    figures["amplitude_temperature_pct"] = spread
    figures["amplitude_temperature_band"] = band
    figures["amplitude_temperature_temp_c"] = temperature

    # Each run stands for the closed loop only while its tail gate stays where
    # the run starts it, which one longer run a corner shows.
    say("amplitude loop from a found level")
    largest, end = sweep.closed(preset, VCTRL_CENTRE)
    figures["closed_loop_band"] = preset
    figures["closed_loop_tail_move_mv"] = largest * 1e3
    figures["closed_loop_tail_end_mv"] = end * 1e3

    # Loop gains at the preset band, with the plant from two runs either side
    point = sweep.runs[(preset, VCTRL_CENTRE)]

    def error_at(level):
        start = point["start"]
        _, found = sweep.simulate(preset, VCTRL_CENTRE, start[:6] + (dict(start[6], **{
            TAIL_GATE: level}),) + start[7:], LONG_STOP)
        return found["error"]

    slope = plant_slope(error_at, point["tail_gate"])
    gains = regulation_gains(folder, header, point["tail_gate"], slope)
    figures["regulation_crossover_khz"] = gains["crossover_narrow"] / 1e3
    figures["regulation_boost_crossover_mhz"] = gains["crossover_boost"] / 1e6
    figures["regulation_gm_us"] = gains["gm_narrow"] * 1e6
    figures["regulation_boost_gm_ms"] = gains["gm_boost"] * 1e3
    figures["regulation_plant_v_per_v"] = -slope
    figures["tail_gate_capacitance_pf"] = gains["capacitance"] * 1e12
    say(f"  band {preset}: crossover {gains['crossover_narrow'] / 1e3:.1f} kHz, boosted "
        f"{gains['crossover_boost'] / 1e6:.2f} MHz")

    sweeps = set(by_temperature.values())
    gates = [run["tail_gate"] for each in sweeps for run in each.runs.values()]
    figures["tail_gate_low_v"] = min(gates)
    figures["tail_gate_high_v"] = max(gates)
    figures["osc_points"] = sum(len(each.runs) for each in sweeps)
    figures["drift_max_mhz"] = max(abs(run["drift"]) for each in sweeps
                                   for run in each.runs.values()) / 1e6
    figures["osc_runs"] = sum(each.count for each in sweeps)
    figures["osc_run_minutes"] = sum(each.wall for each in sweeps) / 60
    figures["osc_minutes"] = (monotonic() - started) / 60

    report(figures)
    return 0


if __name__ == "__main__":
    run_bench(main, "osc.py")
