#!/usr/bin/env python3
# ==============================================================================
# postdiv.py             post-divider ratio changes, pulses and duty
# ==============================================================================
"""Post-divider bench: every ordered change among the out_sel codes the postdiv can see.

Usage: postdiv.py                  sign-off run at the corner that signoff sets
       postdiv.py --block FOLDER   figures of a block bench run, from postdiv.txt in FOLDER
"""

import argparse
import os
import sys
from dataclasses import dataclass, field

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tb"))

from measure import spice                                           # noqa: E402
from measure.waveform import MeasurementError, average, crossings, read_wrdata  # noqa: E402
from parts import OUTPUT_LOAD, control, report, run_bench, unset_environment    # noqa: E402
from postdiv_view import seen_codes, bit_changes                    # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
T_CLK         = 500e-12      # postdiv input, 2 GHz
RATIO         = {0b00: 1, 0b01: 2, 0b11: 4, 0b10: 4}
LADDER        = (0b00, 0b01, 0b11)   # out_sel steps of the register block
PULSE_SHARE   = 0.95         # change pulse over the shorter steady pulse of both settings
PERIOD_SHARE  = 0.97         # steady period over nominal
DUTY_RANGE    = (0.40, 0.60)
SETTLED       = 0.03         # edge spacing within this share of nominal starts the new setting
MIN_PERIODS   = 2            # whole periods in a steady window
LATENCY_LIMIT = 9e-9         # 7 ns of clock waits in the select path and 2 ns of gates
PIN_GROUP     = 1e-9         # pin crossings closer than this are one change
FIRST_CHANGE  = 8.121e-9     # a few clk cycles after the wrap settles, off the clk edges
MAX_STEP      = 5e-12
DATA          = "postdiv.txt"
VECTORS       = ("v(clk_out)", "v(sel0)", "v(sel1)", "v(vdd)", "i(vdut)")


# ------------------------------------------------------------------------------
# Codes and their order
# ------------------------------------------------------------------------------

def visible_codes(ladder=LADDER):
    """Codes that the postdiv can hold while the register block steps along ladder."""
    codes = set()
    for old, new in zip(ladder[:-1], ladder[1:]):
        for first, second in ((old, new), (new, old)):
            codes |= seen_codes(first, bit_changes(first, [(0, second)]))
    return sorted(codes)


def change_sequence(codes):
    """Codes from codes[0] back to it that take every ordered pair of distinct codes once."""
    codes = list(codes)
    if len(codes) < 2 or len(set(codes)) != len(codes):
        raise ValueError(f"codes {codes} must be two or more distinct codes")
    left = {code: [other for other in codes if other != code] for code in codes}
    stack, path = [codes[0]], []
    while stack:
        if left[stack[-1]]:
            stack.append(left[stack[-1]].pop(0))
        else:
            path.append(stack.pop())
    return path[::-1]


# ------------------------------------------------------------------------------
# Edges and pin changes
# ------------------------------------------------------------------------------

def edges(time, values, level):
    """Crossings of level in time order, with +1 for a rise and -1 for a fall."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    times = np.concatenate([rises, falls])
    signs = np.concatenate([np.ones(len(rises)), -np.ones(len(falls))])
    order = np.argsort(times, kind="stable")
    return times[order], signs[order]


@dataclass
class Change:
    time: float
    old: int
    new: int


def code_at(time, sel0, sel1, level, at):
    bit0 = np.interp(at, time, sel0) > level
    bit1 = np.interp(at, time, sel1) > level
    return int(bit1) << 1 | int(bit0)


def pin_changes(time, sel0, sel1, level, group=PIN_GROUP):
    """The code at the start and every change of the select pins (first crossing of each)."""
    found = np.sort(np.concatenate([crossings(time, pin, level, direction)
                                    for pin in (sel0, sel1) for direction in ("rise", "fall")]))
    initial = code_at(time, sel0, sel1, level, time[0])
    changes, code, index = [], initial, 0
    while index < len(found):
        last = index
        while last + 1 < len(found) and found[last + 1] - found[index] < group:
            last += 1
        new = code_at(time, sel0, sel1, level, found[last] + 0.2 * group)
        if new == code:
            raise MeasurementError(f"select pins cross at {found[index]:.4g} s and return "
                                   f"to {code:02b}")
        changes.append(Change(float(found[index]), code, new))
        code, index = new, last + 1
    return initial, changes


# ------------------------------------------------------------------------------
# Steady windows and changes
# ------------------------------------------------------------------------------

@dataclass
class Window:
    code: int
    change: float                  # pin change, or the start of the run
    end: float                     # next pin change, or the end of the run
    start: float = None            # first edge of the setting
    periods: list = field(default_factory=list)
    highs: list = field(default_factory=list)
    lows: list = field(default_factory=list)
    duty: float = None
    current: float = None

    @property
    def nominal(self):
        return RATIO[self.code] * T_CLK

    @property
    def found(self):
        return self.start is not None

    @property
    def latency(self):
        return self.start - self.change

    @property
    def period_min(self):
        return min(self.periods)

    @property
    def pulse_min(self):
        return min(self.highs + self.lows)

    @property
    def frequency(self):
        return 1 / float(np.mean(self.periods))

    @property
    def ok(self):
        return (self.found and self.period_min >= PERIOD_SHARE * self.nominal
                and DUTY_RANGE[0] <= self.duty <= DUTY_RANGE[1])


def first_settled(times, signs, change, end, nominal):
    """Index of the first edge after change from which every spacing of like edges up to end
    lies within SETTLED of nominal and at least MIN_PERIODS periods follow; None if there is
    none."""
    inside = np.nonzero((times > change) & (times <= end))[0]
    if len(inside) < 2 * MIN_PERIODS + 1:
        return None
    spacing = times[inside[2:]] - times[inside[:-2]]
    good = (np.abs(spacing / nominal - 1) <= SETTLED) & (signs[inside[2:]] == signs[inside[:-2]])
    for place in range(len(inside) - 2 * MIN_PERIODS):
        if good[place:].all():
            return int(inside[place])
    return None


def steady_window(times, signs, window, time=None, current=None):
    """Fill window from the first settled edge to its end: periods and pulses between
    its rises, duty over whole periods and the mean supply current over them."""
    first = first_settled(times, signs, window.change, window.end, window.nominal)
    if first is None:
        return window
    keep = (times >= times[first]) & (times <= window.end)
    times, signs = times[keep], signs[keep]
    rises = times[signs > 0]
    if len(rises) < MIN_PERIODS + 1:
        return window
    window.start = float(times[0])
    window.periods = list(np.diff(rises))
    for left, right, sign in zip(times[:-1], times[1:], signs[:-1]):
        (window.highs if sign > 0 else window.lows).append(float(right - left))
    span = (times >= rises[0]) & (times <= rises[-1])
    pairs = zip(times[span][:-1], times[span][1:], signs[span][:-1])
    high = sum(right - left for left, right, sign in pairs if sign > 0)
    window.duty = float(high / (rises[-1] - rises[0]))
    if current is not None:
        window.current = -average(time, current, rises[0], rises[-1])
    return window


def change_pulses(times, change, start):
    """Spans between consecutive edges that end after the pin change and begin before the
    first edge of the new setting."""
    spans = np.diff(times)
    keep = (times[1:] > change) & (times[:-1] < start)
    return spans[keep]


@dataclass
class Crossing:
    old: Window
    new: Window
    pulse_min: float = None
    limit: float = None

    @property
    def ok(self):
        return (self.old.ok and self.new.ok and self.new.latency <= LATENCY_LIMIT
                and self.pulse_min is not None and self.pulse_min >= self.limit)


def analyse(time, out, sel0, sel1, vdd, current=None):
    """Steady windows and changes of a run with clk_out and the select pins."""
    level = 0.5 * vdd
    times, signs = edges(time, out, level)
    initial, changes = pin_changes(time, sel0, sel1, level)
    starts = [float(time[0])] + [c.time for c in changes]
    codes = [initial] + [c.new for c in changes]
    ends = starts[1:] + [float(time[-1])]
    windows = [steady_window(times, signs, Window(code, start, end), time, current)
               for code, start, end in zip(codes, starts, ends)]
    results = []
    for old, new in zip(windows[:-1], windows[1:]):
        result = Crossing(old, new)
        if old.found and new.found:
            pulses = change_pulses(times, new.change, new.start)
            result.limit = PULSE_SHARE * min(old.pulse_min, new.pulse_min)
            result.pulse_min = float(pulses.min()) if len(pulses) else np.inf
        results.append(result)
    return windows, results


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def verdict(ok):
    return "pass" if ok else "FAIL"


def report_lines(windows, results):
    """One line for every steady window and every change."""
    lines = ["steady windows (ps, %, mA):",
             "  seg code ratio  from_ns latency_ns  periods period_min  high_min   low_min"
             "   duty  idd_ma  result"]
    for number, window in enumerate(windows):
        if not window.found:
            lines.append(f"  {number:3d}   {window.code:02b}     {RATIO[window.code]}  "
                         f"{window.change * 1e9:7.3f}  no settled window   FAIL")
            continue
        current = f"{window.current * 1e3:7.3f}" if window.current is not None else "      -"
        lines.append(f"  {number:3d}   {window.code:02b}     {RATIO[window.code]}  "
                     f"{window.change * 1e9:7.3f} {window.latency * 1e9:10.3f}  "
                     f"{len(window.periods):7d} {window.period_min * 1e12:10.1f}"
                     f" {min(window.highs) * 1e12:9.1f} {min(window.lows) * 1e12:9.1f}"
                     f" {window.duty * 100:6.2f} {current}  {verdict(window.ok)}")
    lines.append("changes (ps):")
    lines.append("  change  old new  at_ns  latency_ns  pulse_min     limit  result")
    for number, result in enumerate(results, 1):
        new = result.new
        if result.pulse_min is None:
            lines.append(f"  {number:6d}   {result.old.code:02b}  {new.code:02b} "
                         f"{new.change * 1e9:7.3f}  no settled window   FAIL")
            continue
        lines.append(f"  {number:6d}   {result.old.code:02b}  {new.code:02b} "
                     f"{new.change * 1e9:7.3f} {new.latency * 1e9:11.3f} "
                     f"{result.pulse_min * 1e12:10.1f} {result.limit * 1e12:9.1f}  "
                     f"{verdict(result.ok)}")
    return lines


def figures(windows, results, expected=None):
    """Summary figures; MeasurementError if a window has no settled edges or an expected
    change is missing."""
    found = {(r.old.code, r.new.code) for r in results}
    if expected is not None and not set(expected) <= found:
        missing = sorted(set(expected) - found)
        raise MeasurementError("no change " + ", ".join(f"{a:02b} to {b:02b}" for a, b in missing))
    lost = [w for w in windows if not w.found]
    if lost:
        raise MeasurementError(f"{len(lost)} windows without a settled setting, the first "
                               f"{lost[0].code:02b} from {lost[0].change:.4g} s")
    values = {
        "postdiv_changes": sum(not r.ok for r in results),
        "postdiv_changes_run": len(results),
        "postdiv_steady_failures": sum(not w.ok for w in windows),
        "postdiv_duty_low_pct": 100 * min(w.duty for w in windows),
        "postdiv_duty_high_pct": 100 * max(w.duty for w in windows),
        "postdiv_duty_pct": 100 * max((w.duty for w in windows), key=lambda duty: abs(duty - 0.5)),
        "postdiv_pulse_margin_ps": 1e12 * min(r.pulse_min - r.limit for r in results),
        "postdiv_latency_max_ns": 1e9 * max(r.new.latency for r in results),
        "postdiv_latency_min_ns": 1e9 * min(r.new.latency for r in results),
    }
    for ratio in sorted(set(RATIO.values())):
        own = [w for w in windows if RATIO[w.code] == ratio]
        if not own:
            continue
        values[f"div{ratio}_period_min_ps"] = 1e12 * min(w.period_min for w in own)
        values[f"div{ratio}_pulse_min_ps"] = 1e12 * min(w.pulse_min for w in own)
        values[f"div{ratio}_freq_min_ghz"] = 1e-9 * min(w.frequency for w in own)
        values[f"div{ratio}_duty_min_pct"] = 100 * min(w.duty for w in own)
        values[f"div{ratio}_duty_max_pct"] = 100 * max(w.duty for w in own)
        currents = [w.current for w in own if w.current is not None]
        if currents:
            values[f"div{ratio}_idd_ma"] = 1e3 * max(currents)
    return values


def measure_file(path):
    """Steady windows and changes of a run's wrdata file."""
    data = read_wrdata(path)
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return analyse(data["time"], data["v(clk_out)"], data["v(sel0)"], data["v(sel1)"],
                   float(np.median(data["v(vdd)"])), data["i(vdut)"])


def block_report(folder):
    """Report and figure lines of a block bench run in folder."""
    windows, results = measure_file(os.path.join(folder, DATA))
    lines = report_lines(windows, results)
    try:
        values = figures(windows, results, ordered_pairs(visible_codes()))
    except MeasurementError as error:
        return "\n".join(lines + [f"postdiv measurement failed: {error}"]) + "\n"
    return "\n".join(lines + [f"{name} = {value:.6g}" for name, value in values.items()]) + "\n"


def ordered_pairs(codes):
    return [(old, new) for old in codes for new in codes if old != new]


# ------------------------------------------------------------------------------
# Sign-off deck
# ------------------------------------------------------------------------------

def select_source(name, times, levels):
    """PWL source of one select pin, with 40 ps ramps at times to levels (0 or 1)."""
    volts = ("0", "{vdd}")
    points, level = ["0 0"], 0
    for at, new in zip(times, levels):
        if new != level:
            points += [f"{at:.4e} {volts[level]}", f"{at + 40e-12:.4e} {volts[new]}"]
            level = new
    return f"v{name} {name}src 0 pwl({' '.join(points)})"


def segment(code):
    """Time after a change to code for its latency and a steady window."""
    return LATENCY_LIMIT + (MIN_PERIODS + 0.5) * RATIO[code] * T_CLK


def deck(netlist, sequence, first=FIRST_CHANGE):
    times = list(first + np.cumsum([0.0] + [segment(code) for code in sequence[1:-1]]))
    stop = times[-1] + segment(sequence[-1])
    sources = "\n".join(select_source(f"sel{bit}", times,
                                       [code >> bit & 1 for code in sequence[1:]])
                         for bit in (0, 1))
    return f"""* postdiv ratio changes {' '.join(f'{code:02b}' for code in sequence)}
.include {netlist}

vdut    vdd   0  {{vdd}}
vbench  vddb  0  {{vdd}}

* 2 GHz through a two-stage CMOS buffer like the cml2cmos output
vclk    cksrc 0  pulse(0 {{vdd}} 100p 40p 40p 210p 500p)
xck1p   ckmid cksrc vddb vddb sg13_lv_pmos w=2.0u l=0.13u ng=1
xck1n   ckmid cksrc 0    0    sg13_lv_nmos w=1.0u l=0.13u ng=1
xck2p   clk   ckmid vddb vddb sg13_lv_pmos w=4.0u l=0.13u ng=2
xck2n   clk   ckmid 0    0    sg13_lv_nmos w=2.0u l=0.13u ng=2

* selects through two inverters each
{sources}
xs0ap   selmid0 sel0src vddb vddb sg13_lv_pmos w=1.0u l=0.13u ng=1
xs0an   selmid0 sel0src 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1
xs0bp   sel0    selmid0 vddb vddb sg13_lv_pmos w=1.0u l=0.13u ng=1
xs0bn   sel0    selmid0 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1ap   selmid1 sel1src vddb vddb sg13_lv_pmos w=1.0u l=0.13u ng=1
xs1an   selmid1 sel1src 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1bp   sel1    selmid1 vddb vddb sg13_lv_pmos w=1.0u l=0.13u ng=1
xs1bn   sel1    selmid1 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1

xdut    clk sel0 sel1 clk_out vdd 0 postdiv
cload   clk_out 0 {OUTPUT_LOAD}

* The operating point of the flip-flop loops failed to converge at ss, 1.14 V,
* -40 C, so the run starts from zero and the counter settles in the first wrap.
{control(f"{MAX_STEP:.3g} {stop:.4e} 0 {MAX_STEP:.3g} uic", VECTORS, DATA)}"""


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="post-divider ratio changes")
    parser.add_argument("--block", help="folder of a block bench run to measure")
    options = parser.parse_args(argv)
    if options.block:
        sys.stdout.write(block_report(options.block))
        return 0

    if unset_environment("postdiv.py", ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")):
        return 2
    codes = visible_codes()
    folder = spice.prepare(os.path.join(os.environ["SIGNOFF_DIR"], "postdiv"))
    run = spice.run(folder, "changes", deck(os.environ["SIGNOFF_NETLIST"], change_sequence(codes)),
                    os.environ["SIGNOFF_HEADER"], timeout_minutes=10)
    windows, results = measure_file(os.path.join(folder, DATA))
    for line in report_lines(windows, results):
        print(line, flush=True)
    values = figures(windows, results, ordered_pairs(codes))
    values["postdiv_analysis_s"] = run["seconds"]
    report(values)
    return 0


if __name__ == "__main__":
    run_bench(main, "postdiv.py")
