# ==============================================================================
# spice.py               ngspice runs for the benches
# ==============================================================================
"""Run ngspice decks in a run folder and read what they wrote."""

import os
import re
import shutil
import subprocess
import time

from measure.waveform import MeasurementError, run_statistics

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Lines of an ngspice log that void a run. Warnings about the kit's own
# model parameters are not among them.
FATAL = re.compile(r"(^|\s)(error|fatal)\b|simulation interrupted|timestep too small"
                   r"|singular matrix|no convergence|aborted", re.IGNORECASE)
HARMLESS = re.compile(r"warning|error: no such vector .*rusage", re.IGNORECASE)


class SimulationError(RuntimeError):
    """ngspice failed, or its log shows an error."""


def prepare(folder):
    """Make folder a run folder with the kit's .spiceinit."""
    os.makedirs(folder, exist_ok=True)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                       "ngspice", ".spiceinit")
    if not os.path.isfile(kit):
        raise SimulationError(f"the kit's .spiceinit is missing: {kit}")
    shutil.copy(kit, os.path.join(folder, ".spiceinit"))
    return folder


def run(folder, name, text, header, timeout_minutes, transient=True):
    """Write deck name.sp into folder, run it after header, and return the log text.

    A transient deck's .control part must end with 'rusage all'. A non-zero
    exit, a fatal line in the log or missing statistics raise SimulationError.
    """
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", header, deck], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=60 * timeout_minutes)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout_minutes} minutes") from error
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}; see {name}.log")
    for line in log.splitlines():
        if FATAL.search(line) and not HARMLESS.search(line):
            raise SimulationError(f"{name}: {line.strip()}")
    points = seconds = None
    if transient:
        try:
            points, seconds = run_statistics(log)
        except MeasurementError as error:
            raise SimulationError(f"{name}: {error}") from error
    return {"log": log, "points": points, "seconds": seconds,
            "wall": time.monotonic() - started}


def values(log, names):
    """Read 'name = number' lines that a deck printed, each exactly once."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([A-Za-z_][\w.()]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasurementError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return found
