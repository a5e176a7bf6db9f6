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

def plant(zero, slope=parts.GATE_SLOPE, bend=0.0):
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
    """oscillator_once whose error is zero at the given tail gate, whose gate has moved
    by 10 mV at the end of each run and whose pk ends 50 mV below the run's level."""
    calls = []

    def once(folder, header, code, vctrl, capacitance, warm, temperature, level):
        calls.append((capacitance, None if warm is None else warm["held"]["xvco.nbias"], level,
                      None if warm is None else warm["held"]["xvco.pk"]))
        return {"error": parts.GATE_SLOPE * (level - zero),
                "cvctrl": 1e-12 if capacitance else None,
                "state": {"held": {"xvco.nbias": level + 0.01, "xvco.pk": level - 0.05,
                                   "xvco.rep": 0.4305}},
                "f": 4e9, "wall": 2.0}

    monkeypatch.setattr(parts, "oscillator_once", once)
    return calls


def test_a_settled_start_ramps_at_once(monkeypatch):
    calls = fake_once(monkeypatch, 0.4213)
    warm = {"held": {node: 0.4214 for node in parts.HELD_NODES}}
    found = parts.oscillator_run("f", "h", 7, 0.6, warm=warm, settled=True)
    assert calls == [(True, 0.4214, 0.4214, 0.4214)]
    assert (found["runs"], found["wall"], found["cvctrl"]) == (1, 2.0, 1e-12)


def test_a_warm_run_searches_then_ramps_from_the_level_found(monkeypatch):
    calls = fake_once(monkeypatch, 0.4313)
    warm = {"held": {node: 0.4213 for node in parts.HELD_NODES}}
    found = parts.oscillator_run("f", "h", 7, 0.6, warm=warm)
    # the 10 mV step is confirmed by a run at the same level before the ramp
    assert [call[0] for call in calls] == [False] * 3 + [True]
    # each run starts where the run before ended, the ramp at the level found
    assert calls[1][3] == pytest.approx(calls[0][2] - 0.05)
    assert calls[3][1] == calls[3][2] == found["tail_gate"]
    assert found["tail_gate"] == pytest.approx(0.4313) and found["runs"] == 4


def test_a_search_stores_the_level_found_for_the_tail_gate_alone(monkeypatch):
    fake_once(monkeypatch, 0.4213)
    warm = {"held": {node: 0.4214 for node in parts.HELD_NODES}}
    found = parts.oscillator_run("f", "h", 7, 0.6, capacitance=False, warm=warm)
    assert found["runs"] == 1 and found["cvctrl"] is None
    # the gate where the run started it; pk and rep as the run ended
    assert found["state"]["held"] == {"xvco.nbias": 0.4214, "xvco.pk": pytest.approx(0.3714),
                                      "xvco.rep": 0.4305}


def test_a_cold_start_searches_without_the_ramp(monkeypatch):
    calls = fake_once(monkeypatch, 0.4313)
    found = parts.oscillator_run("f", "h", 7, 0.6, capacitance=False)
    assert calls[0] == (False, None, parts.COLD_TAIL, None)
    assert all(not call[0] for call in calls) and found["cvctrl"] is None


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


# ------------------------------------------------------------------------------
# Oscillator decks
# ------------------------------------------------------------------------------

def element_lines(deck):
    """Netlist lines of a deck before its .control part, without comments or dot lines."""
    body = deck.split("\n.control")[0]
    return [line for line in body.splitlines() if line.strip() and line[0] not in ".*"]


def vco_ports():
    with open("circuits/vco.sp") as handle:
        for line in handle:
            if line.startswith(".subckt vco "):
                return line.split()[2:]
    raise AssertionError("no vco subcircuit")


def test_a_cold_deck_starts_the_tail_gate_by_ic_with_no_source_on_it(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    deck = parts.oscillator_deck(7, 0.6, capacitance=False, level=0.4731)
    assert ".ic v(xvco.nbias)=0.47310" in deck.splitlines()
    assert not [line for line in element_lines(deck) if "xvco.nbias" in line]
    assert "tail gate from 0.4731 V" in deck.splitlines()[0]


def test_a_warm_deck_starts_the_tail_gate_at_its_level_and_the_rest_warm(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    warm = {"tank_cm": 0.68, "swing": 0.55, "f": 4e9, "tail": 0.21,
            "held": {"xvco.nbias": 0.4200, "xvco.pk": 0.3702, "xvco.rep": 0.3711}}
    deck = parts.oscillator_deck(7, 0.6, warm=warm, level=0.4313)
    assert ".ic v(xvco.nbias)=0.4313 v(xvco.pk)=0.3702 v(xvco.rep)=0.3711" in deck.splitlines()
    assert not [line for line in element_lines(deck) if "xvco.nbias" in line]
    for node in parts.HELD_NODES:
        assert f"v({node})" in deck.split("\n.control")[1]


def test_the_vco_line_carries_amp_fast_after_enable_and_holds_it_low(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    ports = vco_ports()
    assert ports[ports.index("enable") + 1] == "amp_fast"
    deck = parts.oscillator_deck(7, 0.6, capacitance=False, level=0.4731)
    (line,) = [line for line in element_lines(deck) if line.startswith("xvco ")]
    nodes = line.split()[1:-1]
    assert len(nodes) == len(ports) and nodes[ports.index("amp_fast")] == "amp_fast"
    assert "vamp_fast amp_fast_drv 0 0" in deck.splitlines()


def test_the_core_takes_a_boost_source_and_another_enable():
    core = parts.tank_circuit("xbank x", "vboost amp_fast 0 1.2\n", "vcoen")
    (line,) = [line for line in core.splitlines() if line.startswith("xvco ")]
    assert line.split()[9:11] == ["vcoen", "amp_fast"]
    assert core.startswith("vboost amp_fast 0 1.2\n") and "vamp_fast" not in core
    assert line.split()[1:-1][vco_ports().index("enable")] == "vcoen"


def test_the_start_up_deck_enables_the_vco_with_amp_fast_until_the_fall(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = parts.startup_deck(parts.STARTUP_BAND, 0.6)
    lines = element_lines(deck)
    (line,) = [line for line in lines if line.startswith("xvco ")]
    assert line.split()[9:11] == ["vcoen", "amp_fast"]
    (boost,) = [line for line in lines if line.startswith("vamp_fast ")]
    assert f"{parts.STARTUP_FALL:.4e} {{vdd}}" in boost and boost.endswith(" 0)")
    assert "venable enable_drv 0 {vdd}" in lines
    assert not [line for line in lines if "xvco.nbias" in line]


def test_the_start_up_deck_ends_after_the_fall_it_is_given(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    fall = 0.15e-6
    deck = parts.startup_deck(parts.STARTUP_BAND, 0.6, fall)
    (boost,) = [line for line in element_lines(deck) if line.startswith("vamp_fast ")]
    assert f"{fall:.4e} {{vdd}} {fall + 50e-12:.4e} 0)" in boost
    assert f"{parts.STARTUP_FALL:.4e}" not in deck
    assert f"tran 2p {fall + parts.STARTUP_AFTER:.4e} 0 " in deck


# ------------------------------------------------------------------------------
# Loop error
# ------------------------------------------------------------------------------

def loop_record(replica, peak, stop=10e-9):
    """A 4 GHz tank, rep from replica(t) and pk at peak, with a ripple at the carrier."""
    time = np.arange(0, stop, 1e-12)
    wave = np.sin(2 * math.pi * 4e9 * time)
    return {"time": time, "v(tankp)": 0.68 + 0.25 * wave, "v(tankn)": 0.68 - 0.25 * wave,
            "v(tail)": np.full_like(time, 0.2), "v(vctrl)": np.full_like(time, 0.6),
            "i(vctl)": np.zeros_like(time), "v(xvco.nbias)": np.full_like(time, 0.45),
            "v(xvco.rep)": replica(time) + 0.002 * wave, "v(xvco.pk)": peak + 0.002 * wave}


def test_loop_error_is_rep_less_pk_plus_the_offset():
    data = loop_record(lambda t: np.where(t < 3e-9, 0.40, 0.37), 0.3720)
    error = parts.loop_error(data, 2e-9, 4e-9, 1.5e-3)
    assert error == pytest.approx(0.5 * (0.40 + 0.37) - 0.3720 + 1.5e-3, abs=2e-5)
    # a higher gate gives more swing and pk, so the error falls
    assert parts.loop_error(loop_record(lambda t: np.full_like(t, 0.37), 0.3750),
                            2e-9, 4e-9, 1.5e-3) < error
    assert parts.loop_error(data, 2e-9, 4e-9, 0.0) == pytest.approx(error - 1.5e-3)


def test_loop_error_needs_rep_and_pk():
    for name in ("v(xvco.rep)", "v(xvco.pk)"):
        data = loop_record(lambda t: np.full_like(t, 0.37), 0.3720)
        del data[name]
        with pytest.raises(MeasurementError, match="not saved"):
            parts.loop_error(data, 2e-9, 4e-9, 0.0)


def test_a_run_adds_the_rest_offset_at_its_level_and_temperature(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    decks, offsets = [], []
    data = loop_record(lambda t: np.full_like(t, 0.3740), 0.3720)

    def fake_run(folder, name, deck, header, minutes, transient=True):
        decks.append(deck)
        return {"seconds": 1.0, "points": 1000, "wall": 1.2, "log": ""}

    def fake_offset(folder, header, level, temperature=None):
        offsets.append((folder, header, level, temperature))
        return -0.8e-3

    monkeypatch.setattr(parts.spice, "run", fake_run)
    monkeypatch.setattr(parts, "read_wrdata", lambda path: data)
    monkeypatch.setattr(parts, "rest_offset", fake_offset)
    found = parts.oscillator_once(str(tmp_path), "h", 7, 0.6, False, None, 125.0, 0.4731)
    assert offsets == [(str(tmp_path), "h", 0.4731, 125.0)]
    # the last eight whole cycles of the hold window: rep 2 mV above pk
    assert found["error"] == pytest.approx(2e-3 - 0.8e-3, abs=2e-5)
    assert found["state"]["held"]["xvco.rep"] == pytest.approx(0.3740, abs=1e-5)
    assert ".ic v(xvco.nbias)=0.47310" in decks[0] and ".temp 125" in decks[0]


# ------------------------------------------------------------------------------
# Bench entry
# ------------------------------------------------------------------------------

def test_report_prints_name_equals_number(capsys):
    parts.report({"band_low_ghz": 3.6345012, "locked": 1})
    assert capsys.readouterr().out == "band_low_ghz = 3.6345\nlocked = 1\n"


def test_unset_environment_names_the_missing_variable(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert parts.unset_environment("x.py", ("SIGNOFF_DIR", "SIGNOFF_VDD"))
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err
    assert not parts.unset_environment("x.py", ("SIGNOFF_DIR",))


@pytest.mark.parametrize("error, status", [(None, 0), (MeasurementError("no edge"), 1),
                                           (ValueError("other"), 1)])
def test_run_bench_exits_one_on_a_failed_run(capsys, error, status):
    def main():
        if error is not None:
            raise error
        return 0

    with pytest.raises(SystemExit) as stop:
        parts.run_bench(main, "x.py", (ValueError,))
    assert stop.value.code == status
    if error is not None:
        assert f"x.py: {error}" in capsys.readouterr().err


def test_run_bench_lets_an_unknown_error_through():
    def main():
        raise KeyError("bug")

    with pytest.raises(KeyError):
        parts.run_bench(main, "x.py")


def test_nearest_code_takes_the_lower_of_two_as_near():
    assert parts.nearest_code([3, 7, 12], 9) == 7
    assert parts.nearest_code([3, 7, 11], 9) == 7
    assert parts.nearest_code({11: None, 7: None}, 13) == 11
