#!/usr/bin/env python3
# ==============================================================================
# osc.py                 oscillator bands, lock voltages and device stress
# ==============================================================================

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spice                                           # noqa: E402
from measure.waveform import MeasurementError, crossings, fit_quadratic, read_wrdata  # noqa: E402
from model.params import LoopParameters                             # noqa: E402
from model.sequence import search_bands                             # noqa: E402
from parts import (BENCH_PARTS, CLOCK_LOADS, F_REF, F_TARGET, N_DIV, VCTRL_CENTRE,  # noqa: E402
                   VCTRL_POINTS, includes, logic, oscillator_core, say, trap_correction)

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
BANDS         = range(16)
WINDOW        = (0.35, 0.85)     # lock window of vctrl
SETTLE        = 2e-9             # measurement window after the start
STOP          = 7e-9
MAX_STEP      = 5e-12            # 50 steps a cycle
COIL_L        = 1.0e-9           # tank coil of coils.lib
COIL_R        = 2.3
SWING_START   = 0.85             # differential peak, first run only
COMMON_START  = 0.57             # tank common mode over vdd, first run only
GATE_START    = 0.833            # vgate over vdd, first guess
TAIL_START    = 0.2              # tail node, first run only
GATE_EARLY    = (0.5e-9, 2e-9)   # varactor gates just after the start
COUPLING      = 0.9              # varactor gate swing over tank swing
DRIFT_SETTLED = 0.5e6            # first against second half of the window
DRIFT_LIMIT   = 2e6              # the same, after ATTEMPTS runs
ATTEMPTS      = 3
CAL_TEMPS     = (-40.0, 125.0)   # calibration and run temperatures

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

# The search reads only the bands and vhold. The rest of the parameters
# are the plan's values, which the parameter checks need.
PLAN_VALUES = {"icp": {"vctrl": list(VCTRL_POINTS), "up": [150e-6] * 3, "dn": [150e-6] * 3},
               "r1": 13.8e3, "c1": 19e-12, "c2": 0.3e-12, "divider_delay": 0.7e-9,
               "restart_edges": 1, "bias_start": 0.5e-6, "reset_pulse": 200e-12,
               "vmon_low": 0.33, "vmon_high": 0.87, "slip_threshold": 1e-9, "ripple": None}
SEARCH_NOTE = "oscillator bench: bands and vhold measured, cvar not, the rest plan values"

BANK_NODES = [f"xbank.{side}{bit}" for bit in range(4) for side in ("dp", "dn")]


def node_vectors():
    nodes = {"tankp", "tankn", "vhold", "vgate"}
    for drain, gate, source in CORE_DEVICES.values():
        nodes |= {drain, gate, source}
    nodes.discard("0")
    return sorted(f"v({node})" for node in nodes) + [f"v({node})" for node in BANK_NODES]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def quiet_start(common, gate, tail, swing, frequency, vgate):
    """Initial conditions that start the tank at a given swing without a kick.

    A differential .ic of a few hundred millivolts drives an amp through the
    tank coil's series resistance at the operating point, and the spike that
    follows upsets the varactor gates and the off bank drains for tens of
    nanoseconds. Here the coil starts with the peak current of a swing
    (differential peak) at frequency instead, the tank at its running common
    mode, the tail capacitor at its running level, vgate at its operating
    point and the varactor gates centred on gate.
    """
    half = 0.5 * COIL_R * swing / (2 * np.pi * frequency * COIL_L)
    return (f".ic v(tankp)={common + half:.4f} v(tankn)={common - half:.4f}\n"
            f".ic v(xvco.gp)={gate + COUPLING * half:.4f} v(xvco.gn)={gate - COUPLING * half:.4f}\n"
            f".ic v(vgate)={vgate:.4f} v(tail)={tail:.4f} v(ip)=1.1 v(in)=0.9")


def oscillator_deck(code, vctrl, start, temperature=None, transient=True):
    line = "" if temperature is None else f".temp {temperature:g}\n"
    vectors = " ".join(node_vectors())
    analysis = (f"tran 2p {STOP:.4e} 0 {MAX_STEP:.4e}\nwrdata out.txt {vectors}\nrusage all"
                if transient else "")
    return f"""* oscillator at band {code}, vctrl {vctrl} V
{includes()}
{BENCH_PARTS}
{line}{logic('enable', 1)}{oscillator_core(code)}
* div2tspc clock input with its wire, estimated
cclki  clki 0 {CLOCK_LOADS[0]}
vctl   vctrl 0 {vctrl}
{quiet_start(*start)}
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


def analysis_temperatures(log):
    """Every temperature that ngspice reports an analysis at."""
    found = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
    if not found:
        raise MeasurementError("the log names no analysis temperature")
    return [float(value) for value in found]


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


def measure_run(data, code, start=SETTLE, stop=STOP):
    time = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    f, drift = settled_frequency(time, tank, start, stop)
    f *= trap_correction(time, start, stop, f)
    keep = (time >= start) & (time <= stop)
    common = 0.5 * (data["v(tankp)"] + data["v(tankn)"])
    gates = 0.5 * (data["v(xvco.gp)"] + data["v(xvco.gn)"])
    early = (time >= GATE_EARLY[0]) & (time <= GATE_EARLY[1])
    return {"f": f, "drift": drift,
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


def lock_voltage(freqs, low, high, target=F_TARGET):
    """vctrl in [low, high] at which the quadratic through the three VCTRL_POINTS reaches target.

    Where the fit folds over and reaches target twice, the crossing nearer
    VCTRL_CENTRE is the one the loop settles at. A band that cannot reach
    target drives vctrl to the rail, low or high, nearer to it.
    """
    f0, kv, k2 = fit_quadratic(list(zip(VCTRL_POINTS, freqs)), VCTRL_CENTRE)
    roots = np.roots([k2, kv, f0 - target]) if k2 != 0 else np.array([(target - f0) / kv])
    inside = [float(r.real) + VCTRL_CENTRE for r in np.atleast_1d(roots)
              if abs(r.imag) < 1e-9 * max(1.0, abs(r.real))
              and low <= r.real + VCTRL_CENTRE <= high]
    if inside:
        return min(inside, key=lambda v: abs(v - VCTRL_CENTRE))
    return min((low, high), key=lambda v: abs(f0 + kv * (v - VCTRL_CENTRE)
                                              + k2 * (v - VCTRL_CENTRE) ** 2 - target))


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
    """Oscillator runs at one header and temperature.

    Each run starts from the running levels that the run before at the same
    vctrl ended with. The first run at a vctrl starts from those of the seed
    sweep at the same band and vctrl, where there is one.
    """

    def __init__(self, folder, header, vdd, temperature, override=False, seed=None):
        self.folder, self.header = folder, header
        self.temperature, self.override, self.seed = temperature, override, seed
        self.start = (COMMON_START * vdd, GATE_START * vdd, TAIL_START, SWING_START, F_TARGET,
                      GATE_START * vdd)
        self.starts = {}
        self.runs = {}
        self.vgate = None
        self.wall = 0.0
        self.count = 0

    def ngspice(self, code, vctrl, start, transient=True):
        name = f"osc_b{code}_v{int(round(vctrl * 1000))}"
        line = None
        if self.override:
            name += f"_t{self.temperature:g}"
            line = self.temperature
        if not transient:
            name += "_op"
        deck = oscillator_deck(code, vctrl, start, line, transient)
        result = spice.run(self.folder, name, deck, self.header, 5, transient)
        self.wall += result["wall"]
        self.count += 1
        used = set(analysis_temperatures(result["log"]))
        if used != {self.temperature}:
            raise MeasurementError(f"{name}: ran at {sorted(used)} C, not {self.temperature:g} C")
        self.vgate = spice.values(result["log"], ["vgate_dc"])["vgate_dc"]
        return name, result

    def simulate(self, code, vctrl, start):
        name, result = self.ngspice(code, vctrl, start)
        data = read_wrdata(os.path.join(self.folder, "out.txt"))
        found = measure_run(data, code)
        found["seconds"] = result["seconds"]

        # The gates' mean over a cycle must settle at vgate, which carries
        # no current then. It starts offset from their .ic by an amount that
        # changes little from one run to the next.
        found["start"] = (found["common"], start[1] + self.vgate - found["gate_early"],
                          found["tail"], found["amplitude"], found["f"], self.vgate)
        self.start = self.starts[vctrl] = found["start"]
        return name, found

    def seeded(self, code, vctrl):
        """The seed's running levels at this band and vctrl, moved to this sweep's vgate."""
        if self.vgate is None:
            self.ngspice(code, vctrl, self.seed.start, transient=False)
        common, gate, tail, swing, frequency, vgate = self.seed.runs[(code, vctrl)]["start"]
        return (common, gate + self.vgate - vgate, tail, swing, frequency, self.vgate)

    def run(self, code, vctrl):
        key = (code, vctrl)
        if key in self.runs:
            return self.runs[key]

        # The varactor gates settle for tens of nanoseconds from a start
        # that misses their running level by a few millivolts, and that level
        # moves with vctrl and temperature. A run that is still drifting is
        # repeated from the levels it ended with.
        if vctrl in self.starts:
            start = self.starts[vctrl]
        elif self.seed is not None and key in self.seed.runs:
            start = self.seeded(code, vctrl)
        elif any(other == code for other, _ in self.runs):
            start = next(run["start"] for (other, _), run in self.runs.items() if other == code)
        else:
            start = self.start
        for attempt in range(ATTEMPTS):
            name, found = self.simulate(code, vctrl, start)
            start = found["start"]
            if abs(found["drift"]) <= DRIFT_SETTLED:
                break
        if abs(found["drift"]) > DRIFT_LIMIT:
            raise MeasurementError(f"{name}: frequency still moving by {found['drift'] / 1e6:.2f} "
                                   f"MHz across the window after {ATTEMPTS} runs")
        self.runs[key] = found
        say(f"  {name}: {found['f'] / 1e9:.4f} GHz, {found['amplitude']:.3f} V, "
            f"drift {found['drift'] / 1e6:+.2f} MHz, {found['seconds']:.1f} s, run {attempt + 1}")
        return found

    def table(self, codes):
        """Frequencies of codes at VCTRL_POINTS, run one vctrl point at a time."""
        for vctrl in VCTRL_POINTS:
            for code in codes:
                self.run(code, vctrl)
        return {code: [self.runs[(code, v)]["f"] for v in VCTRL_POINTS] for code in codes}

    def vhold(self):
        return float(np.mean([run["vhold"] for run in self.runs.values()]))


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def filled_table(measured, reference):
    """Every band at one temperature: measured bands as run, the rest scaled from reference.

    Each unmeasured band takes the frequency ratio of the nearest measured
    band at the same vctrl point. Returns the table and the measured flags.
    """
    if not measured:
        raise MeasurementError("no band measured to scale the others from")
    table, flags = {}, {}
    for code in BANDS:
        if code in measured:
            table[code], flags[code] = list(measured[code]), [True] * 3
            continue
        nearest = min(measured, key=lambda other: (abs(other - code), other))
        ratio = np.asarray(measured[nearest]) / np.asarray(reference[nearest])
        table[code] = list(np.asarray(reference[code]) * ratio)
        flags[code] = [False] * 3
    return table, flags


def selectable_bands(corner, vdd, vhold, table, flags):
    """Codes that the band search can end on, by the model's search rule."""
    bands = [{"f": [float(f) for f in table[code]], "cvar": [0.0] * 3,
              "measured": list(flags[code])} for code in BANDS]
    params = LoopParameters(corner=corner, vdd=vdd, f_ref=F_REF, n_div=N_DIV, vhold=vhold,
                            bands=bands, notes=SEARCH_NOTE, **PLAN_VALUES)
    return sorted(result.band for result in search_bands(params))


def deciding_bands(chosen):
    """The chosen codes and the next lower band, whose failed trial the search also relies on."""
    return set(chosen) | ({max(chosen) + 1} & set(BANDS))


def calibration_drift(folder, header, vdd, corner, sweep, table):
    """Lock voltages of the bands chosen at one end of the temperature range and run at the other.

    The corner's own temperature reuses its sweep. At the other end the
    bands that decide the search at either temperature are run at every
    vctrl point, and the rest of the table is scaled from the corner.
    """
    sweeps, measured = {}, {}
    for temperature in CAL_TEMPS:
        if temperature == sweep.temperature:
            sweeps[temperature], measured[temperature] = sweep, dict(table)
        else:
            sweeps[temperature] = Sweep(folder, header, vdd, temperature, override=True,
                                        seed=sweep)
            measured[temperature] = {}

    everything = {code: [True] * 3 for code in BANDS}
    wanted = deciding_bands(selectable_bands(corner, vdd, sweep.vhold(), table, everything))
    while True:
        chosen, needed = {}, set()
        for temperature in CAL_TEMPS:
            missing = sorted(wanted - set(measured[temperature]))
            if missing:
                measured[temperature].update(sweeps[temperature].table(missing))
            filled, flags = filled_table(measured[temperature], table)
            chosen[temperature] = selectable_bands(corner, vdd, sweeps[temperature].vhold(),
                                                   filled, flags)
            needed |= deciding_bands(chosen[temperature])
        if needed <= wanted:
            break
        wanted |= needed

    cold, hot = CAL_TEMPS
    return {"cold_hot": {code: lock_voltage(measured[hot][code], 0.0, vdd)
                         for code in chosen[cold]},
            "hot_cold": {code: lock_voltage(measured[cold][code], 0.0, vdd)
                         for code in chosen[hot]},
            "sweeps": sweeps}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def lock_figures(figures, stem, locks, unit=""):
    """The lock voltage farthest from the window's middle, its band, and the lowest and highest."""
    worst = farthest(locks, 0.5 * sum(WINDOW))
    figures[f"{stem}{unit}"] = locks[worst]
    figures[f"{stem}_band"] = worst
    figures[f"{stem}_low{unit}"] = min(locks.values())
    figures[f"{stem}_high{unit}"] = max(locks.values())


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            say(f"osc.py: {name} is not set; run it through signoff")
            return 2
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    folder = spice.prepare(os.path.join(os.environ["SIGNOFF_DIR"], "osc"))
    figures = {}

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

    say("bands the search can select")
    everything = {code: [True] * 3 for code in BANDS}
    chosen = selectable_bands(corner, vdd, sweep.vhold(), table, everything)
    locks = {code: lock_voltage(table[code], 0.0, vdd) for code in chosen}
    lock_figures(figures, "vctrl_lock", locks, "_v")
    say(f"  bands {chosen}: " + ", ".join(f"{locks[c]:.3f} V" for c in chosen))
    if any(vlock in (0.0, vdd) for vlock in locks.values()):
        say("  a band out of reach leaves vctrl at the rail")

    say("device voltages")
    for name in ("bank_drain_max", "bank_drain_min", "core_vds_max", "core_vgd_max"):
        (code, vctrl), value, where = worst_peak(sweep.runs, name, name == "bank_drain_min")
        figures[f"{name}_v"] = value
        figures[f"{name}_band"] = code
        figures[f"{name}_vctrl_v"] = vctrl
        say(f"  {name}: {value:.3f} V at {where}, band {code}, vctrl {vctrl} V")
    amplitudes = [run["amplitude"] for run in sweep.runs.values()]
    figures["amplitude_min_v"] = min(amplitudes)
    figures["amplitude_max_v"] = max(amplitudes)

    say("calibration at one temperature end, run at the other")
    drift = calibration_drift(folder, header, vdd, corner, sweep, table)
    lock_figures(figures, "lock_v_cal_cold_run_hot", drift["cold_hot"])
    lock_figures(figures, "lock_v_cal_hot_run_cold", drift["hot_cold"])
    for case in ("cold_hot", "hot_cold"):
        for code, vlock in drift[case].items():
            say(f"  {case.replace('_', ' to ')}: band {code} at {vlock:.3f} V"
                + (" (out of reach, vctrl at the rail)" if vlock in (0.0, vdd) else ""))
    cold, hot = CAL_TEMPS
    figures["cal_cold_temp_c"] = drift["sweeps"][cold].temperature
    figures["cal_hot_temp_c"] = drift["sweeps"][hot].temperature
    figures["vhold_cold_v"] = drift["sweeps"][cold].vhold()
    figures["vhold_hot_v"] = drift["sweeps"][hot].vhold()

    sweeps = set(drift["sweeps"].values()) | {sweep}
    figures["drift_max_mhz"] = max(abs(run["drift"]) for each in sweeps
                                   for run in each.runs.values()) / 1e6
    figures["osc_runs"] = sum(each.count for each in sweeps)
    figures["osc_run_minutes"] = sum(each.wall for each in sweeps) / 60

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError) as error:
        say(f"osc.py: {error}")
        sys.exit(1)
