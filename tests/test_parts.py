# ==============================================================================
# test_parts.py          warm starts of the oscillator runs
# ==============================================================================

import math

import numpy as np
import pytest

import parts
from measure.waveform import MeasurementError


def test_tank_start_carries_the_peak_coil_current():
    # 0.5 V differential peak at 4 GHz in 1 nH: 19.9 mA, over 2.3 Ohm 45.8 mV
    line = parts.tank_start(0.68, 0.5, 4e9, (1e-9, 2.3))
    values = dict(item.split("=") for item in line.split()[1:])
    half = 0.5 * 2.3 * 0.5 / (2 * math.pi * 4e9 * 1e-9)
    assert float(values["v(tankp)"]) == pytest.approx(0.68 + half, abs=1e-4)
    assert float(values["v(tankn)"]) == pytest.approx(0.68 - half, abs=1e-4)
    assert half == pytest.approx(0.0229, abs=1e-4)


def test_tank_start_names_the_nodes_under_a_prefix():
    assert "v(xpll.tankp)=" in parts.tank_start(0.6, 0.5, 4e9, (1e-9, 2.3), "xpll.")


def test_held_start_lists_every_level_and_nothing_without_levels():
    line = parts.held_start({"xvco.nbias": 0.4213, "xvco.pk": 0.3702}, "xpll.")
    assert line == ".ic v(xpll.xvco.nbias)=0.4213 v(xpll.xvco.pk)=0.3702"
    assert parts.held_start({}) == ""


def test_held_levels_average_and_a_missing_node_fails():
    time = np.linspace(0, 4e-9, 401)
    data = {"time": time}
    for node in parts.HELD_NODES:
        data[f"v({node})"] = np.where(time < 2e-9, 0.3, 0.5)
    levels = parts.held_levels(data, 2e-9, 4e-9)
    assert levels == {node: pytest.approx(0.5) for node in parts.HELD_NODES}
    del data[f"v({parts.HELD_NODES[-1]})"]
    with pytest.raises(MeasurementError):
        parts.held_levels(data, 2e-9, 4e-9)


def test_warm_start_takes_the_coil_at_the_run_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    state = {"tank_cm": 0.68, "swing": 0.55, "f": 4e9, "tail": 0.21,
             "held": {"xvco.nbias": 0.42}}
    hot, room = parts.warm_start(state, 125.0), parts.warm_start(state)

    def imbalance(text):
        values = dict(item.split("=") for item in text.splitlines()[0].split()[1:])
        return float(values["v(tankp)"]) - float(values["v(tankn)"])

    # tc1 of the tank coil is 0.0039, so 98 K above 27 C the resistance is 1.38 times
    assert imbalance(hot) / imbalance(room) == pytest.approx(1 + 0.0039 * 98, rel=5e-3)
    assert "v(tail)=0.2100" in room and "v(xvco.nbias)=0.4200" in room


def fake_runs(monkeypatch, levels):
    """oscillator_once that ends each call at the next tail gate level of levels."""
    calls = []

    def once(folder, header, code, vctrl, capacitance, warm, temperature, long):
        level = levels[len(calls)]
        calls.append((None if warm is None else warm["held"]["xvco.nbias"], long))
        held = {node: level for node in parts.HELD_NODES}
        return {"state": {"held": held}, "f": 4e9, "wall": 2.0}

    monkeypatch.setattr(parts, "oscillator_once", once)
    return calls


def test_a_cold_run_is_followed_by_warm_runs_until_the_tail_gate_stays(monkeypatch):
    calls = fake_runs(monkeypatch, [0.40, 0.4205, 0.4221, 0.4223])
    found = parts.oscillator_run("f", "h", 7, 0.6, capacitance=False)
    # cold and long, then long again after 20.5 mV, done after 1.6 mV
    assert calls == [(None, True), (0.40, True), (0.4205, True)]
    assert found["state"]["held"]["xvco.nbias"] == 0.4221
    assert (found["runs"], found["wall"]) == (3, 6.0)


def test_a_warm_run_that_moved_repeats_long_and_one_that_never_stays_fails(monkeypatch):
    calls = fake_runs(monkeypatch, [0.43, 0.432, 0.4325])
    warm = {"held": {node: 0.42 for node in parts.HELD_NODES}}
    parts.oscillator_run("f", "h", 7, 0.6, capacitance=False, warm=warm)
    assert calls == [(0.42, False), (0.43, True), (0.432, False)]

    # a short run that creeps by 2.5 mV is repeated long, then short
    calls = fake_runs(monkeypatch, [0.4225, 0.4255, 0.4259])
    parts.oscillator_run("f", "h", 7, 0.6, capacitance=False, warm=warm)
    assert calls == [(0.42, False), (0.4225, True), (0.4255, False)]

    fake_runs(monkeypatch, [0.42 + 0.01 * k for k in range(1, 9)])
    with pytest.raises(MeasurementError):
        parts.oscillator_run("f", "h", 7, 0.6, capacitance=False, warm=warm)


def test_held_trend_steps_on_along_the_two_bands_before():
    last = {"xvco.nbias": 0.430, "xvco.pk": 0.371}
    before = {"xvco.nbias": 0.424, "xvco.pk": 0.370}
    assert parts.held_trend(last, before) == {"xvco.nbias": pytest.approx(0.436),
                                              "xvco.pk": pytest.approx(0.372)}
    assert parts.held_trend(before, last) == {"xvco.nbias": pytest.approx(0.418),
                                              "xvco.pk": pytest.approx(0.369)}
