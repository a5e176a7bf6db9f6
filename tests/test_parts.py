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


# ------------------------------------------------------------------------------
# Tail gate search
# ------------------------------------------------------------------------------

def plant(zero, slope=-0.8, bend=0.0):
    """A loop error with a known zero, recording the levels it is run at."""
    levels = []

    def run(level):
        levels.append(level)
        return slope * (level - zero) + bend * (level - zero) ** 2, {"level": level}

    return run, levels


def test_secant_finds_a_known_zero():
    # a first slope 40 % off and a bend: four runs at most, within 0.6 mV
    run, levels = plant(0.4313, slope=-0.56, bend=-4.0)
    level, found, slope, count = parts.find_tail_gate(run, 0.45, slope=-0.8)
    assert level == pytest.approx(0.4313, abs=0.6e-3) and found == {"level": level}
    assert count == len(levels) <= parts.GATE_RUNS
    assert slope == pytest.approx(-0.56, rel=0.1)


def test_secant_steps_at_most_its_largest_step_toward_a_far_zero():
    # 45 mV away: a saturated step of GATE_STEP, then the secant
    run, levels = plant(0.495)
    level, _, _, count = parts.find_tail_gate(run, 0.45)
    assert level == pytest.approx(0.495, abs=0.6e-3)
    steps = [b - a for a, b in zip(levels, levels[1:])]
    assert max(abs(step) for step in steps) <= parts.GATE_STEP + 1e-12
    assert steps[0] == pytest.approx(parts.GATE_STEP)


def test_secant_ends_at_once_on_a_start_at_the_zero():
    run, levels = plant(0.4313)
    assert parts.find_tail_gate(run, 0.4314)[3] == 1 and levels == [0.4314]


def test_secant_with_no_zero_in_range_fails():
    # zero at 1.5 V, past the gate's range, and at 0.1 V, below it
    for zero in (1.5, 0.1):
        run, levels = plant(zero)
        with pytest.raises(MeasurementError):
            parts.find_tail_gate(run, 0.45)
    run, levels = plant(0.1)
    with pytest.raises(MeasurementError, match="left"):
        parts.find_tail_gate(run, 0.21)
    # an error that never falls with the gate, and one that rises with it
    for error in (lambda level: 0.02, lambda level: 0.8 * (level - 0.43)):
        with pytest.raises(MeasurementError):
            parts.find_tail_gate(lambda level: (error(level), None), 0.45)


def test_secant_that_does_not_close_in_its_runs_fails():
    run, levels = plant(0.4313, slope=-0.05)
    with pytest.raises(MeasurementError, match=f"no zero in {parts.GATE_RUNS} runs"):
        parts.find_tail_gate(run, 0.40, slope=-0.8)
    assert len(levels) == parts.GATE_RUNS


def test_secant_of_a_garbled_error_fails():
    with pytest.raises(MeasurementError):
        parts.find_tail_gate(lambda level: (math.nan, None), 0.45)


def fake_once(monkeypatch, zero):
    """oscillator_once whose error is zero at the given tail gate."""
    calls = []

    def once(folder, header, code, vctrl, capacitance, warm, temperature, level, held=True):
        calls.append((capacitance, held, None if warm is None else warm["held"]["xvco.nbias"],
                      level))
        return {"error": -0.8 * (level - zero) if held else None,
                "cvctrl": 1e-12 if capacitance else None,
                "state": {"held": {"xvco.nbias": level, "xvco.amp": level + 0.01,
                                   "xvco.pk": 0.43}},
                "f": 4e9, "wall": 2.0}

    monkeypatch.setattr(parts, "oscillator_once", once)
    return calls


def test_a_settled_start_ramps_at_once_with_the_loop_closed(monkeypatch):
    calls = fake_once(monkeypatch, 0.4213)
    warm = {"held": {node: 0.4214 for node in parts.HELD_NODES}}
    found = parts.oscillator_run("f", "h", 7, 0.6, warm=warm, settled=True)
    assert calls == [(True, False, 0.4214, 0.4214)]
    assert (found["runs"], found["wall"], found["cvctrl"]) == (1, 2.0, 1e-12)


def test_a_warm_run_searches_held_then_ramps_closed(monkeypatch):
    calls = fake_once(monkeypatch, 0.4313)
    warm = {"held": {node: 0.4213 for node in parts.HELD_NODES}}
    found = parts.oscillator_run("f", "h", 7, 0.6, warm=warm)
    # the 10 mV step is confirmed by a run at the same level before the ramp
    assert [(ramp, held) for ramp, held, _, _ in calls] == [(False, True)] * 3 + [(True, False)]
    # each run starts where the run before ended, the ramp at the level found
    assert calls[1][2] == calls[0][3] and calls[3][2] == calls[3][3] == found["tail_gate"]
    assert found["tail_gate"] == pytest.approx(0.4313) and found["runs"] == 4


def test_a_search_leaves_the_amplifier_output_at_the_tail_gate(monkeypatch):
    fake_once(monkeypatch, 0.4213)
    warm = {"held": {node: 0.4214 for node in parts.HELD_NODES}}
    found = parts.oscillator_run("f", "h", 7, 0.6, capacitance=False, warm=warm)
    assert found["runs"] == 1 and found["cvctrl"] is None
    # the amplifier output rests at the tail gate in the closed loop
    assert found["state"]["held"]["xvco.amp"] == found["state"]["held"]["xvco.nbias"] == 0.4214


def test_a_cold_start_searches_without_the_ramp(monkeypatch):
    calls = fake_once(monkeypatch, 0.4313)
    found = parts.oscillator_run("f", "h", 7, 0.6, capacitance=False)
    assert calls[0] == (False, True, None, parts.COLD_TAIL)
    assert all(not ramp for ramp, _, _, _ in calls) and found["cvctrl"] is None


def test_a_run_after_a_long_step_never_ends_the_search():
    # a cold start is at its zero by chance, then lands on it after a 20 mV
    # step: each needs a run after a short step before the search ends
    run, levels = plant(0.4313)
    level, _, _, count = parts.find_tail_gate(run, 0.4313, near=False)
    assert count == 2 and levels == [0.4313, 0.4313]
    run, levels = plant(0.4313, bend=5.0)
    parts.find_tail_gate(run, 0.4513, near=False)
    steps = [abs(b - a) for a, b in zip(levels, levels[1:])]
    assert steps[0] > parts.GATE_FAR and steps[-1] <= parts.GATE_FAR


def test_two_settled_runs_either_side_of_the_zero_end_the_search():
    # a scatter of +-0.3 mV on the error keeps each run from resolving alone
    scatter = iter([0.0, 0.3e-3, -0.3e-3, 0.3e-3, -0.3e-3, 0.3e-3, -0.3e-3, 0.3e-3])

    def run(level):
        return -0.4 * (level - 0.4313) + next(scatter), {"level": level}

    level, found, _, count = parts.find_tail_gate(run, 0.4320, slope=-0.4)
    assert level == pytest.approx(0.4313, abs=1.2e-3) and found == {"level": level}
    assert count <= 3
