#!/usr/bin/env python3
# ==============================================================================
# startup.py             oscillator start-up from enable with amp_fast
# ==============================================================================
"""Start-up bench: the core from enable with amp_fast, against the narrow loop's rest.

Run by signoff as the command bench 'startup' (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP set). Figures are
printed as 'name = number'; progress goes to stderr.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spice                                           # noqa: E402
from measure.waveform import MeasurementError                       # noqa: E402
from parts import (STARTUP_BAND, STARTUP_ENABLE, VCTRL_CENTRE, oscillator_run,  # noqa: E402
                   report, run_bench, say, startup_figures, startup_report, startup_run,
                   unset_environment)

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
# amp_fast falls once the swing has settled at the corner, and the step is
# read after the fall. The settling after enable was 0.069, 0.282 and 0.044 us
# at typ, slow and fast in the clean-clone CI run of de68fc0. A fall at 1.5
# times that leaves the boosted swing up to 0.2 % short of its rest, which
# the step takes in, so typ and fast fall at 2.6 and 2.2 times. Slow keeps
# the 0.5 us of the earlier run, 1.8 times its settling.
STARTUP_FALLS = {"typ": 0.18e-6, "slow": 0.50e-6, "fast": 0.10e-6}
FALL_MARGIN   = 1.5         # least fall over settling, both from enable


def fall_margin(fall, settle):
    """The fall over the settling, both counted from enable; under FALL_MARGIN the
    boosted swing before the fall is not yet at its rest, so the step is refused."""
    if not settle > 0:
        raise MeasurementError(f"settling of {settle:g} s after enable")
    margin = (fall - STARTUP_ENABLE) / settle
    if margin < FALL_MARGIN:
        raise MeasurementError(f"amp_fast falls {margin:.2f} times the settling after enable, "
                               f"under {FALL_MARGIN:g}; move the fall for this corner")
    return margin


def main():
    if unset_environment("startup.py", ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                        "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")):
        return 2
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in STARTUP_FALLS:
        say(f"startup.py: no fall time for corner {corner}")
        return 2
    fall = STARTUP_FALLS[corner]
    started = monotonic()
    header = os.environ["SIGNOFF_HEADER"]
    folder = spice.prepare(os.path.join(os.environ["SIGNOFF_DIR"], "startup"))

    # The start-up run is the longer, so the rest's search runs beside it.
    with ThreadPoolExecutor(max_workers=1) as pool:
        say(f"start-up from enable, amp_fast falling at {fall * 1e6:g} us, in the background")
        job = pool.submit(startup_run, folder, header, fall=fall)
        say(f"the narrow loop's rest, band {STARTUP_BAND} at {VCTRL_CENTRE} V")
        rest = oscillator_run(spice.prepare(os.path.join(folder, "rest")), header, STARTUP_BAND,
                              VCTRL_CENTRE, capacitance=False)
        say("waiting for the start-up from enable")
        time, tank, seconds = job.result()

    found = startup_figures(time, tank, rest["amplitude"], fall)
    startup_report(found)
    figures = {"amplitude_settle_us": found["settle"] * 1e6,
               "amplitude_boost_step_pct": found["step"] * 100,
               "amplitude_boost_kick_pct": found["kick"] * 100,
               "amplitude_boost_rest_pct": found["rested"] * 100,
               "amp_start_pct": found["start"] * 100,
               "amp_tau_fast_ns": found["tau_fast"] * 1e9,
               "boosted_swing_v": found["boosted"],
               "rest_swing_v": found["rest"],
               "rest_tail_gate_v": rest["tail_gate"],
               "startup_band": STARTUP_BAND,
               "startup_fall_us": fall * 1e6,
               "startup_fall_margin": fall_margin(fall, found["settle"]),
               "startup_run_minutes": seconds / 60,
               "startup_minutes": (monotonic() - started) / 60}
    report(figures)
    return 0


if __name__ == "__main__":
    run_bench(main, "startup.py")
