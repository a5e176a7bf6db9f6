#!/usr/bin/env python3
# ==============================================================================
# plots.py               tuning-curve and lock-transient figures
# ==============================================================================
"""Draw doc/tuning_typ.png and doc/lock_typ.png from a loop bench run.

Usage: plots.py RUN_FOLDER
RUN_FOLDER is a loop bench folder left by signoff, holding header.spice,
cells.spice and loop/settling_edges.txt. The tuning curve reruns the
oscillator bench of that corner at seven control voltages in three bands.
"""

import os
import sys
from concurrent.futures import ProcessPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

VOLTS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)


def tuning_point(job):
    import parts
    from measure import spice
    run_folder, code, vctrl = job
    folder = spice.prepare(os.path.join(run_folder, "plots", f"b{code}_v{vctrl}"))
    result = parts.oscillator_run(folder, os.path.join(run_folder, "header.spice"), code, vctrl,
                                  capacitance=False)
    return code, vctrl, result["f"]


def corner_temperature(header_path):
    """The .temp of a run's model header, which the oscillator's warm starts need."""
    with open(header_path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".temp":
                return words[1]
    raise SystemExit(f"plots.py: {header_path} sets no .temp")


def corner_supply(header_path):
    """The vdd of a run's model header, which the transconductor's operating points need."""
    with open(header_path) as handle:
        for line in handle:
            found = line.strip().lower()
            if found.startswith(".param vdd="):
                return found.split("=", 1)[1]
    raise SystemExit(f"plots.py: {header_path} sets no vdd")


def figures(log_path):
    found = {}
    with open(log_path) as handle:
        for line in handle:
            name, _, value = line.partition(" = ")
            try:
                found[name.strip()] = float(value)
            except ValueError:
                continue
    return found


def main(run_folder):
    run_folder = os.path.abspath(run_folder)
    os.environ["SIGNOFF_NETLIST"] = os.path.join(run_folder, "cells.spice")
    os.environ["SIGNOFF_TEMP"] = corner_temperature(os.path.join(run_folder, "header.spice"))
    os.environ["SIGNOFF_VDD"] = corner_supply(os.path.join(run_folder, "header.spice"))
    printed = figures(os.path.join(run_folder, "command.log"))
    band = int(printed["band"])
    label = "loop bench, " + run_folder[run_folder.find("build/"):]

    jobs = [(run_folder, code, v) for code in (band - 1, band, band + 1) if 0 <= code <= 15
            for v in VOLTS]
    with ProcessPoolExecutor(max_workers=3) as pool:
        points = list(pool.map(tuning_point, jobs))
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for code in sorted({p[0] for p in points}):
        curve = sorted((v, f) for c, v, f in points if c == code)
        axis.plot([v for v, _ in curve], [f / 1e9 for _, f in curve], "o-",
                  label=f"band {code}" + (" (preset)" if code == band else ""))
    axis.axhline(4.0, color="grey", lw=0.8)
    axis.axvspan(0.35, 0.85, color="0.93")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Oscillator tuning, schematic with extracted bank, typical", fontsize=10)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, f"run: {label}", fontsize=6)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "tuning_typ.png"))

    edges = np.loadtxt(os.path.join(run_folder, "loop", "settling_edges.txt"))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    top.plot(edges[:, 0] * 1e6, edges[:, 1] * 1e12)
    top.set_ylabel("fb - ref (ps)")
    top.set_title("Settling run, schematic with phase-domain oscillator, typical",
                  fontsize=10)
    bottom.plot(edges[:, 0] * 1e6, edges[:, 3])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    figure.text(0.01, 0.01, f"run: {label}", fontsize=6)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "lock_typ.png"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
