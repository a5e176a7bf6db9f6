# ==============================================================================
# test_osc.py            known-answer cases for the oscillator bench
# ==============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

import osc
import parts
from measure.waveform import MeasurementError

CASES = "tests/cases"


def steady_table(top=4.40e9, step=50e6, kv=300e6):
    """16 bands, code 0 highest, linear in vctrl."""
    return {code: [top - code * step + kv * (v - 0.6) for v in osc.VCTRL_POINTS]
            for code in osc.BANDS}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_bench_refuses_to_run_outside_signoff():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/osc.py"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_analysis_temperatures_are_read_from_the_log():
    with open(os.path.join(CASES, "osc_temperature.log")) as handle:
        assert parts.analysis_temperatures(handle.read()) == [-40.0]


def test_log_without_a_temperature_fails():
    with pytest.raises(MeasurementError):
        parts.analysis_temperatures("Doing analysis at TEMP\nno temperature here\n")


def test_quiet_start_drives_the_peak_coil_current():
    line = osc.quiet_start((0.68, 1.0, 0.2, 0.8, 4e9, 1.0, {}), 1e-9, 2.3).splitlines()[0]
    values = dict(item.split("=") for item in line.split()[1:])
    difference = float(values["v(tankp)"]) - float(values["v(tankn)"])
    # 0.8 V differential peak in a 1 nH coil at 4 GHz is about 32 mA
    assert difference / 2.3 == pytest.approx(0.8 / (2 * np.pi * 4e9 * 1e-9), rel=0.02)
    assert 0.5 * (float(values["v(tankp)"]) + float(values["v(tankn)"])) == pytest.approx(0.68)


def test_quiet_start_scales_with_the_coil_resistance():
    def difference(resistance):
        line = osc.quiet_start((0.68, 1.0, 0.2, 0.8, 4e9, 1.0, {}), 1e-9, resistance)
        values = dict(item.split("=") for item in line.splitlines()[0].split()[1:])
        return float(values["v(tankp)"]) - float(values["v(tankn)"])
    assert difference(3.18) / difference(1.70) == pytest.approx(3.18 / 1.70, rel=0.01)


def test_quiet_start_sets_the_held_nodes():
    start = (0.68, 1.0, 0.2, 0.8, 4e9, 1.0, {"xvco.nbias": 0.4731})
    assert osc.quiet_start(start, 1e-9, 2.3).splitlines()[-1] == ".ic v(xvco.nbias)=0.4731"
    assert "nbias" not in osc.quiet_start(start[:-1] + ({},), 1e-9, 2.3)


def test_quiet_start_puts_the_coupled_nodes_on_the_tank_phase():
    # each at its mean, moved by its share of the half imbalance on its tank side
    held = {"xvco.nbias": 0.4731}
    coupled = {"xvco.dgp": (0.6, 0.83), "xbank.dn3": (0.96, 0.9)}
    lines = osc.quiet_start((0.68, 1.0, 0.2, 0.8, 4e9, 1.0, held, coupled), 1e-9, 2.3).splitlines()
    half = 0.5 * 2.3 * 0.8 / (2 * np.pi * 4e9 * 1e-9)
    assert f".ic v(xvco.dgp)={0.6 + 0.83 * half:.4f} v(xbank.dn3)={0.96 - 0.9 * half:.4f}" in lines
    assert lines[-1] == ".ic v(xvco.nbias)=0.4731"


COIL_TANK = """* tank coil
.subckt coil_tank a b vss
l1      a       m       1.0n
r1      m       b       2.3 tc1=0.0039
coxa    a       sa      40f
rsuba   sa      vss     600
.ends coil_tank

.subckt coil_trap_p a b vss
l1      a       m       0.78n
r1      m       b       2.9 tc1=0.0039
.ends coil_trap_p
"""


def tank_coil(library, temperature):
    return parts.coil_values(library, "coil_tank", temperature)


def test_tank_coil_resistance_follows_tc1():
    assert tank_coil(COIL_TANK, 27.0) == (pytest.approx(1.0e-9), pytest.approx(2.3))
    assert tank_coil(COIL_TANK, 125.0)[1] == pytest.approx(2.3 * (1 + 0.0039 * 98))
    assert tank_coil(COIL_TANK, -40.0)[1] == pytest.approx(2.3 * (1 - 0.0039 * 67))


def test_tank_coil_without_tc1_is_flat():
    flat = COIL_TANK.replace(" tc1=0.0039", "")
    assert tank_coil(flat, -40.0)[1] == pytest.approx(2.3)
    assert tank_coil(flat, 125.0)[1] == pytest.approx(2.3)


def test_tank_coil_of_a_garbled_library_fails():
    with pytest.raises(MeasurementError):
        tank_coil(COIL_TANK.replace(".subckt coil_tank", ".subckt coil_other"), 27.0)
    with pytest.raises(MeasurementError):
        tank_coil(COIL_TANK.replace("2.3 tc1", "two tc1"), 27.0)
    with pytest.raises(MeasurementError):
        tank_coil(COIL_TANK.replace("r1      m       b", "r9      m       b", 1), 27.0)


def test_spice_numbers_with_suffixes():
    assert parts.spice_number("1.0n") == pytest.approx(1e-9)
    assert parts.spice_number("5meg") == pytest.approx(5e6)
    assert parts.spice_number("40f") == pytest.approx(40e-15)
    assert parts.spice_number("2.3") == 2.3
    with pytest.raises(MeasurementError):
        parts.spice_number("n1")


def test_held_nodes_are_saved():
    for node in osc.HELD_NODES + tuple(osc.COUPLED):
        assert f"v({node})" in osc.node_vectors()


def test_deck_starts_the_tail_gate_by_ic_with_no_source_on_it(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    start = (0.68, 1.0, 0.2, 0.5, 4e9, 1.0,
             {"xvco.nbias": 0.4731, "xvco.pk": 0.3702, "xvco.rep": 0.3711})
    short = osc.oscillator_deck(7, 0.6, start, (1e-9, 2.3))
    long = osc.oscillator_deck(7, 0.6, start, (1e-9, 2.3), stop=20e-9)
    for deck in (short, long):
        netlist = deck.split("\n.control")[0].splitlines()
        assert ".ic v(xvco.nbias)=0.4731 v(xvco.pk)=0.3702 v(xvco.rep)=0.3711" in netlist
        assert not [line for line in netlist if "xvco.nbias" in line and line[0] not in ".*"]
        assert "tail gate from 0.4731 V" in netlist[0]
    assert "tran 2p 7.0000e-09" in short and "tran 2p 2.0000e-08" in long


def test_a_run_is_named_by_its_tag(monkeypatch):
    names = []

    def fake_run(folder, name, deck, header, minutes, transient=True):
        names.append(name)
        return {"wall": 1.0, "log": "Doing analysis at TEMP = 125.000000\nvgate_dc = 0.61\n"}

    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(osc.spice, "run", fake_run)
    sweep = osc.Sweep("unused", "unused", 1.2, 125.0, override=True)
    sweep.coil = (1e-9, 2.3)
    start = (0.68, 1.0, 0.2, 0.5, 4e9, 1.0, {"xvco.nbias": 0.4731})
    sweep.ngspice(7, 0.6, start, tag="_closed", stop=20e-9)
    sweep.ngspice(7, 0.6, start)
    assert names == ["osc_b7_v600_t125_closed", "osc_b7_v600_t125"]
    assert sweep.vgate == 0.61 and sweep.count == 2


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def test_settled_frequency_of_a_steady_sine():
    time = np.arange(0, 8e-9, 2e-12)
    f, drift = osc.settled_frequency(time, np.sin(2 * np.pi * 4.03e9 * time), 2.5e-9, 8e-9)
    assert f == pytest.approx(4.03e9, rel=2e-5)
    assert abs(drift) < 0.05e6


def test_settled_frequency_drift_is_positive_when_rising():
    time = np.arange(0, 8e-9, 1e-12)
    rate = 1e6 / 1e-9                              # 1 MHz a nanosecond
    phase = 2 * np.pi * (4e9 * time + 0.5 * rate * time ** 2)
    f, drift = osc.settled_frequency(time, np.sin(phase), 2.5e-9, 8e-9)
    assert f == pytest.approx(4e9 + rate * 5.25e-9, abs=0.3e6)
    assert drift == pytest.approx(rate * 2.75e-9, rel=0.1)


def test_settled_frequency_needs_edges_in_both_halves():
    time = np.arange(0, 8e-9, 1e-12)
    tank = np.where(time < 5e-9, np.sin(2 * np.pi * 4e9 * time), 0.1)
    with pytest.raises(MeasurementError):
        osc.settled_frequency(time, tank, 2.5e-9, 8e-9)


def stress_data(code, drain_peaks, tank=0.45):
    """Waveforms of every saved node: off drains swing to drain_peaks, a list of eight."""
    time = np.arange(0, 4e-9, 5e-12)
    wave = np.sin(2 * np.pi * 4e9 * time)
    data = {"time": time}
    for name in osc.node_vectors():
        data[name] = np.full_like(time, 0.6)
    data["v(tankp)"] = 0.68 + tank * wave
    data["v(tankn)"] = 0.68 - tank * wave
    data["v(ptrap)"] = np.full_like(time, 1.15)
    data["v(ntrap)"] = np.full_like(time, 0.25)
    data["v(tail)"] = np.full_like(time, 0.22)
    data["v(xvco.nbias)"] = np.full_like(time, 0.47)
    data["v(xvco.gp)"] = 1.0 + 0.9 * tank * wave
    data["v(xvco.gn)"] = 1.0 - 0.9 * tank * wave
    for peak, node in zip(drain_peaks, osc.BANK_NODES):
        data[f"v({node})"] = peak - 0.4 + 0.4 * wave
    return data


def test_bank_drain_peak_ignores_the_on_cells():
    # code 5 turns bits 0 and 2 on; their drains carry the highest peaks
    peaks = [1.9, 1.8, 1.30, 1.35, 1.7, 1.75, 1.40, 1.38]
    found = osc.device_peaks(stress_data(5, peaks), 5, 0, 4e-9)
    value, node = found["bank_drain_max"]
    assert node == "xbank.dp3"
    assert value == pytest.approx(1.40, abs=1e-3)
    low, node = found["bank_drain_min"]
    assert node == "xbank.dp1"
    assert low == pytest.approx(0.50, abs=1e-3)


def test_bank_drain_peak_in_both_orders():
    for peaks, node in (([1.3, 1.5, 0, 0, 0, 0, 0, 0], "xbank.dn0"),
                        ([1.5, 1.3, 0, 0, 0, 0, 0, 0], "xbank.dp0")):
        value, where = osc.device_peaks(stress_data(14, peaks), 14, 0, 4e-9)["bank_drain_max"]
        assert (value, where) == (pytest.approx(1.5, abs=1e-3), node)


def test_no_off_cell_gives_no_bank_drain_figure():
    found = osc.device_peaks(stress_data(15, [1.0] * 8), 15, 0, 4e-9)
    assert "bank_drain_max" not in found


def test_core_voltages_of_known_nodes():
    found = osc.device_peaks(stress_data(0, [1.0] * 8, tank=0.45), 0, 0, 4e-9)
    # the pMOS source at 1.15 V sees the tank 0.45 V below its 0.68 V centre
    value, device = found["core_vds_max"]
    assert value == pytest.approx(1.15 - 0.23, abs=2e-3)
    assert device in ("xmp1", "xmp2")
    # gate and drain of a pair swing in opposite directions
    value, device = found["core_vgd_max"]
    assert value == pytest.approx(0.9, abs=2e-3)


def test_core_voltages_take_the_magnitude():
    data = stress_data(0, [1.0] * 8, tank=0.1)
    data["v(xvco.gp)"] = np.full_like(data["time"], -0.8)
    value, device = osc.device_peaks(data, 0, 0, 4e-9)["core_vgd_max"]
    assert (value, device) == (pytest.approx(1.4), "xmvp")


def test_held_level_is_the_mean_over_the_late_whole_cycles():
    data = stress_data(7, [1.0] * 8)
    time = data["time"]
    # 0.40 V early, then 0.47 V with a ripple that only whole cycles cancel
    for node in osc.HELD_NODES + ("xvco.dgp",):
        data[f"v({node})"] = np.where(time < 2e-9, 0.40, 0.47) + 0.05 * np.sin(2 * np.pi * 4e9 * time)
    found = osc.measure_run(data, 7, 0.0, 0, 4e-9)
    assert found["held"] == {node: pytest.approx(0.47, abs=1e-3) for node in osc.HELD_NODES}
    # 0.47 V late, and a late swing of 0.1 V against the tank side's 0.9 V
    assert found["coupled"]["xvco.dgp"] == (pytest.approx(0.47, abs=1e-3),
                                            pytest.approx(0.1 / 0.9, rel=0.02))


def test_loop_error_is_rep_less_pk_plus_the_offset_over_the_last_cycles():
    data = stress_data(7, [1.0] * 8)
    time = data["time"]
    data["v(xvco.rep)"] = np.where(time < 2.75e-9, 0.40, 0.4725) + 0.01 * np.sin(2 * np.pi * 4e9 * time)
    data["v(xvco.pk)"] = np.full_like(time, 0.43)
    found = osc.measure_run(data, 7, 1.2e-3, 0, 4e-9)
    # the last eight cycles end at 3.75 ns: 1 ns at 0.4725 V of 2 ns, the rest at 0.40 V
    assert found["error"] == pytest.approx(0.5 * (0.4725 + 0.40) - 0.43 + 1.2e-3, abs=2e-4)


REST_OFFSET = 0.8e-3


def fake_points(monkeypatch, zero, offsets=None):
    """Sweep.ngspice and the waveforms of a run whose loop error, with the rest offset,
    is zero at zero(code, vctrl)."""
    decks = []
    state = {}

    def fake_ngspice(self, code, vctrl, start, transient=True, tag="", stop=osc.STOP):
        decks.append((code, vctrl, start[6]["xvco.nbias"], stop))
        state["error"] = -0.8 * (start[6]["xvco.nbias"] - zero(code, vctrl))
        self.vgate = 1.0
        return "fake", {"seconds": 1.0}

    def fake_data(path):
        data = stress_data(7, [1.0] * 8)
        data["v(xvco.rep)"] = data["v(xvco.pk)"] + state["error"] - REST_OFFSET
        return data

    def fake_offset(folder, header, level, temperature=None):
        if offsets is not None:
            offsets.append((level, temperature))
        return REST_OFFSET

    measure = osc.measure_run
    monkeypatch.setattr(osc.Sweep, "ngspice", fake_ngspice)
    monkeypatch.setattr(osc, "read_wrdata", fake_data)
    monkeypatch.setattr(osc, "rest_offset", fake_offset)
    monkeypatch.setattr(osc, "measure_run",
                        lambda data, code, offset, start, stop: measure(data, code, offset, 0, 4e-9))
    return decks


def test_a_point_searches_its_tail_gate_from_the_run_before(monkeypatch):
    offsets = []
    decks = fake_points(monkeypatch, lambda code, vctrl: 0.42 + 0.002 * code, offsets)
    sweep = osc.Sweep("unused", "unused", 1.2, 27.0)
    first = sweep.run(7, 0.35)
    # a cold start from the guessed level, with longer runs after far steps
    assert decks[0] == (7, 0.35, parts.COLD_TAIL, osc.LONG_STOP)
    assert first["tail_gate"] == pytest.approx(0.434, abs=0.6e-3)
    assert first["runs"] == len(decks)
    # each run's error takes the rest offset at the level it starts from
    assert offsets == [(level, 27.0) for _, _, level, _ in decks]
    assert first["slope"] == sweep.slope and first["held"]["xvco.nbias"] == first["tail_gate"]
    assert set(first["held"]) == set(parts.HELD_NODES)
    decks.clear()
    sweep.run(8, 0.35)
    # the next band starts at the level found and closes in the short runs
    assert decks[0][2] == pytest.approx(first["tail_gate"]) and decks[0][3] == osc.STOP
    assert sweep.runs[(8, 0.35)]["tail_gate"] == pytest.approx(0.436, abs=0.6e-3)
    sweep.run(9, 0.35)
    # band 10 starts along the trend of bands 8 and 9 and needs one run
    decks.clear()
    sweep.run(10, 0.35)
    assert len(decks) == 1 and decks[0][2] == pytest.approx(0.440, abs=0.6e-3)
    assert sweep.count == 0  # ngspice is faked, so no run counts


def test_a_seeded_sweep_moves_by_the_offset_of_the_last_shared_point(monkeypatch):
    decks = fake_points(monkeypatch, lambda code, vctrl: 0.42 + 0.002 * code)
    seed = osc.Sweep("unused", "unused", 1.2, 27.0)
    for code in (4, 8, 12):
        seed.run(code, 0.6)
    decks[:] = []
    fake_points(monkeypatch, lambda code, vctrl: 0.44 + 0.002 * code)
    decks = fake_points(monkeypatch, lambda code, vctrl: 0.44 + 0.002 * code)
    hot = osc.Sweep("unused", "unused", 1.2, 125.0, override=True, seed=seed)
    hot.run(8, 0.6)
    decks.clear()
    hot.run(4, 0.6)
    # 20 mV above the seed at band 8, so band 4 starts 20 mV above the seed's
    assert decks[0][2] == pytest.approx(seed.runs[(4, 0.6)]["tail_gate"] + 0.02, abs=0.6e-3)
    assert len(decks) == 1


def test_a_missing_vector_fails():
    data = stress_data(0, [1.0] * 8)
    del data["v(ptrap)"]
    with pytest.raises(MeasurementError):
        osc.device_peaks(data, 0, 0, 4e-9)


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

def test_band_edges_of_a_known_table():
    low, high = osc.band_edges(steady_table())
    assert low == pytest.approx(4.40e9 - 15 * 50e6 - 0.25 * 300e6)
    assert high == pytest.approx(4.40e9 + 0.25 * 300e6)


def test_band_edges_of_a_garbled_table_fail():
    table = steady_table()
    table[3][1] = float("nan")
    with pytest.raises(MeasurementError):
        osc.band_edges(table)
    with pytest.raises(MeasurementError):
        osc.band_edges({})


def test_overlap_of_a_known_table():
    # each band spans 150 MHz and steps 50 MHz, so adjacent bands share 100 MHz
    overlap, code = osc.overlap_min(steady_table())
    assert overlap == pytest.approx(100e6)


def test_overlap_picks_the_worst_pair_in_both_orders():
    for gap_code in (2, 12):
        table = steady_table()
        for code in range(gap_code + 1, 16):
            table[code] = [f - 180e6 for f in table[code]]
        overlap, code = osc.overlap_min(table)
        assert overlap == pytest.approx(-80e6)
        assert code == gap_code


def test_overlap_needs_adjacent_ordered_bands():
    table = steady_table()
    del table[7]
    with pytest.raises(MeasurementError):
        osc.overlap_min(table)
    table = steady_table()
    table[4], table[5] = table[5], table[4]
    with pytest.raises(MeasurementError):
        osc.overlap_min(table)


def curve_points(curve, volts=osc.VCTRL_POINTS):
    return [(v, curve(v)) for v in volts]


def test_lock_voltage_of_a_rising_line():
    points = curve_points(lambda v: 4.0e9 + 300e6 * (v - 0.47))
    assert osc.lock_voltage(points, 0.0, 1.2) == (pytest.approx(0.47, abs=1e-6), False)


def test_lock_voltage_of_a_bent_curve():
    # 4.0 GHz at 0.5 V, bending over towards the top of the window
    points = curve_points(lambda v: 4.0e9 + 500e6 * (v - 0.5) - 400e6 * (v - 0.5) ** 2)
    assert osc.lock_voltage(points, 0.0, 1.2) == (pytest.approx(0.5, abs=1e-6), False)


def test_lock_voltage_with_a_falling_curve():
    points = curve_points(lambda v: 4.1e9 - 250e6 * v)
    assert osc.lock_voltage(points, 0.0, 1.2) == (pytest.approx(0.4, abs=1e-6), False)


def test_lock_voltage_between_added_points_uses_the_nearer_neighbour():
    # the bracket is 0.85 to 0.933 V, so only 0.6 V can be its neighbour
    volts = (0.35, 0.6, 0.85, 0.933, 1.017, 1.1)
    points = curve_points(lambda v: 4.0e9 + 300e6 * (v - 0.9) - 200e6 * (v - 0.9) ** 2, volts)
    assert osc.lock_voltage(points, 0.0, 1.2) == (pytest.approx(0.9, abs=1e-6), False)


def test_lock_voltage_stays_inside_its_bracket():
    # a knee between 0.6 and 0.85 V that a quadratic through three points misses
    def knee(v):
        return 3.90e9 + 20e6 * v if v < 0.8 else 3.916e9 + 1.6e9 * (v - 0.8)
    points = curve_points(knee, (0.35, 0.6, 0.85, 0.933))
    vlock, railed = osc.lock_voltage(points, 0.0, 1.2)
    assert 0.85 <= vlock <= 0.933 and not railed


def test_lock_voltage_in_either_order():
    points = curve_points(lambda v: 4.0e9 + 300e6 * (v - 0.7) + 100e6 * (v - 0.7) ** 2)
    assert osc.lock_voltage(points, 0.0, 1.2) == osc.lock_voltage(points[::-1], 0.0, 1.2)
    assert osc.lock_voltage(points[::-1], 0.0, 1.2)[0] == pytest.approx(0.7, abs=1e-6)


def test_lock_voltage_of_a_folded_curve_is_the_one_near_the_centre():
    # peak at 0.9 V, reaches 4.0 GHz at 0.7 and 1.1 V
    volts = (0.35, 0.6, 0.85, 1.0, 1.15)
    points = curve_points(lambda v: 4.04e9 - 1e9 * (v - 0.9) ** 2, volts)
    assert osc.lock_voltage(points, 0.0, 1.2)[0] == pytest.approx(0.7, abs=0.01)


def test_lock_voltage_past_the_last_point_is_the_rail_not_an_extrapolation():
    # the line reaches 4.0 GHz at 0.99 V, past the last point at 0.85 V
    short = curve_points(lambda v: 4.0e9 + 300e6 * (v - 0.99))
    assert osc.lock_voltage(short, 0.0, 1.2) == (1.2, True)
    high = curve_points(lambda v: 4.0e9 + 300e6 * (v - 0.2))
    assert osc.lock_voltage(high, 0.0, 1.2) == (0.0, True)


def test_lock_voltage_of_a_garbled_curve_fails():
    with pytest.raises(MeasurementError):
        osc.lock_voltage([(0.35, 4.0e9), (0.6, float("nan")), (0.85, 4.1e9)], 0.0, 1.2)
    with pytest.raises(MeasurementError):
        osc.lock_voltage([(0.35, 4.0e9), (0.6, None), (0.85, 4.1e9)], 0.0, 1.2)
    with pytest.raises(MeasurementError):
        osc.lock_voltage([(0.35, 3.9e9), (0.85, 4.1e9)], 0.0, 1.2)
    with pytest.raises(MeasurementError):
        osc.lock_voltage([(0.35, 3.9e9), (0.6, 4.0e9), (0.6, 4.1e9)], 0.0, 1.2)


def test_extra_points_end_a_margin_inside_the_rail():
    assert osc.extra_points(1.2, True) == [0.933, 1.017, 1.1]
    assert osc.extra_points(1.14, True) == [0.945, 1.04]
    assert osc.extra_points(1.26, True)[-1] == 1.16
    assert osc.extra_points(1.2, False) == [0.267, 0.183, 0.1]


class TuningSweep(osc.Sweep):
    """A sweep whose runs read a known curve instead of simulating."""

    def __init__(self, curve, vdd=1.2):
        super().__init__("unused", "unused", vdd, 27.0)
        self.curve = curve

    def run(self, code, vctrl):
        self.runs[(code, vctrl)] = {"f": self.curve(vctrl), "vhold": vctrl}
        return self.runs[(code, vctrl)]


def test_tuning_adds_points_above_until_the_target_is_enclosed():
    sweep = TuningSweep(lambda v: 4.0e9 + 300e6 * (v - 0.99))
    points = sweep.tuning(7)
    assert sorted(points) == [0.35, 0.6, 0.85, 0.933, 1.017]
    assert osc.lock_voltage(points.items(), 0.0, 1.2) == (pytest.approx(0.99, abs=1e-6), False)


def test_tuning_adds_points_below_for_a_band_too_fast():
    sweep = TuningSweep(lambda v: 4.0e9 + 300e6 * (v - 0.3))
    points = sweep.tuning(3)
    assert sorted(points) == [0.267, 0.35, 0.6, 0.85]
    assert osc.lock_voltage(points.items(), 0.0, 1.2)[0] == pytest.approx(0.3, abs=1e-6)


def test_tuning_of_an_enclosed_target_adds_nothing():
    sweep = TuningSweep(lambda v: 4.0e9 + 300e6 * (v - 0.6))
    assert sorted(sweep.tuning(7)) == [0.35, 0.6, 0.85]


def test_tuning_out_of_reach_runs_to_the_margin_and_rails():
    sweep = TuningSweep(lambda v: 3.5e9 + 300e6 * v)
    points = sweep.tuning(15)
    assert max(points) == pytest.approx(1.1)
    assert osc.lock_voltage(points.items(), 0.0, 1.2) == (1.2, True)


def test_vhold_ignores_the_added_points():
    sweep = TuningSweep(lambda v: 4.0e9 + 300e6 * (v - 0.99))
    sweep.tuning(7)
    assert sweep.vhold() == pytest.approx(0.6)


def test_lock_figures_flag_a_railed_band():
    figures = {}
    osc.lock_figures(figures, "lock_v_cal_cold_run_hot", {6: (1.2, True), 7: (0.7, False)}, 1.2)
    assert figures["lock_v_cal_cold_run_hot"] == 1.2
    assert figures["lock_v_cal_cold_run_hot_band"] == 6
    assert figures["lock_v_cal_cold_run_hot_railed"] == 1
    figures = {}
    osc.lock_figures(figures, "vctrl_lock", {6: (0.8, False), 7: (0.5, False)}, 1.2, "_v")
    assert figures["vctrl_lock_v"] == 0.8
    assert figures["vctrl_lock_railed"] == 0


# ------------------------------------------------------------------------------
# Amplitude over temperature
# ------------------------------------------------------------------------------

def test_amplitude_spread_is_signed():
    rising = {7: {-40.0: 0.90, 27.0: 1.00, 125.0: 1.12}}
    assert osc.amplitude_spread(rising) == (pytest.approx(12.0), 7, 125.0)
    falling = {7: {-40.0: 1.15, 27.0: 1.00, 125.0: 0.92}}
    assert osc.amplitude_spread(falling) == (pytest.approx(15.0), 7, -40.0)
    sagging = {7: {-40.0: 1.02, 27.0: 1.00, 125.0: 0.80}}
    assert osc.amplitude_spread(sagging) == (pytest.approx(-20.0), 7, 125.0)


def test_amplitude_spread_picks_the_worst_band_in_both_orders():
    mild = {-40.0: 0.97, 27.0: 1.00, 125.0: 1.04}
    strong = {-40.0: 0.93, 27.0: 1.00, 125.0: 1.02}
    for levels in ({7: mild, 8: strong}, {8: strong, 7: mild}):
        assert osc.amplitude_spread(levels) == (pytest.approx(-7.0), 8, -40.0)


def test_amplitude_spread_of_a_missing_or_garbled_amplitude_fails():
    with pytest.raises(MeasurementError):
        osc.amplitude_spread({7: {-40.0: 0.9, 125.0: 1.1}})
    with pytest.raises(MeasurementError):
        osc.amplitude_spread({7: {27.0: 1.0}})
    with pytest.raises(MeasurementError):
        osc.amplitude_spread({7: {-40.0: float("nan"), 27.0: 1.0, 125.0: 1.1}})
    with pytest.raises(MeasurementError):
        osc.amplitude_spread({})


# ------------------------------------------------------------------------------
# Worst pickers
# ------------------------------------------------------------------------------

def test_farthest_in_both_orders_and_sides():
    assert osc.farthest({7: 0.44, 8: 0.80}, 0.6) == 8
    assert osc.farthest({8: 0.80, 7: 0.44}, 0.6) == 8
    assert osc.farthest({7: 0.36, 8: 0.70}, 0.6) == 7
    assert osc.farthest({8: 0.70, 7: 0.36}, 0.6) == 7


def test_farthest_of_nothing_fails():
    with pytest.raises(MeasurementError):
        osc.farthest({}, 0.6)
    with pytest.raises(MeasurementError):
        osc.farthest({3: float("nan"), 4: 0.5}, 0.6)


def test_worst_peak_in_both_orders():
    low = {"peaks": {"bank_drain_max": (1.41, "xbank.dp3")}}
    high = {"peaks": {"bank_drain_max": (1.52, "xbank.dn2")}}
    for runs in ({(0, 0.35): low, (3, 0.85): high}, {(3, 0.85): high, (0, 0.35): low}):
        assert osc.worst_peak(runs, "bank_drain_max") == ((3, 0.85), 1.52, "xbank.dn2")
        assert osc.worst_peak(runs, "bank_drain_max", lowest=True) == \
            ((0, 0.35), 1.41, "xbank.dp3")


def test_worst_peak_skips_runs_without_the_figure_and_fails_on_none():
    runs = {(15, 0.6): {"peaks": {}}, (14, 0.6): {"peaks": {"bank_drain_max": (1.3, "x")}}}
    assert osc.worst_peak(runs, "bank_drain_max")[0] == (14, 0.6)
    with pytest.raises(MeasurementError):
        osc.worst_peak({(15, 0.6): {"peaks": {}}}, "bank_drain_max")


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def test_scaled_table_scales_from_the_nearest_band_run():
    reference = steady_table()
    centres = {7: reference[7][1] * 0.99, 9: reference[9][1] * 0.98}
    table, flags = osc.scaled_table(centres, reference)
    assert table[7] == pytest.approx([f * 0.99 for f in reference[7]])
    assert flags[7] == [False, True, False] and flags[8] == [False] * 3
    assert table[0] == pytest.approx([f * 0.99 for f in reference[0]])
    assert table[15] == pytest.approx([f * 0.98 for f in reference[15]])
    # a tie goes to the lower code
    assert table[8] == pytest.approx([f * 0.99 for f in reference[8]])
    with pytest.raises(MeasurementError):
        osc.scaled_table({}, reference)


class TrialSweep:
    """Runs at VCTRL_CENTRE of a band table, recording the codes run."""

    def __init__(self, table, temperature=125.0):
        self.table, self.temperature = table, temperature
        self.runs, self.order = {}, []

    def run(self, code, vctrl):
        self.order.append(code)
        self.runs[(code, vctrl)] = {"f": self.table[code][1]}
        return self.runs[(code, vctrl)]

    def vhold(self):
        return 0.6


def test_searched_bands_run_the_trial_codes_and_the_next_band_alone():
    # 1.24 % slow at the other end: band 7 at 4.0095 GHz is kept, and band 8
    # at 3.960 GHz fails by more than one count
    reference = steady_table(top=4.41e9)
    hot = {code: [f * 0.98756 for f in reference[code]] for code in osc.BANDS}
    sweep = TrialSweep(hot)
    assert osc.searched_bands("typ", 1.2, sweep, reference) == [7]
    assert sorted(sweep.order) == [4, 6, 7, 8]
    # the same table as the reference needs no band beyond the trials and band 9
    sweep = TrialSweep(reference)
    assert osc.searched_bands("typ", 1.2, sweep, reference) == [8]
    assert sorted(sweep.order) == [8, 9, 10, 12]


def test_deciding_bands_add_the_next_lower_band():
    assert osc.deciding_bands([7, 8]) == {7, 8, 9}
    assert osc.deciding_bands([8, 7]) == {7, 8, 9}
    assert osc.deciding_bands([15]) == {15}


def test_search_keeps_the_lowest_band_over_the_threshold():
    # band 8 sits 10 MHz above 4.0 GHz at vhold, band 9 40 MHz below
    table = steady_table(top=4.41e9)
    flags = {code: [True] * 3 for code in osc.BANDS}
    assert osc.selectable_bands("typ", 1.2, 0.6, table, flags) == [8]


def test_search_within_one_count_of_the_threshold_can_end_on_either_band():
    # band 9 is 15 MHz below 4.0 GHz at vhold, inside one count (31 MHz)
    table = steady_table(top=4.435e9)
    flags = {code: [True] * 3 for code in osc.BANDS}
    assert osc.selectable_bands("typ", 1.2, 0.6, table, flags) == [8, 9]




def test_bank_drain_levels_stay_within_their_band(monkeypatch):
    decks = fake_points(monkeypatch, lambda code, vctrl: 0.42 + 0.002 * code)
    sweep = osc.Sweep("unused", "unused", 1.2, 27.0)
    sweep.run(3, 0.35)
    coupled = sweep.runs[(3, 0.35)]["start"][7]
    assert set(coupled) == set(osc.COUPLED)
    # band 4 switches other bits, so only the detector gates carry over
    assert set(sweep.first_start(4, 0.35)[7]) == {"xvco.dgp", "xvco.dgn"}
    # band 3 at another vctrl keeps them all
    assert sweep.first_start(3, 0.6)[7] is coupled


def test_search_takes_a_band_within_the_resolution_of_the_count_boundary_either_way():
    # band 9 at 31.5 MHz below 4.0 GHz lies 0.25 MHz past one count (31.25 MHz),
    # inside the bench's 1 MHz, so the search may end on it; at 33 MHz it may not
    flags = {code: [True] * 3 for code in osc.BANDS}
    near = steady_table(top=4.4185e9)
    assert osc.selectable_bands("typ", 1.2, 0.6, near, flags) == [8, 9]
    far = steady_table(top=4.417e9)
    assert osc.selectable_bands("typ", 1.2, 0.6, far, flags) == [8]
