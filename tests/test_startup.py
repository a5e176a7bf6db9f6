# ==============================================================================
# test_startup.py        start-up bench on known swings
# ==============================================================================
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import parts
import startup
from measure.waveform import MeasurementError

TAU = 20e-9
# settling after enable in the clean-clone CI run of de68fc0
SETTLED = {"typ": 0.069e-6, "slow": 0.282e-6, "fast": 0.044e-6}


def start_up(fall, boosted=0.5, kick=-0.01, step=2e-12):
    """A 4 GHz tank whose swing rises from enable to boosted with TAU and moves by kick
    once amp_fast falls at fall."""
    time = np.arange(0, fall + parts.STARTUP_AFTER, step)
    rising = boosted * (1 - np.exp(-np.clip(time - parts.STARTUP_ENABLE, 0, None) / TAU))
    swing = np.where(time > fall, boosted * (1 + kick), rising)
    return time, swing * np.sin(2 * math.pi * 4e9 * time)


# ------------------------------------------------------------------------------
# Fall time
# ------------------------------------------------------------------------------

def test_fall_margin_counts_both_times_from_enable():
    fall = 0.15e-6
    assert startup.fall_margin(fall, 0.074e-6) == pytest.approx(2.0)
    settle = (fall - parts.STARTUP_ENABLE) / 1.49
    with pytest.raises(MeasurementError, match="under 1.5"):
        startup.fall_margin(fall, settle)
    with pytest.raises(MeasurementError):
        startup.fall_margin(fall, 0.0)


@pytest.mark.parametrize("corner", sorted(SETTLED))
def test_each_corner_falls_at_least_one_and_a_half_settlings_after_enable(corner):
    fall = startup.STARTUP_FALLS[corner]
    assert startup.fall_margin(fall, SETTLED[corner]) >= startup.FALL_MARGIN
    assert fall <= parts.STARTUP_FALL


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench_environment(monkeypatch, tmp_path, corner):
    for name, value in (("HEADER", "h"), ("NETLIST", "cells.spice"), ("DIR", str(tmp_path)),
                        ("VDD", "1.2"), ("CORNER", corner), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def test_bench_reads_settling_and_step_at_its_corners_fall(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path, "typ")
    fall = startup.STARTUP_FALLS["typ"]
    falls, bands = fake_runs(monkeypatch)
    assert startup.main() == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert falls == [fall] and bands == [(parts.STARTUP_BAND, 0.6, False)]
    assert figures["amplitude_settle_us"] == pytest.approx(TAU * math.log(50) * 1e6, abs=1e-3)
    # the narrow rest lies 2 % above the boosted swing, more than the kick
    assert figures["amplitude_boost_step_pct"] == pytest.approx(2.0, abs=0.1)
    assert figures["amplitude_boost_kick_pct"] == pytest.approx(-1.0, abs=0.1)
    assert figures["amp_tau_fast_ns"] == pytest.approx(TAU * 1e9, rel=0.02)
    assert figures["startup_fall_us"] == pytest.approx(fall * 1e6)
    assert figures["startup_run_minutes"] == pytest.approx(1.5)


def test_a_swing_too_slow_for_the_corners_fall_fails(monkeypatch, tmp_path, capsys):
    # 20 ns settles in about 75 ns, more than 98 ns from enable to the fall over 1.5
    bench_environment(monkeypatch, tmp_path, "fast")
    fake_runs(monkeypatch)
    with pytest.raises(MeasurementError, match="under 1.5"):
        startup.main()
    assert " = " not in capsys.readouterr().out


def fake_runs(monkeypatch):
    falls, bands = [], []

    def fake_startup(folder, header, fall=parts.STARTUP_FALL):
        falls.append(fall)
        return (*start_up(fall), 90.0)

    def fake_rest(folder, header, code, vctrl, capacitance=True):
        bands.append((code, vctrl, capacitance))
        return {"amplitude": 0.51, "tail_gate": 0.432}

    monkeypatch.setattr(startup, "startup_run", fake_startup)
    monkeypatch.setattr(startup, "oscillator_run", fake_rest)
    return falls, bands


def test_bench_refuses_a_corner_without_a_fall(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path, "cold")
    assert startup.main() == 2
    assert " = " not in capsys.readouterr().out


def test_bench_refuses_to_run_outside_signoff():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/startup.py"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
