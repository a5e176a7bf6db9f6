# ==============================================================================
# test_modelbench.py     known-answer cases for the model bench measurements
# ==============================================================================
import math
import os

import numpy as np
import pytest

import loop
import model_bench
import parts
import pump
from measure.waveform import MeasurementError
from model.params import LoopParameters

PFD_PORTS = "ref fb up upb dn dnb"


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settled_at_of_an_exponential():
    time = np.arange(0, 1e-6, 1e-9)
    current = 20e-6 * (1 - np.exp(-time / 50e-9))
    expected = -50e-9 * math.log(0.02)
    assert parts.settled_at(time, current, 0.02, 100e-9) == pytest.approx(expected, abs=2e-9)


def test_settled_at_ignores_the_sign_of_the_values():
    time = np.arange(0, 1e-6, 1e-9)
    current = -20e-6 * (1 - np.exp(-time / 50e-9))
    assert parts.settled_at(time, current, 0.02, 100e-9) == pytest.approx(196e-9, abs=2e-9)


def test_start_run_times_the_bias_alone(monkeypatch):
    time = np.arange(0, parts.BIAS_RUN, 1e-9)
    on = np.clip((time - parts.ENABLE_AT) / 50e-9, 0, None)
    data = {"time": time, "v(enable)": np.where(time < parts.ENABLE_AT, 0.0, 1.2),
            "i(vmvco)": 100e-6 * (1 - np.exp(-on)), "i(vmcml)": 40e-6 * (1 - np.exp(-on / 2)),
            "v(vhold)": np.full_like(time, 0.6012)}
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(parts.spice, "run", lambda *args, **kwargs: {"seconds": 3.0})
    monkeypatch.setattr(parts, "read_wrdata", lambda path: data)
    found = parts.start_run("folder", "header", 1.2)
    # the slower mirror, 100 ns ln 50 after enable
    assert found["bias"] == pytest.approx(-100e-9 * math.log(0.02), abs=2e-9)
    assert found["vhold"] == pytest.approx(0.6012)
    assert set(found) == {"bias", "vhold", "seconds"}


def test_settled_at_refuses_a_run_that_has_not_settled():
    time = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(MeasurementError):
        parts.settled_at(time, 1 - np.exp(-time / 50e-9), 0.02, 20e-9)


def test_settled_at_refuses_a_constant():
    time = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(MeasurementError):
        parts.settled_at(time, np.ones_like(time), 0.02, 20e-9)


# ------------------------------------------------------------------------------
# Divider restart and delays
# ------------------------------------------------------------------------------

def restart_waves(edge_count, release=3.3e-9):
    """rst falls at release; fb rises 0.35 ns after the edge_count-th 1 GHz edge after it."""
    time = np.arange(0, 20e-9, 1e-12)
    rst = 1.2 * (time < release)
    clock = 1.2 * ((time % 1e-9) < 0.5e-9)
    first = math.ceil(release / 1e-9) * 1e-9
    cause = first + (edge_count - 1) * 1e-9
    fb = 1.2 * ((time > cause + 0.35e-9) & (time < cause + 4.35e-9))
    return time, rst, clock, fb


@pytest.mark.parametrize("count", [2, 5])
def test_restart_edges_counts_the_clock_edges(count):
    time, rst, clock, fb = restart_waves(count)
    assert parts.restart_edges(time, rst, clock, fb, 0.6) == count


def test_restart_without_fb_edge_fails():
    time, rst, clock, _ = restart_waves(3)
    with pytest.raises(MeasurementError):
        parts.restart_edges(time, rst, clock, np.zeros_like(time), 0.6)


def test_restart_with_two_releases_fails():
    time, rst, clock, fb = restart_waves(3)
    rst = np.where(time > 10e-9, 1.2 * (time < 11e-9), rst)
    with pytest.raises(MeasurementError):
        parts.restart_edges(time, rst, clock, fb, 0.6)


def test_divider_delays_read_the_nodes_they_are_given():
    time = np.arange(0, 20e-9, 1e-12)
    tank = np.sin(2 * np.pi * 4e9 * time)
    half = -np.sin(2 * np.pi * 2e9 * (time - 40e-12))
    data = {"v(tankp)": tank / 2, "v(tankn)": -tank / 2, "v(ip)": half / 2, "v(in)": -half / 2,
            "v(clki)": 1.2 * (np.sin(2 * np.pi * 2e9 * (time - 170e-12)) > 0),
            "v(clk1g)": 1.2 * (np.sin(2 * np.pi * 1e9 * (time - 350e-12)) > 0),
            "v(fb)": 1.2 * (np.sin(2 * np.pi * 125e6 * (time - 700e-12)) > 0)}
    delays = parts.divider_delays(time, data, 1.2, parts.DIVIDER_NODES, 1e-9)
    expected = {"div2cml": 40e-12, "cml2cmos": 130e-12, "div2tspc": 180e-12, "div8": 350e-12}
    for stage, value in expected.items():
        assert delays[stage] == pytest.approx(value, abs=2e-12), stage


# ------------------------------------------------------------------------------
# Pulses, thresholds and ports
# ------------------------------------------------------------------------------

def test_pulse_width_high_and_low():
    time = np.arange(0, 10e-9, 1e-12)
    high = 1.2 * ((time > 2e-9) & (time < 2.21e-9))
    assert parts.pulse_width(time, high, 0.6, True, 1e-9, 5e-9) == pytest.approx(210e-12, abs=2e-12)
    assert parts.pulse_width(time, 1.2 - high, 0.6, False, 1e-9, 5e-9) == \
        pytest.approx(210e-12, abs=2e-12)


def test_pulse_width_of_the_wrong_polarity_fails():
    time = np.arange(0, 10e-9, 1e-12)
    high = 1.2 * ((time > 2e-9) & (time < 2.21e-9))
    with pytest.raises(MeasurementError):
        parts.pulse_width(time, high, 0.6, False, 1e-9, 5e-9)


def test_pulse_width_of_two_pulses_fails():
    time = np.arange(0, 10e-9, 1e-12)
    high = 1.2 * (((time > 2e-9) & (time < 2.2e-9)) | ((time > 3e-9) & (time < 3.2e-9)))
    with pytest.raises(MeasurementError):
        parts.pulse_width(time, high, 0.6, True, 1e-9, 5e-9)


def reset_record(stop):
    """up (upb low) and dn pulses at each reference edge, the first edge's longer."""
    time = np.arange(0, stop, 1e-12)
    upb, dn = np.full_like(time, 1.2), np.zeros_like(time)
    for edge in range(int((stop - parts.PUMP_START) / parts.T_REF) + 1):
        at = parts.PUMP_START + edge * parts.T_REF
        up_width, dn_width = (220e-12, 210e-12) if edge == 0 else (200e-12, 189e-12)
        upb[(time > at) & (time < at + up_width)] = 0.0
        dn[(time > at) & (time < at + dn_width)] = 1.2
    return {"time": time, "v(upb)": upb, "v(dn)": dn}


def test_reset_run_reads_the_pulses_after_the_first_edge(monkeypatch, tmp_path):
    decks = []
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt pfd {PFD_PORTS} slip slip_clr vdd vss\n.ends pfd\n")

    def fake_run(folder, name, deck, header, minutes):
        decks.append(deck)
        return {"seconds": 2.0}

    stop = parts.PUMP_START + (parts.PUMP_EDGE + 0.5) * parts.T_REF
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(parts.spice, "run", fake_run)
    monkeypatch.setattr(parts, "read_wrdata", lambda path: reset_record(stop))
    found = parts.reset_run("folder", "header", 1.2)
    assert parts.PUMP_EDGE >= 1
    assert found["up"] == pytest.approx(200e-12, abs=2e-12)
    assert found["dn"] == pytest.approx(189e-12, abs=2e-12)
    assert f"tran 2p {stop:.6e} 0 10p" in decks[0]


def sweep(points, low, high, rising=True):
    vctrl = np.linspace(0.1, 1.1, points)
    if not rising:
        vctrl = vctrl[::-1]
    return {"v(vctrl)": vctrl, "v(vlow)": 1.2 * (vctrl < low), "v(vhigh)": 1.2 * (vctrl > high)}


def test_vmon_thresholds_average_the_two_sweeps():
    found = parts.vmon_thresholds([sweep(1001, 0.33, 0.87), sweep(1001, 0.31, 0.89, False)], 1.2)
    assert found["low"] == pytest.approx(0.32, abs=2e-3)
    assert found["high"] == pytest.approx(0.88, abs=2e-3)


def test_vmon_thresholds_refuse_swapped_outputs():
    data = sweep(1001, 0.33, 0.87)
    data["v(vlow)"], data["v(vhigh)"] = data["v(vhigh)"], data["v(vlow)"]
    with pytest.raises(MeasurementError):
        parts.vmon_thresholds([data], 1.2)


def test_vmon_thresholds_refuse_an_output_that_never_switches():
    data = sweep(1001, 0.33, 0.87)
    data["v(vhigh)"] = np.zeros(1001)
    with pytest.raises(MeasurementError):
        parts.vmon_thresholds([data], 1.2)


def test_read_sweep_of_a_down_sweep(tmp_path):
    path = tmp_path / "down.txt"
    path.write_text(" v-sweep v(vctrl) v(vlow)\n 1.1 1.1 0\n 1.0 1.0 0\n 0.9 0.9 1.2\n")
    data = parts.read_sweep(str(path))
    assert list(data["v(vctrl)"]) == [1.1, 1.0, 0.9]
    assert list(data["v(vlow)"]) == [0, 0, 1.2]


@pytest.mark.parametrize("case", ["garbled_wrdata.txt", "short_row_wrdata.txt", "missing.txt"])
def test_read_sweep_refuses_a_garbled_file(case):
    with pytest.raises(MeasurementError):
        parts.read_sweep(f"tests/cases/{case}")


def test_subckt_ports_join_continuation_lines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lf vctrl c1 vss\n.ends\n.subckt pfd ref fb up upb\n+ dn dnb "
                       "slip slip_clr vdd vss\n.ends pfd\n.subckt cp_amp inp inn out mult=1\n")
    assert parts.subckt_ports(str(netlist), "pfd") == PFD_PORTS.split() + [
        "slip", "slip_clr", "vdd", "vss"]
    assert parts.subckt_ports(str(netlist), "cp_amp") == ["inp", "inn", "out"]
    assert parts.subckt_ports(str(netlist), "vmon") is None


@pytest.mark.parametrize("ports,slip", [("vdd vss", False), ("slip slip_clr vdd vss", True)])
def test_pfd_instance_follows_the_ports(tmp_path, monkeypatch, ports, slip):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt pfd {PFD_PORTS} {ports}\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    line = parts.pfd_instance("xpfd", "ref", "fb", "up upb dn dnb")
    assert line.splitlines()[0].endswith("vdd 0 pfd")
    assert ("xpfd_slip_clr" in line) == slip


def test_pfd_instance_refuses_unknown_ports(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt pfd {PFD_PORTS} lock vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(MeasurementError):
        parts.pfd_instance("xpfd", "ref", "fb", "up upb dn dnb")


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

def test_trap_correction_of_a_constant_step():
    time = np.arange(0, 10e-9, 5e-12)
    expected = 1 / (1 - (2 * np.pi * 4e9 * 5e-12) ** 2 / 12)
    assert parts.trap_correction(time, 1e-9, 9e-9, 4e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.00132, abs=1e-5)


def test_trap_correction_weights_long_steps():
    time = np.concatenate([np.linspace(0, 5e-9, 2001), np.linspace(5e-9, 10e-9, 1001)[1:]])
    half = parts.trap_correction(time, 0, 10e-9, 4e9) - 1
    full = parts.trap_correction(np.arange(0, 10e-9, 5e-12), 0, 10e-9, 4e9) - 1
    assert half == pytest.approx(0.625 * full, rel=0.01)


def test_trap_correction_matches_the_trapezoidal_lc_tank():
    # ngspice, trap, 5 ps: an LC tank of 4.000055 GHz rings at 3.99480 GHz
    time = np.arange(0, 10e-9, 5e-12)
    assert 3.99480e9 * parts.trap_correction(time, 0, 10e-9, 3.99480e9) == \
        pytest.approx(4.000055e9, abs=0.1e6)


def test_trap_correction_without_steps_fails():
    with pytest.raises(MeasurementError):
        parts.trap_correction(np.arange(0, 10e-9, 5e-12), 20e-9, 30e-9, 4e9)


def centres(frequencies):
    return {code: {"f": f, "slope": -0.8, "tail_gate": 0.40 + 0.002 * code,
                   "state": {"band": code, "held": {"xvco.nbias": 0.40 + 0.002 * code}}}
            for code, f in enumerate(frequencies)}


@pytest.mark.parametrize("order", [1, -1])
def test_preset_band_is_the_nearest_to_4_ghz(order):
    frequencies = [4.10e9, 4.02e9, 3.99e9, 3.93e9][::order]
    assert parts.preset_band(centres(frequencies)) == (2 if order == 1 else 1)


def curve(f_centre, slope, cvar, warp=0.0):
    """Tuning points; warp is the share by which the simulated frequency reads low."""
    return {v: {"f": f_centre + slope * (v - 0.6), "cvctrl": cvar * (1.5 - v),
                "f_simulated": (f_centre + slope * (v - 0.6)) * (1 - warp),
                "slope": -0.8, "tail_gate": 0.42 + 0.01 * (v - 0.6)}
            for v in parts.VCTRL_POINTS}


def test_band_table_scales_the_nearest_measured_band():
    frequencies = [4.4e9 - 50e6 * code for code in range(16)]
    table = parts.band_table(centres(frequencies), {7: curve(4.05e9, 300e6, 1e-12),
                                                   12: curve(3.80e9, 250e6, 2e-12)})
    assert table[7]["f"] == pytest.approx([3.975e9, 4.05e9, 4.125e9])
    assert table[7]["measured"] == [True, True, True]
    assert table[9]["f"][1] == pytest.approx(frequencies[9])
    assert table[9]["f"][0] == pytest.approx(frequencies[9] * 3.975 / 4.05)
    assert table[9]["cvar"] == pytest.approx(table[7]["cvar"])
    assert table[10]["cvar"] == pytest.approx(table[12]["cvar"])
    assert table[9]["measured"] == [False, True, False]


def test_preset_lock_of_a_straight_curve():
    found = {"preset": 8, "curves": {8: curve(3.97e9, 300e6, 0.8e-12)}}
    (f0, kv, k2), vlock, cvar, vstart = parts.preset_lock(found)
    assert (f0, kv) == (pytest.approx(3.97e9), pytest.approx(300e6))
    assert k2 == pytest.approx(0, abs=1e3)
    assert vlock == pytest.approx(0.7)
    assert vstart == pytest.approx(0.7)
    assert cvar == pytest.approx(0.8e-12 * 0.8)


def test_ten_cycle_start_follows_the_simulated_frequency():
    # a simulation that reads 0.15 % low needs 20 mV more at 300 MHz/V
    found = {"preset": 8, "curves": {8: curve(3.97e9, 300e6, 0.8e-12, warp=0.0015)}}
    _, vlock, _, vstart = parts.preset_lock(found)
    assert vlock == pytest.approx(0.7)
    assert vstart - vlock == pytest.approx(4.0e9 * 0.0015 / (300e6 * 0.9985), rel=0.01)


def test_preset_lock_out_of_reach_fails():
    with pytest.raises(MeasurementError):
        parts.preset_lock({"preset": 8, "curves": {8: curve(3.7e9, 300e6, 0.8e-12)}})


def test_band_table_needs_a_measured_band():
    with pytest.raises(MeasurementError):
        parts.band_table(centres([4e9] * 16), {})


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def blocks():
    frequencies = [4.4e9 - 50e6 * code for code in range(16)]
    return {
        "centres": centres(frequencies), "curves": {8: curve(4.0e9, 300e6, 0.8e-12)},
        "currents": {0.35: (151e-6, 149e-6), 0.6: (150e-6, 148e-6), 0.85: (147e-6, 150e-6)},
        "r1": 13.8e3, "filter": {"c1": 19.1e-12, "c2": 0.40e-12},
        "vmon": {"low": 0.33, "high": 0.87},
        "start": {"vhold": 0.6, "bias": 0.1e-6, "growth": 0.12e-6, "bias_start": 0.22e-6,
                  "amp_start": -0.03, "amp_tau_fast": 35e-9, "amp_tau_narrow": 7.5e-6,
                  "amp_pushing": -180e6, "enable_gate": 0.342, "enable_deviation": -0.8},
        "divider": {"delay": 0.70e-9, "restart_edges": 4,
                    "delays": {"div8": 0.35e-9, "div2tspc": 0.18e-9, "cml2cmos": 0.13e-9,
                               "div2cml": 0.04e-9}},
        "reset": {"up": 200e-12, "dn": 220e-12},
        "ripple": {"ripple_h1": 0.4e-3, "offset": -15e-12, "gain_ratio": 1.12},
    }


def test_loop_parameters_without_the_start_up_or_ripple():
    found = blocks()
    found["start"] = {"vhold": 0.6, "bias": 0.1e-6}
    del found["ripple"]
    params = parts.loop_parameters("typ", 1.2, found)
    assert not params.has_startup and params.gain_ratio is None and params.ripple is None
    assert "no start-up from enable" in params.notes
    figures = model_bench.block_figures(found, params)
    assert "amp_start_pct" not in figures and "ripple_mv" not in figures
    assert figures["vhold_v"] == 0.6


def test_loop_parameters_keep_up_and_down_apart():
    params = parts.loop_parameters("typ", 1.2, blocks())
    assert isinstance(params, LoopParameters)
    assert params.icp["up"] == [151e-6, 150e-6, 147e-6]
    assert params.icp["dn"] == [149e-6, 148e-6, 150e-6]
    assert params.reset_pulse == pytest.approx(210e-12)
    assert params.ripple == {"amplitude": 0.4e-3}
    assert params.frequency(8, 0.6) == pytest.approx(4.0e9)
    assert params.measured(8) and not params.measured(7)
    assert (params.vmon_low, params.vmon_high) == (0.33, 0.87)
    assert "slip threshold as planned" in params.notes
    assert params.notes.startswith("band 8 measured")
    assert params.gain_ratio == 1.12
    assert (params.amp_start, params.amp_tau_fast, params.amp_tau_narrow, params.amp_pushing) == \
        (-0.03, 35e-9, 7.5e-6, -180e6)


def test_model_figures_name_each_worst_case(monkeypatch):
    found = {"search_bands": 2}
    for index, name in enumerate(("bandwidth_mhz", "phase_margin_deg", "lock_time_us",
                                  "relock_time_us", "ref_spur_dbc")):
        found.update({name: float(index), f"{name}_band": 7 + index % 2,
                      f"{name}_vlock_v": 0.5 + index / 100})
    passed = []

    def fake_figures(params, drifted=()):
        passed.append(list(drifted))
        return found

    monkeypatch.setattr(model_bench, "corner_figures", fake_figures)
    figures = model_bench.model_figures(None, [11])
    assert passed == [[11]]
    assert figures["phase_margin_deg"] == 1.0
    assert (figures["phase_margin_band"], figures["phase_margin_vlock_v"]) == (8, 0.51)
    assert (figures["ref_spur_band"], figures["ref_spur_vlock_v"]) == (7, 0.54)
    assert len(figures) == 15


def test_complete_bands_measures_until_the_search_set_is_known(monkeypatch):
    found = blocks()
    measured = []

    class Entry:
        def __init__(self, band):
            self.band = band

    def fake_search(params):
        # the search reaches band 9 only once band 9's own curve is in
        return [Entry(8), Entry(7)] + ([Entry(9)] if params.measured(7) else [])

    def fake_curve(folder, header, code, warm, slope, offsets):
        # each band starts from its own run at 0.6 V, with the gate offsets of
        # the nearest band measured before
        assert warm["band"] == code
        assert offsets == {v: pytest.approx(0.01 * (v - 0.6)) for v in parts.VCTRL_POINTS}
        measured.append(code)
        return curve(4.4e9 - 50e6 * code, 300e6, 0.8e-12)

    monkeypatch.setattr(parts, "search_bands", fake_search)
    monkeypatch.setattr(parts, "measure_curve", fake_curve)
    found["warm"] = {}
    params = parts.complete_bands("folder", "header", "typ", 1.2, found)
    assert measured == [7, 9]
    assert all(params.measured(code) for code in (7, 8, 9))


def test_complete_bands_measures_the_extra_bands(monkeypatch):
    found = blocks()
    found["warm"] = {}
    measured = []

    def fake_curve(folder, header, code, warm, slope, offsets):
        measured.append(code)
        return curve(4.4e9 - 50e6 * code, 300e6, 0.8e-12)

    monkeypatch.setattr(parts, "measure_curve", fake_curve)
    params = parts.complete_bands("folder", "header", "typ", 1.2, found, [12, 3])
    assert 12 in measured and 3 in measured
    assert params.measured(12) and params.measured(3)


def test_block_figures_of_the_pump_gain_vmon_and_drifted_bands():
    found = blocks()
    found["curves"][12] = curve(3.95e9, 200e6, 0.5e-12)
    params = parts.loop_parameters("typ", 1.2, found)
    figures = model_bench.block_figures(found, params, [12])
    assert figures["pump_gain_ratio"] == 1.12
    assert figures["vmon_high_headroom_v"] == pytest.approx(1.2 - 0.87)
    assert figures["vlock_v_b12"] == pytest.approx(0.85)
    assert figures["kv_mhz_per_v_b12"] == pytest.approx(200)
    assert "vlock_v_b12" not in model_bench.block_figures(found, params)


def test_block_figures_of_the_amplitude_state():
    found = blocks()
    params = parts.loop_parameters("typ", 1.2, found)
    assert "amplitude state from the small-signal loop" in params.notes
    figures = model_bench.block_figures(found, params)
    assert figures["bias_start_ns"] == pytest.approx(220)
    assert figures["amp_settle_us"] == pytest.approx(0.12)
    assert figures["amp_enable_gate_v"] == pytest.approx(0.342)
    assert figures["amp_enable_pct"] == pytest.approx(-80)
    # the start-up rows belong to the start-up bench
    assert "amplitude_settle_us" not in figures and "amplitude_boost_step_pct" not in figures
    assert figures["amp_start_pct"] == pytest.approx(-3)
    assert figures["amp_tau_fast_ns"] == pytest.approx(35)
    assert figures["amp_tau_narrow_us"] == pytest.approx(7.5)
    assert figures["amp_pushing_mhz"] == pytest.approx(-180)


@pytest.mark.parametrize("temperature, ends", [(27.0, [-40.0, 125.0]), (125.0, [-40.0]),
                                               (-40.0, [125.0])])
def test_drift_runs_the_other_ends(monkeypatch, tmp_path, temperature, ends):
    # the bands run 1 % fast at -40 C and 1 % slow at 125 C
    found = blocks()
    params = parts.loop_parameters("typ", 1.2, found)
    scale = {-40.0: 1.01, 125.0: 0.99}
    runs = []

    def fake_run(folder, header, code, vctrl, capacitance, warm, temperature, slope, far):
        # only the first trial at each end starts from the other temperature
        assert far == (not any(each == temperature for _, _, each, _ in runs))
        runs.append((code, vctrl, temperature, warm["held"]["xvco.nbias"]))
        # 5 mV more tail gate at -40 C and 5 mV less at 125 C
        gate = found["centres"][code]["tail_gate"] + (0.005 if temperature < 0 else -0.005)
        return {"f": scale[temperature] * params.frequency(code, params.vhold), "slope": slope,
                "tail_gate": gate}

    monkeypatch.setattr(model_bench, "oscillator_run", fake_run)
    monkeypatch.setattr(model_bench, "check_temperature", lambda folder, end: None)
    chosen = model_bench.drift_bands(str(tmp_path), "header", params, temperature, found["centres"])
    assert {end for _, _, end, _ in runs} == set(ends)
    assert all(vctrl == params.vhold for _, vctrl, _, _ in runs)
    for end in ends:
        codes = [code for code, _, each, _ in runs if each == end]
        # the first trial starts at the corner's level, the next moved by its offset
        first, *later = [gate for _, _, each, gate in runs if each == end]
        assert codes[0] == 8 and first == pytest.approx(found["centres"][8]["tail_gate"])
        assert all(abs(gate - found["centres"][code]["tail_gate"]) == pytest.approx(0.005)
                   for code, gate in zip(codes[1:], later))
        # only the trial codes of the search are run, each once
        assert len(codes) == len(set(codes)) <= 5 and set(codes) <= {8, 4, 12, 6, 10, 14, 9, 11,
                                                                     7, 5, 13, 15, 1, 2, 3}
    # at vhold band 8 runs at 4.0 GHz; 1 % fast puts band 9 at 3.99 GHz,
    # within one count, and 1 % slow leaves band 8 at 3.96 GHz, more than one
    # count short, and band 7 at 4.01 GHz
    expected = {-40.0: [8, 9], 125.0: [7]}
    assert chosen == {end: expected[end] for end in ends}
    figures = model_bench.drift_figures(params, chosen)
    if -40.0 in ends:
        assert (figures["cold_search_band_low"], figures["cold_search_band_high"]) == (8, 9)
    if 125.0 in ends:
        assert (figures["hot_search_band_low"], figures["hot_search_band_high"]) == (7, 7)
    assert figures["drift_unreached_bands"] == 0


def test_drift_figures_count_the_bands_out_of_reach():
    found = blocks()
    params = parts.loop_parameters("typ", 1.2, found)
    # band 0 runs at 4.4 GHz, out of reach of 4.0 GHz at the corner
    figures = model_bench.drift_figures(params, {-40.0: [0, 1], 125.0: [8]})
    assert params.lock_voltage(0) is None and params.lock_voltage(8) is not None
    assert figures["drift_unreached_bands"] == 2


@pytest.mark.parametrize("case, temperature", [("model_drift_hot.log", 125.0),
                                               ("model_drift_cold.log", -40.0)])
def test_analysis_temperature_of_a_log(case, temperature):
    with open(f"tests/cases/{case}") as handle:
        assert set(parts.analysis_temperatures(handle.read())) == {temperature}


def test_check_temperature_refuses_a_run_at_another_temperature(tmp_path):
    with pytest.raises(MeasurementError):
        parts.check_temperature(str(tmp_path), 125.0)
    for name in ("model_drift_hot.log", "model_drift_cold.log"):
        with open(f"tests/cases/{name}") as source:
            (tmp_path / name).write_text(source.read())
    with pytest.raises(MeasurementError, match="not 125 C"):
        parts.check_temperature(str(tmp_path), 125.0)
    (tmp_path / "model_drift_cold.log").unlink()
    parts.check_temperature(str(tmp_path), 125.0)
    (tmp_path / "model_drift_hot.log").write_text("Circuit: * typ\n")
    with pytest.raises(MeasurementError):
        parts.check_temperature(str(tmp_path), 125.0)


class FakePump:
    """Stands for the pump bench: a charge line of the given slope through zero at 3 ps."""

    slope = 1.15 * 148e-6
    locked_at = None

    def __init__(self, folder, header, netlist, vdd, cvar, mux=False):
        assert mux, "the ripple run passes fbmux as the loop does"

    def zero_offset(self):
        fine = [(offset, self.slope * (offset - 3e-12)) for offset in (-7e-12, 13e-12)]
        return 3e-12, [], fine

    def lock(self, offset):
        type(self).locked_at = offset
        return {"ripple_h1": 0.2e-3, "offset": offset, "seconds": 1.0}


@pytest.mark.parametrize("scale, ratio", [(1, 1.15), (2, 2.30)])
def test_ripple_run_takes_the_pump_gain_near_lock(monkeypatch, scale, ratio):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(FakePump, "slope", scale * 1.15 * 148e-6)
    monkeypatch.setattr(FakePump, "locked_at", None)
    monkeypatch.setattr(pump, "Bench", FakePump)
    found = parts.ripple_run("folder", "header", 1.2, 0.57e-12, 148e-6)
    assert found["gain_ratio"] == pytest.approx(ratio)
    assert FakePump.locked_at == 3e-12
    assert found["ripple_h1"] == 0.2e-3


def test_ripple_run_refuses_a_falling_charge(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(FakePump, "slope", -1.15 * 148e-6)
    monkeypatch.setattr(pump, "Bench", FakePump)
    with pytest.raises(MeasurementError):
        parts.ripple_run("folder", "header", 1.2, 0.57e-12, 148e-6)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model,reference,expected", [(1.2, 1.0, 20.0), (0.8, 1.0, 20.0),
                                                      (1.0, 2.0, 50.0), (0.0, 0.0, 0.0)])
def test_relative_error(model, reference, expected):
    assert loop.relative_error(model, reference) == pytest.approx(expected)


def test_relative_error_against_zero_is_infinite():
    assert loop.relative_error(0.1, 0.0) == math.inf


def test_agreement_of_the_model_with_its_own_edges():
    params = LoopParameters.from_json("tests/cases/model_typ.json")
    band, vlock = 7, params.vhold
    response = loop.step_response(params, band, vlock, 1e-9, c1=vlock)
    refs = response.times
    fbs = refs + response.offsets
    found = loop.agreement(params, band, vlock, np.append(refs, refs[-1] + params.period),
                           np.append(fbs, refs[-1] + params.period + response.offsets[-1]))
    assert found["settling_error_pct"] < 2
    assert found["overshoot_error_pct"] < 2
    assert found["transistor_settling"] == pytest.approx(response.settling.time, rel=0.02)


def test_agreement_refuses_a_missing_fb_edge():
    params = LoopParameters.from_json("tests/cases/model_typ.json")
    refs = np.arange(400) * params.period
    fbs = np.delete(refs + 20e-12, 100)
    with pytest.raises(MeasurementError):
        loop.agreement(params, 7, params.vhold, refs, fbs)


SIGNOFF_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER", "SIGNOFF_TEMP")


@pytest.mark.parametrize("bench", [model_bench, loop])
@pytest.mark.parametrize("arguments", [["--fast"], ["--model"]])
def test_bench_refuses_unknown_arguments(monkeypatch, capsys, bench, arguments):
    for name in SIGNOFF_NAMES:
        monkeypatch.setenv(name, "x")
    assert bench.main(arguments) == 2
    assert "unknown arguments" in capsys.readouterr().err


@pytest.mark.parametrize("bench", [model_bench, loop])
def test_bench_needs_the_temperature(monkeypatch, capsys, bench):
    for name in SIGNOFF_NAMES:
        monkeypatch.setenv(name, "x")
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert bench.main([]) == 2
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


def test_measure_centres_starts_each_band_along_the_trend_of_its_neighbours(monkeypatch,
                                                                            tmp_path):
    started, slopes, folders = {}, {}, {}

    def fake_run(folder, header, code, vctrl, capacitance, warm=None, temperature=None,
                 slope=parts.GATE_SLOPE):
        started[code] = None if warm is None else warm["held"]["xvco.nbias"]
        slopes[code], folders[code] = slope, os.path.basename(folder)
        return {"f": 4e9, "seconds": 1.0, "slope": -0.5 - 0.01 * code,
                "state": {"held": {"xvco.nbias": 0.40 + 0.01 * code}}}

    monkeypatch.setattr(parts, "oscillator_run", fake_run)
    centres, _, _ = parts.measure_centres(str(tmp_path), "header")
    assert sorted(centres) == list(range(16))
    assert started[parts.START_BAND] is None
    # the first neighbours start from the first band, the next along the trend
    assert started[9] == pytest.approx(0.48) and started[7] == pytest.approx(0.48)
    assert started[10] == pytest.approx(0.50) and started[6] == pytest.approx(0.46)
    assert started[0] == pytest.approx(0.40) and started[15] == pytest.approx(0.55)
    # each run takes the secant slope of the run before it on its side
    assert slopes[8] == parts.GATE_SLOPE and slopes[9] == slopes[7] == pytest.approx(-0.58)
    assert slopes[10] == pytest.approx(-0.59) and slopes[6] == pytest.approx(-0.57)
    # the two sides run in folders of their own
    assert folders[9] == "centres_up" and folders[7] == "centres_down"


def test_measure_curve_ramps_the_centre_at_once_and_searches_the_rest(monkeypatch):
    calls = []

    def fake_run(folder, header, code, vctrl, warm, slope, settled):
        calls.append((vctrl, warm["held"]["xvco.nbias"], settled))
        return {"f": 4e9, "slope": slope, "tail_gate": 0.42, "state": warm}

    monkeypatch.setattr(parts, "oscillator_run", fake_run)
    warm = {"held": {"xvco.nbias": 0.42}}
    parts.measure_curve("folder", "header", 8, warm)
    # the centre first at its own rest, then the other points searched from it
    assert calls == [(0.6, 0.42, True), (0.35, 0.42, False), (0.85, 0.42, False)]
    calls.clear()
    parts.measure_curve("folder", "header", 8, warm, offsets={0.35: 0.002, 0.6: 0.0, 0.85: -0.018})
    assert calls == [(0.6, 0.42, True), (0.35, pytest.approx(0.422), False),
                     (0.85, pytest.approx(0.402), False)]


def test_drift_parameters_take_the_bands_at_0_6_v_and_vhold_of_the_start_up_run():
    found = blocks()
    found["start"]["vhold"] = 0.6012
    params = model_bench.drift_parameters("typ", 1.2, found)
    assert params.vhold == 0.6012
    assert params.frequency(9, 0.6012) == pytest.approx(found["centres"][9]["f"])
    assert params.measured(9) is False


# ------------------------------------------------------------------------------
# Loop bench's own bands
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("target_band", [3, 8, 9, 13])
def test_walk_centres_stops_where_two_bands_bracket_4_ghz(monkeypatch, target_band):
    runs = []

    def fake_run(folder, header, code, vctrl, capacitance, warm=None, temperature=None,
                 slope=parts.GATE_SLOPE):
        runs.append((code, None if warm is None else warm["band"], slope))
        return {"f": 4.0e9 + 47e6 * (target_band - code) + 10e6, "seconds": 1.0,
                "slope": -0.5 - 0.01 * code, "state": {"band": code}}

    monkeypatch.setattr(parts, "oscillator_run", fake_run)
    centres, _, _ = parts.walk_centres("folder", "header")
    assert sorted(centres) == list(range(min(target_band, 8), max(target_band + 1, 8) + 1))
    assert parts.preset_band(centres) == target_band
    # each run after the first starts from the band before it
    assert runs[0] == (8, None, parts.GATE_SLOPE)
    for (code, warm, slope), (before, _, _) in zip(runs[1:], runs):
        assert warm == before and abs(code - before) == 1
        assert slope == pytest.approx(-0.5 - 0.01 * before)


def test_walk_centres_stops_at_the_last_band(monkeypatch):
    def fake_run(folder, header, code, vctrl, capacitance, warm=None, temperature=None,
                 slope=parts.GATE_SLOPE):
        return {"f": 4.5e9 - 10e6 * code, "seconds": 1.0, "slope": -0.5, "state": {}}

    monkeypatch.setattr(parts, "oscillator_run", fake_run)
    centres, _, _ = parts.walk_centres("folder", "header")
    assert sorted(centres) == list(range(8, 16))


def test_band_table_estimates_the_bands_never_run():
    frequencies = {7: 4.05e9, 8: 4.00e9}
    found = {code: dict(centres([f] * 16)[code], f=f) for code, f in frequencies.items()}
    table = parts.band_table(found, {8: curve(4.0e9, 300e6, 0.8e-12)})
    ratio = 4.00 / 4.05
    assert table[8]["measured"] == [True, True, True]
    assert table[7]["measured"] == [False, True, False]
    assert table[12]["measured"] == [False, False, False]
    assert table[12]["f"][1] == pytest.approx(4.0e9 * ratio ** 4)
    assert table[2]["f"][0] == pytest.approx(3.925e9 * ratio ** -6)
    assert table[12]["cvar"] == pytest.approx(table[8]["cvar"])


def test_band_table_needs_two_bands_to_estimate_the_rest():
    with pytest.raises(MeasurementError):
        parts.band_table({8: centres([4e9] * 16)[8]}, {8: curve(4.0e9, 300e6, 0.8e-12)})


def test_preset_figures_of_the_loop_bench():
    found = blocks()
    found["preset"] = 8
    found["centres"] = {code: found["centres"][code] for code in (8, 9)}
    found["curves"][8][0.6]["amplitude"] = 0.6
    params = parts.loop_parameters("typ", 1.2, found)
    figures = loop.preset_figures(found, params)
    assert figures["band"] == 8 and figures["band_step_mhz"] == pytest.approx(50)
    assert figures["f0_ghz_60"] == pytest.approx(4.0)
    assert figures["mismatch_pct_60"] == pytest.approx(200 * 2 / 298)
    assert figures["divider_delay_ps"] == pytest.approx(700)


def test_complete_bands_runs_a_band_never_walked_at_0v6_first(monkeypatch):
    found = blocks()
    found["centres"] = {code: found["centres"][code] for code in (8, 9)}
    found["warm"] = {}
    order = []

    def fake_run(folder, header, code, vctrl, capacitance, warm=None, temperature=None,
                 slope=parts.GATE_SLOPE):
        order.append(("centre", code, warm["band"]))
        return dict(centres([4.4e9 - 50e6 * code] * 16)[code], f=4.4e9 - 50e6 * code)

    def fake_curve(folder, header, code, warm, slope, offsets):
        order.append(("curve", code, warm["band"]))
        return curve(4.4e9 - 50e6 * code, 300e6, 0.8e-12)

    monkeypatch.setattr(parts, "oscillator_run", fake_run)
    monkeypatch.setattr(parts, "measure_curve", fake_curve)
    parts.complete_bands("folder", "header", "typ", 1.2, found, [11])
    assert ("centre", 11, 9) in order and ("curve", 11, 11) in order
    assert order.index(("centre", 11, 9)) < order.index(("curve", 11, 11))


def test_filter_at_the_start_of_the_ten_cycle_run():
    params = parts.loop_parameters("typ", 1.2, blocks())
    found = loop.filter_at(params, 8, 0.6)
    shunt = 0.40e-12 + 0.8e-12 * 0.9
    assert found["c2"] == pytest.approx(shunt)
    assert found["tau"] == pytest.approx(13.8e3 * 19.1e-12 * shunt / (19.1e-12 + shunt))
    assert found["kv"] == pytest.approx(300e6)
