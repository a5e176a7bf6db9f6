#!/usr/bin/env python3
# ==============================================================================
# fracdiv.py             fractional divider counts, delay and speed
# ==============================================================================
"""Fractional divider bench: div23cml, cml2cmos and mmd on a sine tank stand-in.

Usage: fracdiv.py                               sign-off run at the corner that signoff sets
       fracdiv.py --crossing [--at GHZ] [-j N]  sequence and highest counted tank only,
                                                with one more sequence run at GHZ
"""

import argparse
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from time import monotonic

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spice                                           # noqa: E402
from measure.waveform import MeasurementError, average, crossings, read_wrdata, trace_back  # noqa: E402
from parts import (FRACTIONAL_OPTIONS, VCTRL_CENTRE, control, oscillator_run,  # noqa: E402
                   report, run_bench, say, unset_environment)

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
RATIO_LOW       = 28
RATIO_HIGH      = 36
F_SEQUENCE      = 4.0e9        # tank of the sequence run and of the restart run
BRACKET         = (4.0e9, 5.4e9)
RESOLUTION      = 25e6         # bisection of the crossings' runs
ABOVE_BAND      = 0.3e9        # sign-off sequence this far above the band, then at the band
BAND            = 1            # the highest band a search trial sets
RUNS            = 2            # ngspice runs at a time

TANK_COMMON     = 0.6          # tank stand-in, as the divider chain's block deck
TANK_AMPLITUDE  = 0.45
TANK_SOURCE     = 100          # Ohm a side
IBIAS           = "20u"        # div23cml bias, an ideal source until the bias block has ib_frac
STEPS_PER_CYCLE = 50
RELEASE         = 3e-9         # rst falls
RESTART_LIMIT   = 40           # tank cycles from the release to the first fbf edge, at most
WORD_DELAY      = 2e-9         # word change after each predicted fbf edge
WORD_CLEARANCE  = 1e-9         # least distance of a word change from any fbf edge
WORD_RAMP       = 40e-12
RESTART_WORD    = 32           # constant ratio of the restart run
RESTART_SPANS   = 3            # divisions of the restart run
WANDER          = 0.4          # tank cycles an fbf edge may sit off the run's mean phase
HELD_READ       = 0.1e-9       # before the release, where fbf must be low
DATA            = "fracdiv.txt"
SUPPLIES        = {"div23cml": "vdiv23", "cml2cmos": "vbuff", "mmd": "vmmd"}
VECTORS         = ("v(tankp)", "v(tankn)", "v(fp)", "v(fn)", "v(clkf)", "v(fbf)", "v(rst)",
                   "v(vdd)", *(f"i({source})" for source in SUPPLIES.values()))
STAGES          = ("mmd", "cml2cmos", "div23cml")

# Every ratio twice with a change at every division: steps of up to 8 either
# way, then single steps up.
SEQUENCE        = (28, 36, 29, 35, 30, 34, 31, 33, 32,
                   28, 29, 30, 31, 32, 33, 34, 35, 36)
TRIAL           = (28, 36, 29, 35, 30, 34, 31, 33, 32)

# each ngspice run holds a slot, so that the bench takes RUNS cores or -j
slots           = threading.Semaphore(RUNS)


# ------------------------------------------------------------------------------
# Word schedule
# ------------------------------------------------------------------------------

@dataclass
class Restart:
    """Where the first fbf edge comes after the release, from a restart run."""
    release: float             # s, rst at half the supply
    cycles: float              # tank cycles from the release to the first edge's tank edge
    delay: float               # s, tank edge to fbf edge

    def first_edge(self, frequency):
        return self.release + self.cycles / frequency + self.delay


@dataclass
class Plan:
    frequency: float
    words: tuple               # ratio of each division judged
    edges: np.ndarray          # predicted fbf edges, one more than words
    changes: list              # (time, ratio), the first at 0
    stop: float


def plan(frequency, words, restart):
    """Predicted fbf edges of words at frequency, and the changes that apply each word
    WORD_DELAY after the edge before the one whose division it sets."""
    words = tuple(int(word) for word in words)
    if not words or any(not RATIO_LOW <= word <= RATIO_HIGH for word in words):
        raise ValueError(f"ratios {words} must lie in {RATIO_LOW} to {RATIO_HIGH}")
    steps = np.concatenate([[0.0], np.cumsum(words)]) / frequency
    edges = restart.first_edge(frequency) + steps
    changes = [(0.0, words[0])] + [(float(edge) + WORD_DELAY, word)
                                   for edge, word in zip(edges[:-2], words[1:])]
    return Plan(frequency, words, edges, changes, float(edges[-1]) + WORD_DELAY)


def words_in_force(changes, edges):
    """The ratio present just before each edge, which sets the division that starts there."""
    times = np.array([time for time, _ in changes])
    ratios = [ratio for _, ratio in changes]
    if len(times) == 0 or times[0] > 0 or np.any(np.diff(times) <= 0):
        raise ValueError("changes must start at 0 and rise in time")
    return [ratios[int(np.searchsorted(times, edge, side="left")) - 1] for edge in edges]


def clearance(changes, edges):
    """Least distance of a word change after the start from any fbf edge; inf without
    changes or edges."""
    times = [time for time, _ in changes[1:]]
    if not times or len(edges) == 0:
        return math.inf
    edges = np.asarray(edges, dtype=float)
    return float(min(np.min(np.abs(edges - time)) for time in times))


# ------------------------------------------------------------------------------
# Cycle counts
# ------------------------------------------------------------------------------

def cycle_counts(tank, edges, wander=WANDER):
    """Tank rising crossings between successive fbf edges, and whether each edge sits
    within wander cycles of the edges' mean phase against the tank.

    Each edge is moved back by the same time, so that it lies half a tank
    cycle from the crossings at the mean phase, and the crossings between
    the moved edges are counted. A constant delay of any length then never
    puts a crossing on a window's end.
    """
    tank = np.sort(np.asarray(tank, dtype=float))
    edges = np.asarray(edges, dtype=float)
    if len(tank) < 3:
        raise MeasurementError(f"{len(tank)} tank crossings, too few to count")
    if len(edges) == 0:
        return [], []
    index = np.searchsorted(tank, edges, side="right") - 1
    if np.any(index < 0) or np.any(index + 1 >= len(tank)):
        raise MeasurementError("an fbf edge lies outside the tank's crossings")
    period = float(np.median(np.diff(tank)))
    phase = (edges - tank[index]) / (tank[index + 1] - tank[index])
    mean = (np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)) % 1.0
    offset = (phase - mean + 0.5) % 1.0 - 0.5
    moved = edges - ((mean - 0.5) % 1.0) * period
    counts = [int(np.count_nonzero((tank > start) & (tank <= stop)))
              for start, stop in zip(moved[:-1], moved[1:])]
    return counts, list(np.abs(offset) <= wander)


@dataclass
class Division:
    word: int
    count: int = None
    steady: bool = False

    @property
    def ok(self):
        return self.count == self.word and self.steady


def divisions(tank, edges, changes, count):
    """The first count divisions after the release, each with the ratio that the contract
    puts in force and the tank cycles counted. A division without its closing edge has
    no count, and one without its opening edge the ratio of the schedule."""
    counts, steady = cycle_counts(tank, edges)
    planned = words_in_force(changes, edges[:count]) if len(edges) else []
    found = []
    for number in range(count):
        if number + 1 < len(edges):
            found.append(Division(planned[number], counts[number],
                                  bool(steady[number] and steady[number + 1])))
        elif number < len(planned):
            found.append(Division(planned[number]))
        else:
            found.append(Division(changes[min(number, len(changes) - 1)][1]))
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Result:
    plan: Plan
    divisions: list
    held: int                  # fbf edges while rst was high, and fbf high at the release
    clearance: float
    release: float
    edges: np.ndarray
    delays: dict = field(default_factory=dict)   # stage -> array, and "total"
    restart_cycles: int = None
    currents: dict = field(default_factory=dict)
    seconds: float = None

    @property
    def errors(self):
        return sum(not division.ok for division in self.divisions) + self.held

    @property
    def passed(self):
        return self.errors == 0 and self.clearance >= WORD_CLEARANCE


def word_sources(changes):
    """One PWL source a word bit, each through two inverters of the bench supply."""
    lines = []
    for bit in range(4):
        level = changes[0][1] - RATIO_LOW >> bit & 1
        points = [f"0 {'{vdd}' if level else '0'}"]
        for time, ratio in changes[1:]:
            new = ratio - RATIO_LOW >> bit & 1
            if new != level:
                old, level = level, new
                points += [f"{time:.5e} {'{vdd}' if old else '0'}",
                           f"{time + WORD_RAMP:.5e} {'{vdd}' if new else '0'}"]
        lines.append(f"vw{bit}   w{bit}src 0 pwl({' '.join(points)})\n"
                     f"xw{bit}ap  w{bit}mid w{bit}src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1\n"
                     f"xw{bit}an  w{bit}mid w{bit}src 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1\n"
                     f"xw{bit}bp  ratio{bit} w{bit}mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1\n"
                     f"xw{bit}bn  ratio{bit} w{bit}mid 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1")
    return "\n".join(lines)


def deck(netlist, frequency, changes, stop):
    step = 1 / (STEPS_PER_CYCLE * frequency)
    words = " ".join(str(ratio) for _, ratio in changes)
    return f"""* fractional divider at {frequency / 1e9:.4f} GHz, ratios {words}
.include {netlist}

* supplies, one a block
vsup    vdd     0  {{vdd}}
vdiv23  vdd_d23 0  {{vdd}}
vbuff   vdd_buf 0  {{vdd}}
vmmd    vdd_mmd 0  {{vdd}}
ibias   vdd     ib_frac {IBIAS}
ven     frac_en 0  {{vdd}}

* tank stand-in through {TANK_SOURCE} Ohm a side
vtkp    srcp    0  dc {TANK_COMMON} sin({TANK_COMMON} {TANK_AMPLITUDE} {frequency:.6e} 0 0 0)
vtkn    srcn    0  dc {TANK_COMMON} sin({TANK_COMMON} {TANK_AMPLITUDE} {frequency:.6e} 0 0 180)
rtkp    srcp    tankp  {TANK_SOURCE}
rtkn    srcn    tankn  {TANK_SOURCE}

* rst through 1 kOhm and two inverters
vrst    rsrc    0  pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + WORD_RAMP:.4e} 0)
rrst    rsrc    rin 1k
xr1p    rb   rin  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr1n    rb   rin  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
xr2p    rst  rb   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr2n    rst  rb   0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1

* words
{word_sources(changes)}

* path
xdiv23  tankp tankn sw fp fn ib_frac frac_en vdd_d23 0 div23cml
xbuff   fp fn clkf vdd_buf 0 cml2cmos
xmmd    clkf ratio0 ratio1 ratio2 ratio3 rst fbf sw vdd_mmd 0 mmd

* fbf loads: the mux input, the modulator's clock pin and 30 um of route
xlfp    lf   fbf  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xlfn    lf   fbf  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
cdsm    fbf  0    5f
cwfb    fbf  0    3f

* The operating point failed to converge at some corners and crossings. Every
* node is shunted to ground, and the prescaler's outputs start apart, off the
* balance of its CML latches.
.ic v(fp)=1.1 v(fn)=0.7
{FRACTIONAL_OPTIONS}
{control(f"{step:.4e} {stop:.5e} 0 {step:.4e}", VECTORS, DATA)}"""


def read_run(path):
    data = read_wrdata(path)
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return data


def measure(data, plan, count=None):
    """Divisions, edges, delays and currents of a run's data against its plan."""
    count = len(plan.words) if count is None else count
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    releases = crossings(time, data["v(rst)"], vdd / 2, "fall")
    if len(releases) != 1:
        raise MeasurementError(f"rst falls {len(releases)} times")
    release = float(releases[0])
    tank = crossings(time, data["v(tankp)"] - data["v(tankn)"], 0.0, "rise")
    every = crossings(time, data["v(fbf)"], vdd / 2, "rise")
    edges = every[every > release]

    # fbf must be low at the release; its level before that is the operating point's
    held = int(np.count_nonzero(every <= release))
    held += int(np.interp(release - HELD_READ, time, data["v(fbf)"]) > vdd / 2)
    result = Result(plan, divisions(tank, edges[:count + 1], plan.changes, count), held,
                    clearance(plan.changes, every), release, edges)
    if len(edges) < 2:
        return result

    # stage delays, traced back from each fbf edge
    chain = [edges, crossings(time, data["v(clkf)"], vdd / 2, "rise"),
             crossings(time, data["v(fp)"] - data["v(fn)"], 0.0, "fall"), tank]
    try:
        stages = trace_back(chain)
    except MeasurementError:
        return result
    result.delays = dict(zip(STAGES, stages))
    result.delays["total"] = sum(stages)
    period = float(np.median(np.diff(tank)))
    traced = edges[0] - float(np.median(result.delays["total"])) + 0.25 * period
    result.restart_cycles = int(np.count_nonzero((tank > release) & (tank <= traced)))

    last = edges[min(count, len(edges) - 1)]
    for block, source in SUPPLIES.items():
        result.currents[block] = -average(time, data[f"i({source})"], edges[0], last)
    return result


def run(folder, header, netlist, plan, name, count=None, minutes=20):
    place = spice.prepare(os.path.join(folder, name))
    with slots:
        found = spice.run(place, name, deck(netlist, plan.frequency, plan.changes, plan.stop),
                          header, minutes)
    try:
        result = measure(read_run(os.path.join(place, DATA)), plan, count)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from error
    result.seconds = found["seconds"]
    return result


# ------------------------------------------------------------------------------
# Path delay
# ------------------------------------------------------------------------------

def restart_plan(frequency):
    stop = RELEASE + (RESTART_LIMIT + RESTART_SPANS * RESTART_WORD) / frequency
    return Plan(frequency, (RESTART_WORD,) * RESTART_SPANS, np.array([]),
                [(0.0, RESTART_WORD)], stop)


def path_delay(folder, header, frequency=F_SEQUENCE, netlist=None):
    """The path's delay from a tank edge to fbf at a constant ratio, fitted over a short run
    from the release, with the restart that places the edges of the other runs.

    Returns the Result, its Restart and the fit: the mean delay from each fbf
    edge back to the tank edge that the count puts it on.
    """
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    tag = f"restart_{frequency / 1e6:.0f}mhz"
    result = run(folder, header, netlist, restart_plan(frequency), tag, minutes=10)
    edges = result.edges
    if len(edges) < RESTART_SPANS + 1:
        raise MeasurementError(f"{tag}: {len(edges)} fbf edges after the release, "
                               f"{RESTART_SPANS + 1} needed")
    if edges[0] > RELEASE + RESTART_LIMIT / frequency + 1e-9:
        raise MeasurementError(f"{tag}: the first fbf edge comes "
                               f"{(edges[0] - result.release) * 1e9:.2f} ns after the release")
    wrong = [division.count for division in result.divisions if not division.ok]
    if wrong or result.held:
        raise MeasurementError(f"{tag}: counts {[d.count for d in result.divisions]} at a "
                               f"constant {RESTART_WORD}, {result.held} edges while rst is high")
    if "total" not in result.delays:
        raise MeasurementError(f"{tag}: the fbf edges could not be traced back to the tank")
    delay = float(np.mean(result.delays["total"]))
    restart = Restart(result.release, (edges[0] - delay - result.release) * frequency, delay)
    return result, restart, delay


# ------------------------------------------------------------------------------
# Highest counted frequency
# ------------------------------------------------------------------------------

def bisect(trial, low, high, resolution):
    """Highest frequency low + k resolution, up to high, at which trial passes.

    high is tried first, because a divider that counts there needs no more
    runs. Below it, low is taken to pass until a trial shows otherwise.
    Returns the frequency, whether any trial passed, and the (frequency,
    passed) of each trial.
    """
    steps = int(round((high - low) / resolution))
    if steps < 1:
        raise ValueError(f"bracket {low:g} to {high:g} holds no step of {resolution:g}")
    tried = []

    def attempt(step):
        frequency = low + step * resolution
        passed = bool(trial(frequency))
        tried.append((frequency, passed))
        return passed

    if attempt(steps):
        return high, True, tried
    good, bad = 0, steps
    while bad - good > 1:
        middle = (good + bad) // 2
        if attempt(middle):
            good = middle
        else:
            bad = middle
    return low + good * resolution, any(passed for _, passed in tried), tried


# ------------------------------------------------------------------------------
# Band 1 at 0.6 V
# ------------------------------------------------------------------------------

def band_frequency(folder, header):
    """Frequency of BAND at VCTRL_CENTRE at the corner, where the amplitude loop rests."""
    place = spice.prepare(os.path.join(folder, "band"))
    with slots:
        found = oscillator_run(place, header, BAND, VCTRL_CENTRE, capacitance=False)
    say(f"  band {BAND} at {VCTRL_CENTRE} V: {found['f'] / 1e9:.4f} GHz after {found['runs']} runs")
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def division_lines(result):
    lines = []
    for number, division in enumerate(result.divisions):
        count = "-" if division.count is None else f"{division.count}"
        lines.append(f"  {number:3d}  word {division.word}  counted {count:>3}"
                     + ("" if division.ok else "  WRONG" if division.count is not None
                        else "  MISSING"))
    return lines


def sequence_figures(result, suffix=""):
    figures = {f"ratio_errors{suffix}": result.errors,
               f"divisions_judged{suffix}": len(result.divisions),
               f"held_edges{suffix}": result.held,
               f"word_clearance_ns{suffix}": result.clearance * 1e9}
    if "total" in result.delays:
        total = result.delays["total"]
        figures[f"path_delay_ps{suffix}"] = float(np.median(total)) * 1e12
        figures[f"path_delay_spread_ps{suffix}"] = float(np.ptp(total)) * 1e12
        figures[f"path_delay_low_ps{suffix}"] = float(np.min(total)) * 1e12
        figures[f"path_delay_high_ps{suffix}"] = float(np.max(total)) * 1e12
        for stage in STAGES:
            figures[f"delay_{stage}_ps{suffix}"] = float(np.median(result.delays[stage])) * 1e12
        figures[f"restart_cycles{suffix}"] = result.restart_cycles
    for block, current in result.currents.items():
        figures[f"idd_{block}_ma{suffix}"] = current * 1e3
    if result.currents:
        figures[f"idd_total_ma{suffix}"] = sum(result.currents.values()) * 1e3
    return figures


def listed(result, name):
    for line in [f"{name}: {result.errors} errors, clearance {result.clearance * 1e9:.2f} ns"] \
            + division_lines(result):
        say(line)


def clear(result, name):
    """MeasurementError where a word changed too near an fbf edge, which voids the contract."""
    if result.clearance < WORD_CLEARANCE:
        raise MeasurementError(f"{name}: a word changed {result.clearance * 1e9:.2f} ns from an "
                               f"fbf edge, under {WORD_CLEARANCE * 1e9:g} ns")


# ------------------------------------------------------------------------------
# Sign-off runs
# ------------------------------------------------------------------------------

def signoff_main(folder, header, netlist, started):
    """The restart run and band 1 side by side, then the word sequence ABOVE_BAND over the
    band's frequency and, only where that fails, at the band's frequency and at
    F_SEQUENCE. The highest counted tank is the frequency of the first sequence that
    passed, a lower bound, usually from one run."""
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        say(f"restart run at {F_SEQUENCE / 1e9:g} GHz, band {BAND} beside it")
        calibration = pool.submit(path_delay, folder, header, F_SEQUENCE, netlist)
        band = band_frequency(folder, header)
        delay, restart, _ = calibration.result()

    tried, result = [], None
    ladder = [band["f"] + ABOVE_BAND, band["f"]] + ([F_SEQUENCE] if F_SEQUENCE < band["f"] else [])
    for frequency in ladder:
        name = f"sequence_{frequency / 1e6:.0f}mhz"
        say(f"{name}: {len(SEQUENCE)} divisions")
        result = run(folder, header, netlist, plan(frequency, SEQUENCE, restart), name)
        listed(result, name)

        # a sequence counted wrong has misplaced edges, so only right counts
        # with a word change near an edge stop the bench
        if result.errors == 0:
            clear(result, name)
        tried.append((frequency, result.passed))
        if result.passed:
            break

    figures = {"sequence_ghz": tried[-1][0] / 1e9}
    figures.update(sequence_figures(result))
    figures["restart_delay_ps"] = float(np.mean(delay.delays["total"])) * 1e12
    if not result.passed:
        report(figures)
        raise MeasurementError("no sequence counted right, down to "
                               f"{tried[-1][0] / 1e9:.3f} GHz")
    figures["f_max_ghz"] = tried[-1][0] / 1e9
    figures["f_max_trials"] = len(tried)
    say("sequences: " + ", ".join(f"{f / 1e9:.3f} GHz {'pass' if ok else 'fail'}"
                                  for f, ok in tried))
    figures["band"] = BAND
    figures["band_ghz"] = band["f"] / 1e9
    figures["margin_ghz"] = figures["f_max_ghz"] - figures["band_ghz"]
    figures["band_runs"] = band["runs"]
    figures["fracdiv_minutes"] = (monotonic() - started) / 60
    report(figures)
    return 0


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="fractional divider bench")
    parser.add_argument("--crossing", action="store_true",
                        help="sequence at 4.0 GHz and the highest counted tank by bisection, "
                             "no band run")
    parser.add_argument("--at", type=float, help="one more sequence run at this tank (GHz)")
    parser.add_argument("-j", "--jobs", type=int, default=RUNS, help="ngspice runs at a time")
    options = parser.parse_args(argv)
    global slots
    slots = threading.Semaphore(max(1, options.jobs))
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    if not options.crossing:
        needed.append("SIGNOFF_TEMP")
    if unset_environment("fracdiv.py", needed):
        return 2
    started = monotonic()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = spice.prepare(os.path.join(os.environ["SIGNOFF_DIR"], "fracdiv"))
    calibrated = threading.Event()
    found = {}

    def sequences():
        calibrated.wait()
        if "restart" not in found:
            return {}
        runs = {"": F_SEQUENCE}
        if options.at:
            runs[f"_{options.at * 1e3:.0f}mhz"] = options.at * 1e9
        results = {}
        for suffix, frequency in runs.items():
            name = f"sequence_{frequency / 1e6:.0f}mhz"
            say(f"{name}: {len(SEQUENCE)} divisions")
            results[suffix] = run(folder, header, netlist,
                                  plan(frequency, SEQUENCE, found["restart"]), name)
        return results

    def speed():
        try:
            say(f"restart run at {F_SEQUENCE / 1e9:g} GHz")
            found["delay"], found["restart"], _ = path_delay(folder, header, F_SEQUENCE)
        finally:
            calibrated.set()
        say(f"  first fbf edge {found['restart'].cycles:.2f} tank cycles and "
            f"{found['restart'].delay * 1e12:.1f} ps after the release")

        def trial(frequency):
            name = f"trial_{frequency / 1e6:.0f}mhz"
            result = run(folder, header, netlist, plan(frequency, TRIAL, found["restart"]), name,
                         minutes=10)
            listed(result, f"{name} ({result.seconds:.1f} s)")

            # Right counts with a word change near an edge mean the edges were
            # misplaced, so the bench stops rather than pass the trial.
            if result.errors == 0:
                clear(result, name)
            return result.passed

        return bisect(trial, *BRACKET, RESOLUTION)

    if not options.crossing:
        return signoff_main(folder, header, netlist, started)

    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        fast = pool.submit(speed)
        words = pool.submit(sequences)
        f_max, passed, tried = fast.result()
        results = words.result()

    figures = {"sequence_ghz": F_SEQUENCE / 1e9}
    for suffix, result in results.items():
        listed(result, f"sequence{suffix}")
        figures.update(sequence_figures(result, suffix))
    figures["restart_delay_ps"] = float(np.mean(found["delay"].delays["total"])) * 1e12

    # figures first, so that a run that voids the contract can be read
    try:
        for suffix, result in results.items():
            clear(result, f"sequence{suffix}")
        if not passed and not results[""].passed:
            raise MeasurementError(f"no tank from {BRACKET[0] / 1e9:g} GHz up counts right")
    except MeasurementError:
        report(figures)
        raise
    figures["f_max_ghz"] = f_max / 1e9
    figures["f_max_above_bracket"] = int(f_max >= BRACKET[1])
    figures["f_max_trials"] = len(tried)
    say("trials: " + ", ".join(f"{f / 1e9:.3f} GHz {'pass' if ok else 'fail'}" for f, ok in tried))
    figures["fracdiv_minutes"] = (monotonic() - started) / 60
    report(figures)
    return 0


if __name__ == "__main__":
    run_bench(main, "fracdiv.py")
