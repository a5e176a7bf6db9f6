#!/usr/bin/env python3
# ==============================================================================
# crossings.py           block benches at the crossings of the ranges
# ==============================================================================
"""Run the shortest bench of each analog block at the crossings of the ranges.

Usage: crossings.py [-j JOBS] [--at NAME,...] [--runs NAME,...] [--out DIR] [--table]

Each run is one ngspice process with one thread, or one bench script whose
ngspice runs go one at a time, in a folder of its own under DIR/NAME/RUN.
The table of block figures goes to DIR/table.md and the figures to
DIR/figures.json, over every run folder under DIR, so that runs made by
separate calls share one table. A run that fails stays in the table
as failed. --table writes the table again without running.
"""

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from corner_header import header                                    # noqa: E402
from postdiv import MeasurementError, block_report                  # noqa: E402

BLOCKS = os.path.join(ROOT, "benches", "blocks")
KIT_INIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                        "ngspice", ".spiceinit")


# ------------------------------------------------------------------------------
# Crossings and runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    temp: float = None
    vdd: float = None
    passives: str = None
    about: str = ""


CROSSINGS = (
    Crossing("slow_cold",  "slow", -40, 1.14, None,  "ss, wcs passives, 1.14 V, -40 C"),
    Crossing("fast_hot",   "fast", 125, 1.14, None,  "ff, bcs passives, 1.14 V, 125 C"),
    Crossing("ss_bcs",     "slow", None, None, "bcs", "ss, bcs passives, 1.14 V, 125 C"),
    Crossing("ff_wcs",     "fast", None, None, "wcs", "ff, wcs passives, 1.26 V, -40 C"),
    Crossing("ff_wcs_hot", "fast", 125, 1.14, "wcs",  "ff, wcs passives, 1.14 V, 125 C"),
)

CORNERS = (
    Crossing("typ",  "typ",  about="tt, typ passives, 1.2 V, 27 C"),
    Crossing("slow", "slow", about="ss, wcs passives, 1.14 V, 125 C"),
    Crossing("fast", "fast", about="ff, bcs passives, 1.26 V, -40 C"),
)


@dataclass(frozen=True)
class Run:
    name: str
    deck: str
    params: dict = field(default_factory=dict)


# Runs whose deck writes waveforms, with the function that reads figures from
# their folder into the log.
MEASURED = {"postdiv": block_report}

# Runs of a bench script in place of a deck, with the cells that its decks
# include and its arguments. The fractional path runs its word sequence at
# 4.0 GHz and at 4.3 GHz, the tank of the cell after div23cml at 2.15 GHz
# (design review, DR-19), and its highest counted tank.
SCRIPTS = {"fracdiv": (("div23cml", "cml2cmos", "mmd"),
                       ["--crossing", "--at", "4.3", "-j", "1"])}

# The oscillator deck runs at the two ends of the tuning range, band 0 at
# 0.85 V and band 15 at 0.35 V.
RUNS = (
    Run("osc_top",    "osc.sp", {"code": 0, "vc": 0.85}),
    Run("osc_bottom", "osc.sp", {"code": 15, "vc": 0.35}),
    Run("pump",       "pump.sp"),
    Run("divchain",   "divchain.sp"),
    Run("postdiv",    "postdiv.sp"),
    Run("fracdiv",    "fracdiv.py"),
    Run("bias",       "bias.sp"),
    Run("vmon",       "vmon.sp"),
)


# ------------------------------------------------------------------------------
# Figures of a run
# ------------------------------------------------------------------------------

class RunFailed(Exception):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ABORTS = ("fatal error in ngspice", "simulation(s) aborted", "Timestep too small",
          "no such vector", "Error: circuit not parsed")


def parse_figures(text):
    """Every 'name = number' line of an ngspice log; the last one of a name wins."""
    for mark in ABORTS:
        if mark in text:
            raise RunFailed(f"the log reports '{mark}'")
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    if not figures:
        raise RunFailed("the log holds no figure")
    return figures


# ------------------------------------------------------------------------------
# Table rows
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    block: str
    label: str
    run: str
    keys: tuple
    scale: float = 1.0
    unit: str = ""
    low: float = None
    high: float = None
    pick: str = "one"        # one, min, max or spread (largest distance from zero)
    basis: str = "job"       # spec, job or info


def pick_value(values, pick):
    """One figure out of several: the least, the greatest, or the farthest from zero."""
    if not values:
        raise RunFailed("no figure to pick from")
    if pick == "one":
        if len(values) != 1:
            raise RunFailed(f"{len(values)} figures where one was expected")
        return values[0]
    if pick == "min":
        return min(values)
    if pick == "max":
        return max(values)
    if pick == "spread":
        return max(values, key=abs)
    raise ValueError(f"unknown pick {pick!r}")


def row_value(row, figures):
    """The row's figure from the figures of its run, scaled; RunFailed if one is missing."""
    if figures is None:
        raise RunFailed(f"run {row.run} failed")
    missing = [key for key in row.keys if key not in figures]
    if missing:
        raise RunFailed(f"run {row.run} gives no {', '.join(missing)}")
    return pick_value([figures[key] * row.scale for key in row.keys], row.pick)


def judge(row, value):
    if row.basis == "info":
        return "info"
    if row.low is not None and value < row.low:
        return "missed"
    if row.high is not None and value > row.high:
        return "missed"
    return "met"


def limit_text(row):
    if row.low is not None and row.high is not None:
        text = f"{row.low:g} to {row.high:g}"
    elif row.low is not None:
        text = f"at least {row.low:g}"
    elif row.high is not None:
        text = f"at most {row.high:g}"
    else:
        return ""
    return f"{text} ({row.basis})"


ROWS = (
    Row("osc", "band 0 at 0.85 V", "osc_top", ("osc_f",), 1e-9, "GHz", low=4.10, basis="spec"),
    Row("osc", "band 15 at 0.35 V", "osc_bottom", ("osc_f",), 1e-9, "GHz", high=3.90,
        basis="spec"),
    Row("osc", "amplitude, band 0", "osc_top", ("osc_amp",), 1, "V", basis="info"),
    Row("osc", "amplitude, band 15", "osc_bottom", ("osc_amp",), 1, "V", basis="info"),
    Row("osc", "start-up to 90 %, band 0", "osc_top", ("osc_tstart",), 1e9, "ns", basis="info"),
    Row("osc", "start-up to 90 %, band 15", "osc_bottom", ("osc_tstart",), 1e9, "ns",
        basis="info"),
    Row("osc", "start-up to 98 %, first reach, band 0", "osc_top", ("osc_tnear",), 1e9, "ns",
        basis="info"),
    Row("osc", "start-up to 98 %, first reach, band 15", "osc_bottom", ("osc_tnear",), 1e9,
        "ns", basis="info"),
    Row("osc", "divider ratio on the tank, band 0", "osc_top", ("osc_div_ratio",), 1, "",
        1.999, 2.001),
    Row("osc", "divider ratio on the tank, band 15", "osc_bottom", ("osc_div_ratio",), 1, "",
        1.999, 2.001),
    Row("osc", "bank drain, highest", "osc_top", ("osc_drain_max",), 1, "V", high=1.6,
        basis="spec"),
    Row("osc", "supply current, band 15", "osc_bottom", ("osc_idd",), 1e3, "mA", basis="info"),

    Row("dividers", "division ratio, tank to fb", "divchain", ("divchain_fb_period",), 4e9, "",
        31.9, 32.1),
    Row("dividers", "restart, div8 edges", "divchain", ("divchain_restart_edges",), 1, "",
        basis="info"),
    Row("dividers", "cml2cmos duty, I and Q", "divchain",
        ("divchain_cml2cmos_i_duty", "divchain_cml2cmos_q_duty"), 100, "%", 45, 55,
        pick="min"),
    Row("dividers", "cml2cmos duty, I and Q, highest", "divchain",
        ("divchain_cml2cmos_i_duty", "divchain_cml2cmos_q_duty"), 100, "%", 45, 55,
        pick="max"),
    Row("dividers", "delay, tank to fb", "divchain", ("divchain_delay_total",), 1e9, "ns",
        basis="info"),
    Row("dividers", "supply current", "divchain", ("divchain_idd_total",), 1e3, "mA",
        basis="info"),
    Row("dividers", "bench failures", "divchain", ("divchain_bench_meas_failures",), 1, "",
        0, 0),

    Row("pump", "Icp at 0.6 V", "pump", ("icp",), 1e6, "uA", basis="info"),
    Row("pump", "up at 0.85 V", "pump", ("iup_085",), 1e6, "uA", basis="info"),
    Row("pump", "dn at 0.85 V", "pump", ("idn_085",), 1e6, "uA", basis="info"),
    Row("pump", "mismatch, 0.35 to 0.85 V", "pump",
        ("mismatch_035_pct", "mismatch_060_pct", "mismatch_085_pct"), 1, "%", -2, 2,
        pick="spread"),
    Row("pump", "gain near lock over Icp", "pump", ("slope_over_icp",), 1, "", basis="info"),
    Row("pump", "static phase error", "pump", ("spe",), 1e12, "ps", -30, 30, basis="spec"),
    Row("pump", "ripple spur at 300 MHz/V", "pump", ("spur_dbc",), 1, "dBc", basis="info"),
    Row("pump", "charge with pump_en low", "pump", ("q_disabled",), 1e15, "fC", basis="info"),
    Row("pump", "hold, C1 within 5 mV", "pump", ("hold_c1",), 1e9, "ns", basis="info"),
    Row("pump", "bench failures", "pump", ("nfail",), 1, "", 0, 0),
    Row("pfd", "reset pulse, up and dn", "pump", ("reset_up", "reset_dn"), 1e12, "ps", 150, 250,
        pick="min"),
    Row("pfd", "reset pulse, up and dn, longest", "pump", ("reset_up", "reset_dn"), 1e12, "ps",
        150, 250, pick="max"),

    Row("bias", "start-up, slowest output", "bias",
        ("start_vco", "start_cml", "start_cp", "start_vhold", "start_vgate"), 1e9, "ns",
        high=500, pick="max"),
    Row("bias", "ib_vco", "bias", ("ib_vco_on",), 1e6, "uA", basis="info"),
    Row("bias", "ib_cml", "bias", ("ib_cml_on",), 1e6, "uA", basis="info"),
    Row("bias", "ib_cp", "bias", ("ib_cp_on",), 1e6, "uA", basis="info"),
    Row("bias", "vhold over vdd", "bias", ("vhold_ratio",), 1, "", 0.49, 0.51),
    Row("bias", "vgate", "bias", ("vgate_on",), 1, "V", basis="info"),
    Row("bias", "output current when off, largest", "bias",
        ("ib_vco_off", "ib_cml_off", "ib_cp_off"), 1e6, "uA", pick="spread", basis="info"),
    Row("bias", "ib_vco drop at 0.9 V", "bias", ("ib_vco_at_0v9_percent",), 1, "%",
        basis="info"),

    Row("vmon", "low threshold", "vmon", ("low_mv",), 1e-3, "V", high=0.35),
    Row("vmon", "high threshold", "vmon", ("high_mv",), 1e-3, "V", low=0.85),
    Row("vmon", "supply current", "vmon", ("idd_ua",), 1, "uA", basis="info"),

    Row("postdiv", "divide by 1, frequency", "postdiv", ("div1_freq_min_ghz",), 1, "GHz",
        1.99, 2.01),
    Row("postdiv", "divide by 2, frequency", "postdiv", ("div2_freq_min_ghz",), 1, "GHz",
        0.995, 1.005),
    Row("postdiv", "divide by 4, frequency", "postdiv", ("div4_freq_min_ghz",), 1, "GHz",
        0.4975, 0.5025),
    Row("postdiv", "divide by 1, shortest steady period", "postdiv", ("div1_period_min_ps",),
        1, "ps", low=485),
    Row("postdiv", "divide by 2, shortest steady period", "postdiv", ("div2_period_min_ps",),
        1, "ps", low=970),
    Row("postdiv", "divide by 4, shortest steady period", "postdiv", ("div4_period_min_ps",),
        1, "ps", low=1940),
    Row("postdiv", "divide by 1, shortest steady pulse", "postdiv", ("div1_pulse_min_ps",), 1,
        "ps", basis="info"),
    Row("postdiv", "duty, lowest", "postdiv", ("postdiv_duty_low_pct",), 1, "%", 40, 60),
    Row("postdiv", "duty, highest", "postdiv", ("postdiv_duty_high_pct",), 1, "%", 40, 60),
    Row("postdiv", "pulse across a change less its limit, least", "postdiv",
        ("postdiv_pulse_margin_ps",), 1, "ps", low=0),
    Row("postdiv", "select latency, longest", "postdiv", ("postdiv_latency_max_ns",), 1, "ns",
        high=9),
    Row("postdiv", "supply current, divide by 1", "postdiv", ("div1_idd_ma",), 1, "mA",
        high=1.5),
    Row("postdiv", "steady windows failed", "postdiv", ("postdiv_steady_failures",), 1, "", 0, 0),
    Row("postdiv", "ratio changes failed", "postdiv", ("postdiv_changes",), 1, "", 0, 0),

    Row("fracdiv", "divisions counted wrong, 4.0 GHz", "fracdiv", ("ratio_errors",), 1, "",
        0, 0),
    Row("fracdiv", "divisions counted wrong, 4.3 GHz", "fracdiv", ("ratio_errors_4300mhz",), 1,
        "", 0, 0),
    Row("fracdiv", "divisions judged at each tank", "fracdiv",
        ("divisions_judged", "divisions_judged_4300mhz"), 1, "", pick="min", basis="info"),
    Row("fracdiv", "highest counted tank", "fracdiv", ("f_max_ghz",), 1, "GHz", basis="info"),
    Row("fracdiv", "delay, tank to fbf, median", "fracdiv", ("path_delay_ps",), 1, "ps",
        basis="info"),
    Row("fracdiv", "delay spread over the sequence", "fracdiv", ("path_delay_spread_ps",), 1,
        "ps", basis="info"),
    Row("fracdiv", "restart, tank cycles", "fracdiv", ("restart_cycles",), 1, "", basis="info"),
    Row("fracdiv", "supply current, div23cml", "fracdiv", ("idd_div23cml_ma",), 1, "mA",
        basis="info"),
    Row("fracdiv", "supply current, mmd", "fracdiv", ("idd_mmd_ma",), 1, "mA", basis="info"),
    Row("fracdiv", "supply current, path", "fracdiv", ("idd_total_ma",), 1, "mA", basis="info"),
)


def derived(run, figures):
    """Figures computed from others of the same run."""
    if run == "pump" and "slope" in figures and figures.get("icp"):
        figures["slope_over_icp"] = figures["slope"] / figures["icp"]
    return figures


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def prepare(folder, crossing, run):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(KIT_INIT, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(f"* {crossing.about}\n")
        handle.write(header(crossing.corner, crossing.temp, crossing.vdd, crossing.passives))
    if not run.params:
        return ["header.spice", os.path.join(BLOCKS, run.deck)]

    # ngspice resolves a relative .include from the last file named on its
    # command line, so a deck with changed parameters is copied into the run
    # folder with absolute includes, and the parameters follow them (a .param
    # read later overrides one of the same name).
    with open(os.path.join(BLOCKS, run.deck)) as handle:
        deck = handle.read().splitlines()
    lines, last = [], 0
    for line in deck:
        found = re.match(r"\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if found:
            line = f".include {os.path.normpath(os.path.join(BLOCKS, found.group(1)))}"
            last = len(lines) + 1
        lines.append(line)
    lines[last:last] = [f".param {name} = {value:g}" for name, value in run.params.items()]
    with open(os.path.join(folder, run.deck), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return ["header.spice", run.deck]


def script_command(folder, crossing, run, environment):
    """The bench script's command line, with the variables that signoff would set."""
    cells, arguments = SCRIPTS[run.name]
    folder = os.path.abspath(folder)
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write(f"* cells of {run.name} at {crossing.name}\n")
        for cell in cells:
            handle.write(f".include {os.path.join(ROOT, 'circuits', cell + '.sp')}\n")
    environment.update(SIGNOFF_HEADER=os.path.join(folder, "header.spice"),
                       SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=folder)
    return [sys.executable, os.path.join(ROOT, "benches", run.deck), *arguments]


def simulate(out, crossing, run):
    folder = os.path.join(out, crossing.name, run.name)
    files = prepare(folder, crossing, run)
    status = os.path.join(folder, "status.json")
    if os.path.exists(status):
        os.remove(status)
    commit = commit_name()
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if run.name in SCRIPTS:
        command = script_command(folder, crossing, run, environment)
    else:
        command = ["ngspice", "-b", *files]
    start = time.time()
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(command, cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    seconds = time.time() - start
    if result.returncode == 0 and run.name in MEASURED:
        with open(os.path.join(folder, "run.log"), "a") as log:
            try:
                log.write(MEASURED[run.name](folder))
            except MeasurementError as error:
                log.write(f"{run.name} measurement failed: {error}\n")
    with open(os.path.join(folder, "run.log"), errors="replace") as log:
        text = log.read()
    record = {"crossing": crossing.name, "run": run.name, "seconds": round(seconds, 1),
              "date": time.strftime("%Y-%m-%d", time.gmtime())}
    try:
        if result.returncode != 0:
            program = run.deck if run.name in SCRIPTS else "ngspice"
            raise RunFailed(f"{program} exited with {result.returncode}")
        record["figures"] = derived(run.name, parse_figures(text))
        record["status"] = "ran"
    except RunFailed as error:
        record["figures"] = None
        record["status"] = f"failed: {error}"
    with open(status, "w") as handle:
        json.dump({key: record[key] for key in ("seconds", "date", "status")}
                  | {"commit": commit}, handle)
    print(f"{crossing.name:11} {run.name:11} {record['status']:8} {seconds:7.1f} s",
          file=sys.stderr, flush=True)
    return record


def collect(out):
    """Records of every run folder under out, from its log and status file."""
    records = []
    for crossing in CROSSINGS + CORNERS:
        for run in RUNS:
            folder = os.path.join(out, crossing.name, run.name)
            status = os.path.join(folder, "status.json")
            if not os.path.exists(status):
                continue
            with open(status) as handle:
                record = {"crossing": crossing.name, "run": run.name} | json.load(handle)
            try:
                if record["status"] != "ran":
                    raise RunFailed(record["status"])
                with open(os.path.join(folder, "run.log"), errors="replace") as handle:
                    record["figures"] = derived(run.name, parse_figures(handle.read()))
            except (OSError, RunFailed):
                record["figures"] = None
            records.append(record)
    return records


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def cell(row, figures):
    try:
        value = row_value(row, figures)
    except RunFailed:
        return "failed", None
    return judge(row, value), value


def table(records, crossings, commit):
    by = {(r["crossing"], r["run"]): r for r in records}
    runs = {r["run"] for r in records}
    dates = sorted({r.get("date", "undated") for r in records})
    span = dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"
    lines = [f"Block benches at the crossings, tree {commit}, {span}, "
             "schematic blocks with the extracted bank.", ""]
    lines.append("| Crossing | Devices, passives, supply, temperature |")
    lines.append("|---|---|")
    lines += [f"| {c.name} | {c.about} |" for c in crossings]
    lines.append("")
    lines.append("| Block | Figure | Unit | Limit | " + " | ".join(c.name for c in crossings) + " |")
    lines.append("|---|---|---|---|" + "---|" * len(crossings))
    missed = []
    for row in ROWS:
        if row.run not in runs:
            continue
        cells = []
        for crossing in crossings:
            record = by.get((crossing.name, row.run))
            if record is None:
                cells.append("not run")
                missed.append(f"{row.block}, {row.label}, {crossing.name}: not run")
                continue
            status, value = cell(row, record["figures"])
            if status == "failed":
                cells.append("failed")
            else:
                text = f"{value:.4g}"
                cells.append(text if status in ("met", "info") else f"**{text}** missed")
            if status in ("missed", "failed"):
                missed.append(f"{row.block}, {row.label}, {crossing.name}: {status}")
        lines.append(f"| {row.block} | {row.label} | {row.unit} | {limit_text(row)} | "
                     + " | ".join(cells) + " |")
    lines.append("")
    lines.append("| Crossing | Run | Status | Seconds |")
    lines.append("|---|---|---|---|")
    lines += [f"| {r['crossing']} | {r['run']} | {r['status']} | {r['seconds']} |"
              for r in records]
    return "\n".join(lines) + "\n", missed


def commit_name():
    """The commit of the tree, with a hash of any local change to the circuits and decks."""
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                               capture_output=True, check=True).stdout.strip()
        change = subprocess.run(["git", "diff", "HEAD", "--", "circuits", "benches/blocks"],
                                cwd=ROOT, capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    if not change:
        return found
    return f"{found}+{hashlib.sha1(change).hexdigest()[:7]}"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def choose(names, known, what):
    if not names:
        return None
    wanted = names.split(",")
    unknown = [name for name in wanted if name not in known]
    if unknown:
        raise SystemExit(f"crossings.py: no {what} {', '.join(unknown)}; known: {', '.join(known)}")
    return wanted


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the crossings")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--at", help="crossings or corners, comma-separated")
    parser.add_argument("--runs", help="runs, comma-separated")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--table", action="store_true", help="table of the runs under DIR only")
    options = parser.parse_args(argv)
    everywhere = {c.name: c for c in CROSSINGS + CORNERS}
    at = choose(options.at, everywhere, "crossing")
    crossings = [everywhere[name] for name in at] if at else list(CROSSINGS)
    names = choose(options.runs, [r.name for r in RUNS], "run")
    runs = [r for r in RUNS if names is None or r.name in names]

    failed = False
    if not options.table:
        jobs = [(c, r) for r in runs for c in crossings]
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            results = list(pool.map(lambda job: simulate(options.out, *job), jobs))
        failed = any(r["status"] != "ran" for r in results)

    records = collect(options.out)
    ran = {r["crossing"] for r in records}
    crossings = [c for c in CROSSINGS + CORNERS if c.name in ran]
    commits = sorted({r.get("commit", "unknown") for r in records})
    text, missed = table(records, crossings, ", ".join(commits))
    os.makedirs(options.out, exist_ok=True)
    with open(os.path.join(options.out, "table.md"), "w") as handle:
        handle.write(text)
    with open(os.path.join(options.out, "figures.json"), "w") as handle:
        json.dump(records, handle, indent=1)
    sys.stdout.write(text)
    for line in missed:
        print(f"missed or failed: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
