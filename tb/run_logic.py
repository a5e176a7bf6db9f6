#!/usr/bin/env python3
# ==============================================================================
# run_logic.py           logic bench of pll_ctrl against the loop model
# ==============================================================================
"""Run by signoff as the command bench 'logic'. The exit code is non-zero only
when Icarus, cocotb or the model could not run; a failed case is counted in
'failures' and named on stderr.
"""

import importlib
import os
import shutil
import sys
import time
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


def simulate(build, folder, records):
    """Build and run one Icarus build; returns the cocotb results file."""
    from cocotb_tools.runner import get_runner

    build_dir = folder / f"sim_{build}"
    runner = get_runner("icarus")
    path = os.pathsep.join([str(TB), str(ROOT), os.environ.get("PYTHONPATH", "")])
    try:
        runner.build(sources=sources(build), hdl_toplevel=TOP, build_dir=build_dir,
                     timescale=TIMESCALE, always=True, clean=True,
                     log_file=folder / f"build_{build}.log")
        return runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=build_dir,
                           test_dir=build_dir, seed=SEED, timescale=TIMESCALE,
                           extra_env={"PYTHONPATH": path, "LOGIC_RESULTS": str(records),
                                      "LOGIC_BUILD": build,
                                      "COCOTB_REWRITE_ASSERTION_FILES": "logic_cases.py"},
                           log_file=folder / f"sim_{build}.log")
    except (RuntimeError, SystemExit, OSError) as error:
        raise BenchError(f"{build} build: Icarus or cocotb failed ({error}); "
                         f"see {folder / f'sim_{build}.log'}") from error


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


if __name__ == "__main__":
    sys.exit(main())
