# ==============================================================================
# test_amplitude.py      known-answer cases for the amplitude loop's parts
# ==============================================================================
import math
import os

import numpy as np
import pytest

import model_bench
import parts
from measure.waveform import MeasurementError

CARRIER  = 4.0e9
BOOSTED  = 0.5          # V, swing where the boosted loop rests
TAU_FAST = 20e-9
PUSHING  = -200e6       # Hz over the swing's relative deviation


# ------------------------------------------------------------------------------
# Start-up from enable
# ------------------------------------------------------------------------------

def startup_wave(swing, pushing=PUSHING, step=2e-12, fall=parts.STARTUP_FALL):
    """Time and tank of a start-up run whose half swing follows swing(t), with the
    frequency pushed by the swing's deviation from BOOSTED."""
    time = np.arange(0, fall + parts.STARTUP_AFTER, step)
    amplitude = swing(time)
    frequency = CARRIER + pushing * (amplitude / BOOSTED - 1)
    phase = 2 * math.pi * np.concatenate(
        [[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    return time, amplitude * np.sin(phase)


def boosted_swing(kick, tau=TAU_FAST, level=BOOSTED, fall=parts.STARTUP_FALL):
    """Zero until enable, rising exponentially to level, and moved by kick times level
    once amp_fast falls."""
    def swing(time):
        rising = level * (1 - np.exp(-(time - parts.STARTUP_ENABLE) / tau))
        rising = np.where(time > parts.STARTUP_ENABLE, rising, 0.0)
        return np.where(time > fall, level * (1 + kick), rising)
    return swing


def test_start_up_settles_at_the_boosted_rest_with_the_fitted_time_constant():
    time, tank = startup_wave(boosted_swing(-0.03))
    found = parts.startup_figures(time, tank, 0.51)
    # within 2 % of the rest after tau ln 50, to within a cycle
    assert found["settle"] == pytest.approx(TAU_FAST * math.log(50), abs=0.5e-9)
    assert found["tau_fast"] == pytest.approx(TAU_FAST, rel=0.02)
    assert found["boosted"] == pytest.approx(BOOSTED, rel=1e-3)
    assert found["after"] == pytest.approx(0.485, rel=1e-3)
    assert found["start"] == pytest.approx(BOOSTED / 0.51 - 1, abs=1e-3)


def test_start_up_reads_the_boosted_rest_before_the_fall_it_is_given():
    fall = 0.2e-6
    time, tank = startup_wave(boosted_swing(-0.03, fall=fall), fall=fall)
    found = parts.startup_figures(time, tank, 0.51, fall)
    assert found["settle"] == pytest.approx(TAU_FAST * math.log(50), abs=0.5e-9)
    assert found["after"] == pytest.approx(0.485, rel=1e-3)
    assert found["step"] == pytest.approx(-0.03, abs=1e-3)
    # read at the default fall, the run is too short
    with pytest.raises(MeasurementError):
        parts.startup_figures(time, tank, 0.51)


@pytest.mark.parametrize("kick, rest, step", [
    (-0.03, 0.51, -0.03),       # the kick is the larger
    (-0.03, 0.47, -0.06),       # the narrow loop's rest is the larger
    (0.01, 0.52, 0.04),         # a rest above the boosted swing
    (0.05, 0.49, 0.05),         # a rising kick against a lower rest
])
def test_start_up_step_is_the_larger_of_kick_and_rest_with_its_sign(kick, rest, step):
    time, tank = startup_wave(boosted_swing(kick))
    found = parts.startup_figures(time, tank, rest)
    assert found["kick"] == pytest.approx(kick, abs=1e-3)
    assert found["rested"] == pytest.approx(rest / BOOSTED - 1, abs=1e-3)
    assert found["step"] == pytest.approx(step, abs=1e-3)


def test_a_core_that_never_starts_fails():
    # a swing of 50 mV, and a tank with no swing at all
    time, tank = startup_wave(boosted_swing(0.0, level=0.05))
    with pytest.raises(MeasurementError, match="did not start"):
        parts.startup_figures(time, tank, 0.5)
    with pytest.raises(MeasurementError, match="did not start"):
        parts.startup_figures(time, np.full_like(time, 1e-3), 0.5)


def late_ramp(time):
    # reaches its rest only at the fall
    start = parts.STARTUP_FALL - 40e-9
    return BOOSTED * np.clip((time - start) / 40e-9, 0.0, 1.0)


def ringing(time):
    return boosted_swing(0.0)(time) * (1 + 0.04 * np.sin(2 * math.pi * time / 30e-9))


@pytest.mark.parametrize("swing", [late_ramp, ringing])
def test_a_swing_not_settled_a_window_before_the_fall_fails(swing):
    time, tank = startup_wave(swing)
    with pytest.raises(MeasurementError, match="had not settled"):
        parts.startup_figures(time, tank, 0.5)


def test_a_start_up_run_cut_short_fails():
    time, tank = startup_wave(boosted_swing(0.0))
    keep = time < parts.STARTUP_FALL - 2 * parts.STARTUP_WINDOW
    with pytest.raises(MeasurementError):
        parts.startup_figures(time[keep], tank[keep], 0.5)


# ------------------------------------------------------------------------------
# Transconductor table
# ------------------------------------------------------------------------------

LEVELS = np.round(np.arange(0.20, 0.9001, 0.01), 2)


def narrow_gm(level):
    return 3.8e-6 * (1 + 0.5 * (level - 0.5))


def balanced(level):
    return -2e-9 - 4e-9 * (level - 0.2)


SWEEPS = {"balanced": balanced,
          "lowered": lambda level: balanced(level) + narrow_gm(level) * parts.OFFSET_STEP,
          "boosted": lambda level: 0.4e-6 + 0.0 * level,
          "boosted_lowered": lambda level: 0.4e-6 + 4.5e-3 * parts.OFFSET_STEP + 0.0 * level}


def write_sweeps(place, levels=LEVELS, garble=None, shift=0.0):
    """The four sweeps as wrdata writes them, one garbled or the boosted one's levels
    shifted where told."""
    for name, current in SWEEPS.items():
        moved = shift if name == "boosted" else 0.0
        rows = "".join(f" {level + moved:.4f} {current(level):.12e}\n" for level in levels)
        if name == garble:
            rows = rows.replace("e-", "x-", 1)
        with open(os.path.join(place, f"offset_{name}.txt"), "w") as handle:
            handle.write(f" v-sweep {name}\n{rows}")


def prepare(folder):
    os.makedirs(folder, exist_ok=True)
    return folder


@pytest.fixture
def table_runs(monkeypatch):
    """spice.run for the transconductor deck, writing the sweeps into its folder;
    returns the runs made, and a dict whose entries change what it writes."""
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(parts, "_tables", {})
    monkeypatch.setattr(parts.spice, "prepare", prepare)
    runs, change = [], {}

    def fake_run(folder, name, deck, header, minutes, transient=True):
        runs.append((folder, header, deck, transient))
        write_sweeps(folder, change.get("levels", LEVELS), change.get("garble"),
                     change.get("shift", 0.0))
        return {"seconds": 1.0, "log": "replica = 3.1e-01\ncapacitance = 6e-11\n"}

    monkeypatch.setattr(parts.spice, "run", fake_run)
    return runs, change


def test_table_gives_offset_transconductances_and_capacitance(tmp_path, table_runs):
    table = parts.transconductor_table(str(tmp_path), "h", 27.0)
    assert np.allclose(table["level"], LEVELS)
    assert table["gm"] == pytest.approx(narrow_gm(LEVELS), rel=1e-6)
    assert table["gm_boost"] == pytest.approx(np.full(len(LEVELS), 4.5e-3), rel=1e-6)
    assert table["capacitance"] == 6e-11
    # the offset is the pk step that cancels the output current at pk = rep
    for level in (0.45, 0.455, 0.72):
        assert parts.rest_offset(str(tmp_path), "h", level, 27.0) == \
            pytest.approx(balanced(level) / narrow_gm(level), rel=1e-6)
    offset = parts.rest_offset(str(tmp_path), "h", 0.45, 27.0)
    assert offset == pytest.approx(-0.810e-3, abs=0.001e-3)
    # both transconductors together cancel 0.4 uA at 4.5 mS
    assert parts.boost_offset(str(tmp_path), "h", 0.45, 27.0) == \
        pytest.approx(0.4e-6 / 4.5e-3, rel=1e-6)


def test_table_runs_once_for_each_header_and_temperature(tmp_path, table_runs):
    runs, _ = table_runs
    first = parts.transconductor_table(str(tmp_path), "h")
    assert parts.transconductor_table(str(tmp_path), "h", 27.0) is first
    assert len(runs) == 1 and runs[0][3] is False
    assert ".temp 27\n.control" in runs[0][2]
    parts.transconductor_table(str(tmp_path), "h", 125.0)
    parts.rest_offset(str(tmp_path), "h", 0.5, 125.0)
    assert len(runs) == 2 and ".temp 125\n.control" in runs[1][2]
    assert runs[0][0] != runs[1][0]
    parts.transconductor_table(str(tmp_path), "other", 125.0)
    assert len(runs) == 3 and runs[2][1] == "other"


@pytest.mark.parametrize("change", [{"garble": "lowered"}, {"shift": 0.005},
                                    {"levels": LEVELS[:6]}, {"levels": LEVELS[::-1]}])
def test_table_of_a_garbled_or_mismatched_sweep_fails(tmp_path, table_runs, change):
    _, changes = table_runs
    changes.update(change)
    with pytest.raises(MeasurementError):
        parts.transconductor_table(str(tmp_path), "h", 27.0)
    assert parts._tables == {}


def test_table_without_a_printed_capacitance_fails(tmp_path, table_runs, monkeypatch):
    def fake_run(folder, name, deck, header, minutes, transient=True):
        write_sweeps(folder)
        return {"seconds": 1.0, "log": "replica = 3.1e-01\n"}

    monkeypatch.setattr(parts.spice, "run", fake_run)
    with pytest.raises(MeasurementError, match="capacitance"):
        parts.transconductor_table(str(tmp_path), "h", 27.0)


def test_a_level_outside_the_sweep_is_refused(tmp_path, table_runs):
    table = parts.transconductor_table(str(tmp_path), "h", 27.0)
    assert parts.table_value(table, "gm", 0.2) == pytest.approx(narrow_gm(0.2), rel=1e-6)
    assert parts.table_value(table, "gm", 0.9) == pytest.approx(narrow_gm(0.9), rel=1e-6)
    for level in (0.19, 0.905):
        with pytest.raises(MeasurementError, match="outside"):
            parts.table_value(table, "gm", level)
        with pytest.raises(MeasurementError, match="outside"):
            parts.rest_offset(str(tmp_path), "h", level, 27.0)


def hand_table(monkeypatch, gm=(3e-6, 4e-6, 5e-6)):
    table = {"level": np.array([0.3, 0.5, 0.7]), "balanced": np.array([-1e-9, -2e-9, -3e-9]),
             "gm": np.array(gm), "boosted": np.array([1e-6, 2e-6, 3e-6]),
             "gm_boost": np.array([3e-3, 4e-3, 5e-3]) * np.sign(gm), "capacitance": 6e-11}
    calls = []

    def fake_table(folder, header, temperature=None):
        calls.append((folder, header, temperature))
        return table

    monkeypatch.setattr(parts, "transconductor_table", fake_table)
    return calls


def test_rest_offset_refuses_a_transconductor_without_gain(monkeypatch):
    hand_table(monkeypatch, gm=(3e-6, 0.0, -1e-6))
    assert parts.rest_offset("f", "h", 0.3) == pytest.approx(-1e-9 / 3e-6)
    with pytest.raises(MeasurementError, match="no gain"):
        parts.rest_offset("f", "h", 0.5)


def test_boost_offset_refuses_a_transconductor_without_gain(monkeypatch):
    hand_table(monkeypatch, gm=(3e-6, 0.0, -1e-6))
    assert parts.boost_offset("f", "h", 0.3) == pytest.approx(1e-6 / 3e-3)
    with pytest.raises(MeasurementError, match="no gain"):
        parts.boost_offset("f", "h", 0.7)


# ------------------------------------------------------------------------------
# Regulation gains
# ------------------------------------------------------------------------------

def test_crossover_is_the_plant_times_gm_over_the_gate_capacitance(monkeypatch):
    calls = hand_table(monkeypatch)
    found = parts.regulation_gains("f", "h", 0.5, -2.0, 125.0)
    assert calls == [("f", "h", 125.0)]
    narrow = 2.0 * 4e-6 / 6e-11
    assert found["gm_narrow"] == pytest.approx(4e-6)
    assert found["crossover_narrow"] == pytest.approx(narrow / (2 * math.pi))
    assert found["crossover_narrow"] == pytest.approx(21.22e3, rel=1e-3)
    assert found["tau_narrow"] == pytest.approx(1 / narrow)
    assert found["crossover_boost"] == pytest.approx(2.0 * 4e-3 / 6e-11 / (2 * math.pi))
    assert found["tau_boost"] == pytest.approx(6e-11 / (2.0 * 4e-3))
    assert found["capacitance"] == 6e-11
    # between table levels the transconductance is interpolated
    assert parts.regulation_gains("f", "h", 0.4, -2.0)["gm_narrow"] == pytest.approx(3.5e-6)


@pytest.mark.parametrize("slope", [0.0, 0.5])
def test_regulation_refuses_a_plant_without_negative_slope(monkeypatch, slope):
    hand_table(monkeypatch)
    with pytest.raises(MeasurementError, match="no gain"):
        parts.regulation_gains("f", "h", 0.5, slope)


def test_regulation_refuses_a_level_outside_the_table(monkeypatch):
    hand_table(monkeypatch)
    with pytest.raises(MeasurementError, match="outside"):
        parts.regulation_gains("f", "h", 0.75, -2.0)


# ------------------------------------------------------------------------------
# Transconductor deck
# ------------------------------------------------------------------------------

def test_transconductor_deck_writes_four_sweeps_and_echoes_the_capacitance(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = parts.transconductor_deck(1.2)
    for name in SWEEPS:
        assert f"wrdata offset_{name}.txt {name}" in deck
    assert 'echo "capacitance = $&capacitance"' in deck
    assert f"vgate  {parts.TAIL_GATE} 0 dc" in deck and "vpk    xvco.pk 0 dc" in deck
    # amp_fast starts low and is raised before the boosted sweeps
    assert "vamp_fast amp_fast_drv 0 0" in deck
    control = deck.split(".control")[1]
    assert control.index("alter vamp_fast dc = 1.2") < control.index("wrdata offset_boosted.txt")
    assert control.index("wrdata offset_lowered.txt") < control.index("alter vamp_fast")
    low, high, step = parts.OFFSET_LEVELS
    assert control.count(f"dc vgate {low} {high} {step}") == 4


# ------------------------------------------------------------------------------
# Model amplitude state
# ------------------------------------------------------------------------------

def small_signal(monkeypatch, narrow=-0.4e-3, boost=0.1e-3, enable=0.34):
    """amplitude_gains on a plant of -1.8 V/V in error and 6 V/V in swing about a rest
    of 0.51 V at 0.4420 V, with the offsets and enable level given."""
    levels = []

    def fake_once(folder, header, code, vctrl, capacitance, warm, temperature, level):
        levels.append(level)
        swing = 0.51 + 6.0 * (level - 0.4420)
        return {"error": -1.8 * (level - 0.4420), "amplitude": swing,
                "f": 4.0e9 + PUSHING * (swing / 0.51 - 1)}

    def fake_gains(folder, header, level, slope, temperature=None):
        assert level == 0.4420 and slope == pytest.approx(-1.8)
        return {"tau_narrow": 7.5e-6, "tau_boost": TAU_FAST}

    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(model_bench, "regulation_gains", fake_gains)
    monkeypatch.setattr(model_bench, "oscillator_once", fake_once)
    monkeypatch.setattr(model_bench, "rest_offset", lambda folder, header, level: narrow)
    monkeypatch.setattr(model_bench, "boost_offset", lambda folder, header, level: boost)
    monkeypatch.setattr(model_bench, "enable_gate", lambda folder, header, vdd: enable)
    monkeypatch.setattr(model_bench.spice, "prepare", lambda folder: folder)
    blocks = {"start": {"bias": 0.1e-6},
              "centres": {parts.STARTUP_BAND: {"amplitude": 0.51, "tail_gate": 0.4420,
                                               "slope": -1.0, "state": {}}}}
    return blocks, model_bench.amplitude_gains("f", "h", blocks), levels


def test_amplitude_gains_from_the_plant_and_the_transconductors(monkeypatch):
    _, gains, levels = small_signal(monkeypatch)
    assert levels == pytest.approx([0.4450, 0.4390])
    assert gains["amp_tau_fast"] == TAU_FAST and gains["amp_tau_narrow"] == 7.5e-6
    assert gains["amp_pushing"] == pytest.approx(PUSHING, rel=1e-6)
    assert gains["swing_slope"] == pytest.approx(6.0)
    # 0.5 mV of narrow error at the boosted rest, 6 / 1.8 V of swing a volt of error
    assert gains["amp_start"] == pytest.approx(0.5e-3 * 6.0 / 1.8 / 0.51, rel=1e-6)
    assert (gains["rest_gate"], gains["enable_gate"]) == (0.4420, 0.34)


def test_the_boosted_rest_follows_the_sign_of_the_offsets(monkeypatch):
    _, gains, _ = small_signal(monkeypatch, narrow=0.1e-3, boost=-0.4e-3)
    assert gains["amp_start"] == pytest.approx(-0.5e-3 * 6.0 / 1.8 / 0.51, rel=1e-6)


def test_amplitude_state_from_a_swing_out_of_reach_at_enable(monkeypatch):
    blocks, gains, _ = small_signal(monkeypatch, enable=0.34)
    found = model_bench.amplitude_state(blocks, gains)
    # 6 V/V over 102 mV is more than the whole swing, which starts from zero
    assert found["enable_deviation"] == pytest.approx(6.0 * (0.34 - 0.4420) / 0.51)
    assert found["growth"] == pytest.approx(TAU_FAST * math.log(50))
    assert found["bias_start"] == pytest.approx(0.1e-6 + TAU_FAST * math.log(50))
    assert found["amp_start"] == gains["amp_start"]
    assert (found["amp_tau_fast"], found["amp_tau_narrow"]) == (TAU_FAST, 7.5e-6)
    assert found["amp_pushing"] == gains["amp_pushing"]


@pytest.mark.parametrize("enable, deviation", [(0.43, -0.1412), (0.45, 0.0941)])
def test_amplitude_state_from_a_gate_near_its_rest_at_enable(monkeypatch, enable, deviation):
    blocks, gains, _ = small_signal(monkeypatch, enable=enable)
    found = model_bench.amplitude_state(blocks, gains)
    assert found["enable_deviation"] == pytest.approx(deviation, abs=1e-4)
    assert found["growth"] == pytest.approx(TAU_FAST * math.log(abs(deviation) / 0.02),
                                            rel=1e-3)


def test_boosted_settling_of_known_starts():
    assert model_bench.boosted_settling(10e-9, -0.2) == pytest.approx(10e-9 * math.log(10))
    assert model_bench.boosted_settling(10e-9, 0.2) == pytest.approx(10e-9 * math.log(10))
    assert model_bench.boosted_settling(10e-9, -3.0) == pytest.approx(10e-9 * math.log(50))
    assert model_bench.boosted_settling(10e-9, 0.015) == 0.0


# ------------------------------------------------------------------------------
# Tail gate at enable
# ------------------------------------------------------------------------------

def enable_record(level=0.342, rise=parts.STARTUP_ENABLE, stop=6.05e-9):
    time = np.arange(0, stop, 5e-12)
    enabled = np.clip((time - rise) / 50e-12, 0, 1)
    shared = level * (1 - np.exp(-np.clip(time - rise, 0, None) / 0.1e-9))
    return {"time": time, "v(vcoen)": 1.2 * enabled, f"v({parts.TAIL_GATE})": shared}


def test_enable_gate_reads_the_shared_level_after_enable():
    assert parts.enable_gate_level(enable_record(), 1.2) == pytest.approx(0.342, rel=1e-4)
    late = enable_record(rise=2.5e-9, stop=6.55e-9)
    assert parts.enable_gate_level(late, 1.2) == pytest.approx(0.342, rel=1e-4)


def test_enable_gate_of_a_bad_run_fails():
    record = enable_record()
    record["v(vcoen)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError, match="enable edges"):
        parts.enable_gate_level(record, 1.2)
    with pytest.raises(MeasurementError, match="ends before"):
        parts.enable_gate_level(enable_record(stop=5.4e-9), 1.2)
    with pytest.raises(MeasurementError, match="tail gate"):
        parts.enable_gate_level(enable_record(level=-0.01), 1.2)


def test_enable_gate_deck_holds_amp_fast_low_and_enables_the_vco_alone(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = parts.enable_gate_deck()
    (vco,) = [line for line in deck.splitlines() if line.startswith("xvco ")]
    assert vco.split()[9:11] == ["vcoen", "amp_fast"]
    assert "vamp_fast amp_fast_drv 0 0" in deck and "venable enable_drv 0 {vdd}" in deck
    assert f"vvcoen vcoen_drv 0 pwl(0 0 {parts.STARTUP_ENABLE:.4e} 0" in deck
    assert f"{parts.TAIL_GATE} 0" not in deck
    # the vco's enable crosses mid-supply up to 0.2 ns after its source rises
    (tran,) = [line for line in deck.splitlines() if line.startswith("tran ")]
    stop = parts.spice_number(tran.split()[2])
    assert stop > parts.STARTUP_ENABLE + 0.25e-9 + parts.ENABLE_READ[1]


# ------------------------------------------------------------------------------
# Plant from two runs
# ------------------------------------------------------------------------------

def test_plant_slope_takes_two_runs_either_side():
    levels = []

    def run(level):
        levels.append(level)
        return -2.2 * (level - 0.45) + 0.3e-3

    assert parts.plant_slope(run, 0.45) == pytest.approx(-2.2)
    assert levels == pytest.approx([0.45 + parts.PLANT_STEP, 0.45 - parts.PLANT_STEP])


@pytest.mark.parametrize("slope", [0.5, -9.0])
def test_plant_slope_refuses_a_slope_out_of_range(slope):
    with pytest.raises(MeasurementError):
        parts.plant_slope(lambda level: slope * level, 0.45)
