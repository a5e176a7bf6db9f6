# ==============================================================================
# test_loop.py           loop bench refusals and divider tracing
# ==============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

import parts
from measure.waveform import MeasurementError


@pytest.mark.parametrize("script", ["benches/loop.py", "benches/model.py"])
def test_bench_refuses_to_run_outside_signoff(script):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, script], env=environment,
                            capture_output=True, text=True)
    # status 2 and the message show that the script got past its imports
    assert result.returncode == 2
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert " = " not in result.stdout


def test_divider_delays_of_a_known_chain():
    time = np.arange(0, 60e-9, 1e-12)
    tank = np.sin(2 * np.pi * 4e9 * time)
    half = -np.sin(2 * np.pi * 2e9 * (time - 50e-12))
    clk2g = 1.2 * (np.sin(2 * np.pi * 2e9 * (time - 180e-12)) > 0)
    clk1g = 1.2 * (np.sin(2 * np.pi * 1e9 * (time - 380e-12)) > 0)
    fb = 1.2 * (np.sin(2 * np.pi * 125e6 * (time - 700e-12)) > 0)
    data = {"v(tankp)": tank / 2, "v(tankn)": -tank / 2, "v(ip)": half / 2, "v(in)": -half / 2,
            "v(clki)": clk2g, "v(clk1g)": clk1g, "v(fb)": fb}
    delays = parts.divider_delays(time, data, 1.2, parts.DIVIDER_NODES, 40e-9)
    expected = {"div2cml": 50e-12, "cml2cmos": 130e-12, "div2tspc": 200e-12, "div8": 320e-12}
    for stage, value in expected.items():
        assert delays[stage] == pytest.approx(value, abs=2e-12), stage


def test_divider_delays_without_fb_edges_fail():
    time = np.arange(0, 10e-9, 1e-12)
    flat = np.zeros_like(time)
    data = {name: flat for name in parts.DIVIDER_NODES.values()}
    with pytest.raises(MeasurementError):
        parts.divider_delays(time, data, 1.2, parts.DIVIDER_NODES, 1e-9)
