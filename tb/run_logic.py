#!/usr/bin/env python3
# ==============================================================================
# run_logic.py           logic bench of pll_ctrl against the loop model
# ==============================================================================
"""Run by signoff as the command bench 'logic', and with --frac as the bench
'frac_logic' of the fractional and modulator cases. The exit code is non-zero
only when Icarus, cocotb or the model could not run; a failed case is counted
in 'failures' and named on stderr.
"""

import importlib
import os
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB   = ROOT / "tb"
sys.path.insert(0, str(TB))
sys.path.insert(0, str(ROOT))

from bench_results import ResultError, read_records, read_verdicts, summarise   # noqa: E402
from case_plan import CORNERS, aperture_cases, main_cases                        # noqa: E402

TIMESCALE = ("1ns", "1ps")
TOP       = "pll_ctrl"
SEED      = 1


class BenchError(Exception):
    """A tool, the model or a case file that could not run."""


def say(message):
    print(message, file=sys.stderr, flush=True)


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "logic"
    return ROOT / "build" / "work" / "logic" / "bench"


# ------------------------------------------------------------------------------
# Preconditions
# ------------------------------------------------------------------------------

def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    try:
        importlib.import_module("cocotb_tools.runner")
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error


def check_model():
    try:
        for module in ("model.event", "model.sequence"):
            importlib.import_module(module)
        from model.params import LoopParameters
    except Exception as error:
        raise BenchError(f"the loop model does not import: {error}") from error
    for corner in CORNERS:
        path = ROOT / "tests" / "cases" / f"loop_params_{corner}.json"
        try:
            LoopParameters.from_json(path)
        except Exception as error:
            raise BenchError(f"case file {path.name}: {error}") from error


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def sources(build):
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no SystemVerilog sources in rtl/")
    if build == "aperture":
        files = [path for path in files if path.name != "pll_capture.sv"]
        files.append(TB / "aperture_capture.sv")
    return files


def simulate(build, folder, records, module="logic_cases", tag=None):
    """Build and run one Icarus build of module's cases; returns the cocotb results file."""
    from cocotb_tools.runner import get_runner

    tag = tag or build
    build_dir = folder / f"sim_{tag}"
    runner = get_runner("icarus")
    path = os.pathsep.join([str(TB), str(ROOT), os.environ.get("PYTHONPATH", "")])
    try:
        runner.build(sources=sources(build), hdl_toplevel=TOP, build_dir=build_dir,
                     timescale=TIMESCALE, always=True, clean=True,
                     log_file=folder / f"build_{tag}.log")
        return runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir,
                           test_dir=build_dir, seed=SEED, timescale=TIMESCALE,
                           extra_env={"PYTHONPATH": path, "LOGIC_RESULTS": str(records),
                                      "LOGIC_BUILD": build,
                                      "COCOTB_REWRITE_ASSERTION_FILES": f"{module}.py"},
                           log_file=folder / f"sim_{tag}.log")
    except (RuntimeError, SystemExit, OSError) as error:
        raise BenchError(f"{tag} build: Icarus or cocotb failed ({error}); "
                         f"see {folder / f'sim_{tag}.log'}") from error


def main():
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    records = folder / "records.jsonl"
    records.unlink(missing_ok=True)
    started = time.time()

    try:
        check_tools()
        check_model()
        verdicts = {}
        for build in ("main", "aperture"):
            say(f"logic: {build} build in {folder}")
            verdicts.update(read_verdicts(simulate(build, folder, records)))
        summary = summarise(main_cases() + aperture_cases(), read_records(records), verdicts)
    except (BenchError, ResultError) as error:
        say(f"logic: {error}")
        return 1

    say(f"logic: {len(summary.failed)} of {len(main_cases()) + len(aperture_cases())} cases "
        f"failed in {time.time() - started:.0f} s")
    for message in summary.messages:
        say(f"logic: {message}")
    if summary.failed:
        say("logic: failed cases: " + ", ".join(summary.failed))

    print(f"failures = {len(summary.failed)}")
    if summary.unknown_outputs is not None:
        print(f"unknown_outputs = {summary.unknown_outputs}")
    for name, value in summary.figures.items():
        print(f"{name} = {value:g}")

    if summary.broken or summary.unknown_outputs is None:
        say("logic: cases that could not run: " + ", ".join(summary.broken or ["reset"]))
        return 1
    return 0


# ------------------------------------------------------------------------------
# Fractional bench
# ------------------------------------------------------------------------------
# The fractional cases run as their own build of pll_ctrl and the modulator's
# cases as the builds of tb/dsm_cases.py; the integer bench above is left
# exactly as it was.

def frac_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "frac_logic"
    return ROOT / "build" / "work" / "logic" / "frac"


def check_frac_model():
    try:
        for module in ("model.dsm", "model.frac"):
            importlib.import_module(module)
    except Exception as error:
        raise BenchError(f"the fractional model does not import: {error}") from error
    for name in ("frac_cases", "dsm_cases"):
        if not (TB / f"{name}.py").is_file():
            raise BenchError(f"tb/{name}.py is missing")


def read_times(path):
    """Seconds of every test in a cocotb results.xml."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ResultError(f"{path}: {error}") from error
    times = {}
    for test in root.iter("testcase"):
        name = test.get("name")
        try:
            seconds = float(test.get("time"))
        except (TypeError, ValueError) as error:
            raise ResultError(f"{path}: test {name} has no time") from error
        times[name] = times.get(name, 0.0) + seconds
    return times


def merge_dsm(summary, outcomes, expected):
    """Add the modulator's outcomes, (case, passed, message), to the summary."""
    seen = {case for case, _, _ in outcomes}
    for case in expected:
        if case not in seen:
            summary.failed.append(case)
            summary.broken.append(case)
            summary.messages.append(f"{case}: not run (no outcome)")
            summary.figures[f"case_{case}"] = 0
    for case, passed, message in outcomes:
        if case not in expected:
            summary.broken.append(case)
            summary.messages.append(f"{case}: run but not expected")
            continue
        summary.figures[f"case_{case}"] = int(passed)
        if not passed:
            summary.failed.append(case)
            summary.messages.append(f"{case}: {message}")
            if message == "not run" or message.startswith("error:"):
                summary.broken.append(case)
    return summary


def frac_main():
    folder = frac_folder()
    folder.mkdir(parents=True, exist_ok=True)
    records = folder / "records.jsonl"
    records.unlink(missing_ok=True)
    started = time.time()

    try:
        check_tools()
        check_model()
        check_frac_model()
        import dsm_cases
        from frac_plan import LISTED_MISSES, frac_cases
    except (BenchError, ImportError) as error:
        say(f"frac_logic: {error}")
        return 1

    try:
        say(f"frac_logic: frac build in {folder}")
        results = simulate("main", folder, records, "frac_cases", "frac")
        times = read_times(results)
        summary = summarise(frac_cases(), read_records(records), read_verdicts(results))

        say(f"frac_logic: modulator builds in {folder}")
        outcomes = dsm_cases.run_cases(folder)
        for path in sorted(folder.glob("dsm_*/results.xml")):
            times.update(read_times(path))
        expected = frac_cases() + dsm_cases.dsm_cases()
        merge_dsm(summary, outcomes, dsm_cases.dsm_cases())
    except (BenchError, ResultError, dsm_cases.DsmBenchError) as error:
        say(f"frac_logic: {error}")
        return 1

    missed = [case for case in summary.failed
              if case in LISTED_MISSES and case not in summary.broken]
    failed = [case for case in summary.failed if case not in missed]
    for case in expected:
        verdict = "fail" if case in summary.failed else "pass"
        if case in missed:
            verdict = "miss"
        cycles = summary.figures.get(f"{case}_cycles")
        counted = f"  {cycles:.0f} cycles" if cycles is not None else ""
        say(f"frac_logic: {case:28s} {verdict}  {times.get(case, 0.0):6.2f} s{counted}")
    say(f"frac_logic: {len(failed)} of {len(expected)} cases failed and {len(missed)} "
        f"listed misses failed in {time.time() - started:.0f} s")
    for message in summary.messages:
        say(f"frac_logic: {message}")
    if failed:
        say("frac_logic: failed cases: " + ", ".join(failed))
    for case in missed:
        say(f"frac_logic: listed miss {case}: {LISTED_MISSES[case]}")
    for case in sorted(set(LISTED_MISSES) - set(missed)):
        say(f"frac_logic: listed miss {case} passed in this run")

    print(f"failures = {len(failed)}")
    print(f"listed_misses = {len(missed)}")
    for name, value in summary.figures.items():
        print(f"{name} = {value:g}")

    if summary.broken:
        say("frac_logic: cases that could not run: " + ", ".join(summary.broken))
        return 1
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments == ["--frac"]:
        sys.exit(frac_main())
    if arguments:
        say(f"logic: unknown arguments {' '.join(arguments)} (only --frac)")
        sys.exit(2)
    sys.exit(main())
