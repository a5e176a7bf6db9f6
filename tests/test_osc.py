# ==============================================================================
# test_osc.py            known-answer cases for the oscillator bench
# ==============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

import osc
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
        assert osc.analysis_temperatures(handle.read()) == [-40.0]


def test_log_without_a_temperature_fails():
    with pytest.raises(MeasurementError):
        osc.analysis_temperatures("Doing analysis at TEMP\nno temperature here\n")


def test_quiet_start_drives_the_peak_coil_current():
    line = osc.quiet_start(0.68, 1.0, 0.2, 0.8, 4e9, 1.0).splitlines()[0]
    values = dict(item.split("=") for item in line.split()[1:])
    difference = float(values["v(tankp)"]) - float(values["v(tankn)"])
    # 0.8 V differential peak in a 1 nH coil at 4 GHz is about 32 mA
    assert difference / 2.3 == pytest.approx(0.8 / (2 * np.pi * 4e9 * 1e-9), rel=0.02)
    assert 0.5 * (float(values["v(tankp)"]) + float(values["v(tankn)"])) == pytest.approx(0.68)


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


def test_lock_voltage_of_a_quadratic():
    curve = [4.0e9 + 300e6 * (v - 0.5) + 200e6 * (v - 0.5) ** 2 for v in osc.VCTRL_POINTS]
    assert osc.lock_voltage(curve, 0.0, 1.2) == pytest.approx(0.5, abs=1e-6)


def test_lock_voltage_with_a_falling_curve():
    curve = [4.1e9 - 400e6 * v for v in osc.VCTRL_POINTS]
    assert osc.lock_voltage(curve, 0.0, 1.2) == pytest.approx(0.25, abs=1e-6)


def test_lock_voltage_of_a_folded_curve_is_the_one_near_the_centre():
    # peak at 0.9 V, reaches 4.0 GHz at 0.7 and 1.1 V
    curve = [4.04e9 - 1e9 * (v - 0.9) ** 2 for v in osc.VCTRL_POINTS]
    assert osc.lock_voltage(curve, 0.0, 1.2) == pytest.approx(0.7, abs=1e-6)


def test_lock_voltage_out_of_reach_is_the_rail_it_drives_to():
    fast = [4.3e9 + 300e6 * (v - 0.6) for v in osc.VCTRL_POINTS]
    slow = [3.7e9 + 300e6 * (v - 0.6) for v in osc.VCTRL_POINTS]
    assert osc.lock_voltage(fast, 0.0, 1.2) == 0.0
    assert osc.lock_voltage(slow, 0.0, 1.2) == 1.2


def test_lock_voltage_of_a_garbled_curve_fails():
    with pytest.raises(MeasurementError):
        osc.lock_voltage([4.0e9, float("nan"), 4.1e9], 0.0, 1.2)
    with pytest.raises(MeasurementError):
        osc.lock_voltage([4.0e9, 4.1e9], 0.0, 1.2)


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

def test_filled_table_scales_from_the_nearest_measured_band():
    reference = steady_table()
    measured = {7: [f * 0.99 for f in reference[7]], 8: [f * 0.98 for f in reference[8]]}
    table, flags = osc.filled_table(measured, reference)
    assert table[7] == measured[7] and flags[7] == [True] * 3
    assert table[0] == pytest.approx([f * 0.99 for f in reference[0]])
    assert table[15] == pytest.approx([f * 0.98 for f in reference[15]])
    assert flags[0] == [False] * 3
    with pytest.raises(MeasurementError):
        osc.filled_table({}, reference)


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


