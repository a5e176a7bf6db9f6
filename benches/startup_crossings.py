#!/usr/bin/env python3
# ==============================================================================
# startup_crossings.py   oscillator start-up from enable at the crossings
# ==============================================================================
"""Start the oscillator from enable with amp_fast at each crossing of the ranges.

Usage: startup_crossings.py [-j JOBS] [--at NAME,...] [--out DIR]

Each crossing runs in a folder of its own under DIR/NAME: a secant search
for the narrow loop's rest of the start-up band at 0.6 V, then the
start-up run. The figures go to DIR/startup.json, and a crossing that fails
is listed with its error.
"""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

from corner_header import header                                    # noqa: E402
from crossings import CROSSINGS                                      # noqa: E402
from measure import spice                                            # noqa: E402
from measure.waveform import MeasurementError                        # noqa: E402

CELLS = ("bias", "vco", "div2cml", "cml2cmos", "div2tspc", "div8", "pfd", "cp", "lf",
         "postdiv", "vmon")
BANK = os.path.join(ROOT, "build", "bank", "bank_merged.spice")


def netlist(folder):
    """The schematic cells with the extracted bank, as signoff gives them to the benches."""
    if not os.path.isfile(BANK):
        raise MeasurementError(f"the extracted bank is missing: {BANK} (make layout)")
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        handle.write(f"* cells at a crossing\n.include {BANK}\n")
        for cell in CELLS:
            handle.write(f".include {os.path.join(ROOT, 'circuits', cell + '.sp')}\n")
    return path


def run_crossing(crossing, out):
    folder = spice.prepare(os.path.join(out, crossing.name))
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(header(crossing.corner, crossing.temp, crossing.vdd, crossing.passives))
    with open(path) as handle:
        lines = handle.read().splitlines()
    temperature = float(next(line.split()[1] for line in lines if line.startswith(".temp")))
    vdd = float(next(line.split("=")[1] for line in lines if line.startswith(".param vdd")))
    os.environ.update(SIGNOFF_NETLIST=netlist(folder), SIGNOFF_TEMP=f"{temperature:g}",
                      SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_HEADER=path)

    import parts
    rest = parts.oscillator_run(folder, path, parts.STARTUP_BAND, parts.VCTRL_CENTRE,
                                capacitance=False)
    time, tank, seconds = parts.startup_run(folder, path)
    found = parts.startup_figures(time, tank, rest["amplitude"])
    parts.startup_report(found)
    return {"about": crossing.about, "settle_us": found["settle"] * 1e6,
            "step_pct": found["step"] * 100, "kick_pct": found["kick"] * 100,
            "rest_pct": found["rested"] * 100, "boosted_v": found["boosted"],
            "rest_v": found["rest"], "tail_gate_v": rest["tail_gate"], "seconds": seconds}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--at", help="crossings, comma-separated")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings", "startup"))
    arguments = parser.parse_args()
    crossings = [c for c in CROSSINGS if not arguments.at or c.name in arguments.at.split(",")]
    if not crossings:
        raise SystemExit(f"startup_crossings.py: no crossing {arguments.at!r}")

    # the benches read the corner from the environment, so each crossing
    # runs in a process of its own
    if len(crossings) > 1:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            codes = list(pool.map(lambda c: os.spawnv(os.P_WAIT, sys.executable, [
                sys.executable, __file__, "--at", c.name, "--out", arguments.out]), crossings))
        results = {}
        for crossing in crossings:
            path = os.path.join(arguments.out, crossing.name, "startup.json")
            with open(path) as handle:
                results.update(json.load(handle))
        with open(os.path.join(arguments.out, "startup.json"), "w") as handle:
            json.dump(results, handle, indent=1)
        for name, found in results.items():
            print(f"{name:12s} " + (f"settled {found['settle_us']:.3f} us, step "
                                    f"{found['step_pct']:+.2f} %" if "error" not in found
                                    else f"failed: {found['error']}"))
        return 0 if all(code == 0 for code in codes) else 1

    crossing = crossings[0]
    try:
        found = run_crossing(crossing, arguments.out)
    except (spice.SimulationError, MeasurementError) as error:
        found = {"about": crossing.about, "error": str(error)}
    with open(os.path.join(arguments.out, crossing.name, "startup.json"), "w") as handle:
        json.dump({crossing.name: found}, handle, indent=1)
    return 1 if "error" in found else 0


if __name__ == "__main__":
    sys.exit(main())
