# ==============================================================================
# test_budget.py         phase-noise and jitter math of the budget bench
# ==============================================================================

import math
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import budget                                                               # noqa: E402
import parts                                                                # noqa: E402
from measure import noise                                                   # noqa: E402
from measure.waveform import MeasurementError                               # noqa: E402
from model.loop import lock_point                                           # noqa: E402
from model.params import LoopParameters                                     # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CARRIER = 4e9


@pytest.fixture
def point():
    params = LoopParameters.from_json(os.path.join(CASES, "loop_params_slow.json"))
    band = next(code for code in range(16) if params.lock_voltage(code) is not None)
    return lock_point(params, band, params.lock_voltage(band))


# ------------------------------------------------------------------------------
# ISF from kicks
# ------------------------------------------------------------------------------

def kicked_record(isf, charge, kicks=24, spacing=10):
    """A 4 GHz sine whose phase steps by isf(theta) charge at each kick."""
    period = 1 / CARRIER
    times = np.array([2e-9 + k * spacing * period + (k + 0.37) * period / kicks
                      for k in range(kicks)])
    time = np.arange(0, times[-1] + 12 * period, period / 400)
    phase = np.zeros_like(time)
    total = 0.0
    for at in times:
        theta = (2 * math.pi * CARRIER * at + total) % (2 * math.pi)
        total += isf(theta) * charge
        phase[time >= at] += isf(theta) * charge
    return time, np.sin(2 * math.pi * CARRIER * time + phase), times


def test_kick_isf_recovers_a_known_isf():
    def known(theta):
        return 0.4e12 * math.cos(theta) + 0.1e12
    time, values, kicks = kicked_record(known, 20e-15)
    phases, isf = noise.kick_isf(time, values, kicks, 20e-15)
    assert len(phases) == 24 and np.all(np.diff(phases) >= 0)
    expected = np.array([known(theta) for theta in phases])
    assert np.max(np.abs(isf - expected)) < 0.01e12


def test_kick_isf_gives_an_advance_a_positive_sign():
    time, values, kicks = kicked_record(lambda theta: -0.3e12, 20e-15)
    _, isf = noise.kick_isf(time, values, kicks, 20e-15)
    assert np.allclose(isf, -0.3e12, rtol=0.02)
    _, doubled = noise.kick_isf(time, values, kicks, 10e-15)
    assert np.allclose(doubled, -0.6e12, rtol=0.02)


def test_kick_isf_refuses_a_still_tank_and_garbled_input():
    time = np.linspace(0, 50e-9, 5001)
    with pytest.raises(MeasurementError):
        noise.kick_isf(time, np.zeros_like(time), [10e-9, 20e-9, 30e-9], 20e-15)
    _, values, kicks = kicked_record(lambda theta: 0.1e12, 20e-15)
    values = values.copy()
    values[100] = math.nan
    with pytest.raises(MeasurementError):
        noise.kick_isf(np.arange(len(values)) * 1e-12, values, kicks, 20e-15)
    with pytest.raises(MeasurementError):
        noise.kick_isf(time, np.sin(2 * math.pi * CARRIER * time), [10e-9], 20e-15)


def test_periodic_wraps_around_the_cycle():
    phases = np.array([0.5, 2.0, 5.5])
    values = np.array([1.0, 2.0, 3.0])
    wrapped = noise.periodic(phases, values, [2 * math.pi + 0.5, 0.0])
    assert wrapped[0] == pytest.approx(1.0)
    assert 1.0 < wrapped[1] < 3.0


# ------------------------------------------------------------------------------
# Integration and profiles
# ------------------------------------------------------------------------------

def test_flat_profile_gives_its_known_jitter():
    offsets = np.geomspace(1e3, 1e8, 501)
    ssb = np.full_like(offsets, 1e-10)
    expected = math.sqrt(2e-10 * (62.5e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert noise.jitter(offsets, ssb, CARRIER, 10e3, 62.5e6) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(4.448e-12, rel=1e-3)


def test_falling_profile_integrates_in_closed_form():
    offsets = np.geomspace(1e3, 1e8, 101)
    ssb = 1e-2 / offsets ** 2
    expected = math.sqrt(2e-2 * (1 / 10e3 - 1 / 62.5e6)) / (2 * math.pi * CARRIER)
    assert noise.jitter(offsets, ssb, CARRIER, 10e3, 62.5e6) == pytest.approx(expected, rel=1e-4)


def test_jitter_refuses_bad_profiles():
    offsets = np.geomspace(1e3, 1e8, 11)
    with pytest.raises(MeasurementError):
        noise.jitter(offsets, np.full(11, -1e-10), CARRIER, 1e4, 1e7)
    with pytest.raises(MeasurementError):
        noise.jitter(offsets, np.full(10, 1e-10), CARRIER, 1e4, 1e7)
    with pytest.raises(MeasurementError):
        noise.jitter(offsets, np.full(11, 1e-10), CARRIER, 1e4, 1e9)


def test_reference_profile_at_its_corners():
    level = noise.reference_dbc([10e3, 31.6228e3, 100e3, 1e6, 60e6])
    assert level == pytest.approx([-130, -140, -150, -150, -150], abs=1e-3)
    with pytest.raises(MeasurementError):
        noise.reference_dbc([0.0])


def test_dbc_round_trip_and_refusal():
    assert noise.dbc(noise.from_dbc(-115.0)) == pytest.approx(-115.0)
    with pytest.raises(MeasurementError):
        noise.dbc([0.0])


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

def test_transfer_limits(point):
    low, high = noise.transfer(point, [1e3, 1e9])
    assert abs(low[0]) == pytest.approx(point.n_div, rel=0.01)
    assert abs(high[0]) < 0.01
    assert abs(high[1]) == pytest.approx(1.0, abs=0.01)
    assert abs(low[1]) < 0.01 * point.n_div


def test_r1_transimpedance_limits(point):
    low, high = noise.r1_transimpedance(point, [1.0, 1e11])
    assert abs(low) == pytest.approx(point.r1 * point.c1 / (point.c1 + point.c2), rel=1e-6)
    assert abs(high) < 1e-3 * abs(low)


def test_pump_noise_refers_to_the_input_through_icp(point):
    offsets = np.array([1e3])
    ssb = noise.pump_ssb(point, offsets, np.array([1e-24]))
    low, _ = noise.transfer(point, offsets)
    expected = 0.5 * 1e-24 / (point.icp / (2 * math.pi)) ** 2 * abs(low[0]) ** 2
    assert ssb[0] == pytest.approx(expected, rel=1e-9)
    with pytest.raises(MeasurementError):
        noise.pump_ssb(point, offsets, np.array([1e-24, 1e-24]))


# ------------------------------------------------------------------------------
# Oscillator noise
# ------------------------------------------------------------------------------

def test_white_noise_with_a_cosine_isf_matches_in_both_forms():
    grid = 2 * math.pi * np.arange(24) / 24
    isf = 0.5e12 * np.cos(grid)
    offsets = np.array([1e6])
    cyclo = noise.cyclostationary_ssb(offsets, isf, np.full(24, 1e-21), np.zeros((24, 1)))
    expected = 0.5 * 0.5 * 0.25e24 * 1e-21 / (2 * math.pi * 1e6) ** 2
    assert cyclo[0] == pytest.approx(expected, rel=1e-9)
    stationary = noise.stationary_ssb(offsets, isf, CARRIER, lambda f: 1e-21)
    assert stationary[0] == pytest.approx(expected, rel=1e-9)
    twins = noise.cyclostationary_ssb(offsets, isf, np.full(24, 1e-21), np.zeros((24, 1)), 2)
    assert twins[0] == pytest.approx(2 * expected, rel=1e-9)


def test_flicker_enters_through_the_mean_of_the_isf():
    grid = 2 * math.pi * np.arange(24) / 24
    offsets = np.array([1e5])
    flicker = np.full((24, 1), 4e-20)
    centred = noise.cyclostationary_ssb(offsets, np.cos(grid) * 1e12, np.zeros(24), flicker)
    assert centred[0] == pytest.approx(0.0, abs=1e-30)
    shifted = noise.cyclostationary_ssb(offsets, np.cos(grid) * 1e12 + 0.2e12, np.zeros(24),
                                        flicker)
    assert shifted[0] == pytest.approx(0.5 * 0.04e24 * 4e-20 / (2 * math.pi * 1e5) ** 2,
                                       rel=1e-9)


def test_oscillator_noise_refuses_mismatched_shapes():
    with pytest.raises(MeasurementError):
        noise.cyclostationary_ssb([1e6], np.ones(24), np.ones(23), np.zeros((24, 1)))
    with pytest.raises(MeasurementError):
        noise.cyclostationary_ssb([1e6], np.ones(24), -np.ones(24), np.zeros((24, 1)))


def test_coil_noise_is_thermal_at_dc_and_falls_with_frequency():
    psd = noise.coil_psd(2.0, 1e-9, 300.0)
    assert psd(0.0) == pytest.approx(4 * noise.BOLTZMANN * 300.0 / 2.0)
    assert psd(4e9) < psd(0.0) / 100


# ------------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------------

def test_spectrum_file_reads_and_refuses(tmp_path):
    frequency, spectrum = budget.spectrum_file(os.path.join(CASES, "noise_spectrum.txt"))
    assert frequency[0] == 1e3 and spectrum[0] == pytest.approx(4e-18)
    with pytest.raises(MeasurementError):
        budget.spectrum_file(os.path.join(CASES, "noise_spectrum_garbled.txt"))
    with pytest.raises(MeasurementError):
        budget.spectrum_file(str(tmp_path / "missing.txt"))


def test_device_model_from_the_vco_netlist():
    netlist = os.path.join(ROOT, "circuits", "vco.sp")
    assert budget.device_model(netlist, "xmp1").startswith("sg13_lv_pmos ")
    assert budget.device_model(netlist, "xmtail").startswith("sg13_lv_nmos ")
    with pytest.raises(MeasurementError):
        budget.device_model(netlist, "xnothere")
    with pytest.raises(MeasurementError):
        budget.device_model(os.path.join(ROOT, "circuits", "lf.sp"), "xmp1")


def test_gain_file_divides_output_by_input_noise():
    frequency, gain = budget.gain_file(os.path.join(CASES, "noise_gain.txt"))
    assert frequency[0] == 1e3
    assert gain == pytest.approx([0.02, 0.02, 0.02], rel=1e-9)
    with pytest.raises(MeasurementError):
        budget.gain_file(os.path.join(CASES, "noise_gain_garbled.txt"))


# ------------------------------------------------------------------------------
# Coils at temperature
# ------------------------------------------------------------------------------

def test_coil_values_apply_both_temperature_coefficients():
    library = os.path.join(CASES, "budget_coils.lib")
    assert parts.coil_at(125.0, "coil_plain", library) == pytest.approx((1.2e-9, 2.0))
    inductance, hot = parts.coil_at(125.0, "coil_metal", library)
    assert inductance == pytest.approx(0.8e-9)
    assert hot == pytest.approx(3.0 * (1 + 0.004 * 98 + 1e-5 * 98 ** 2), rel=1e-9)
    _, cold = parts.coil_at(-40.0, "coil_metal", library)
    assert cold == pytest.approx(3.0 * (1 - 0.004 * 67 + 1e-5 * 67 ** 2), rel=1e-9)
    assert parts.coil_at(27.0, "coil_metal", library)[1] == pytest.approx(3.0)


def test_coil_values_refuse_what_they_cannot_read(tmp_path):
    library = os.path.join(CASES, "budget_coils.lib")
    for name in ("coil_old_form", "coil_no_resistor", "coil_missing"):
        with pytest.raises(MeasurementError):
            parts.coil_at(125.0, name, library)
    with pytest.raises(OSError):
        parts.coil_at(125.0, "coil_plain", str(tmp_path / "missing.lib"))


def test_project_coils_carry_the_metal_coefficient():
    for name in budget.COILS.values():
        _, room = parts.coil_at(27.0, name)
        _, hot = parts.coil_at(125.0, name)
        assert hot / room == pytest.approx(1 + 0.0039 * 98, rel=0.02)


# ------------------------------------------------------------------------------
# Settled starts
# ------------------------------------------------------------------------------

def settled_record(level, ramp, stop=12e-9):
    """Tank at 4 GHz and a tail gate that ripples at twice that and moves by ramp(t)."""
    time = np.arange(0, stop, 1 / CARRIER / 200)
    phase = 2 * math.pi * CARRIER * time
    data = {"time": time, "v(tankp)": 0.6 + 0.25 * np.sin(phase),
            "v(tankn)": 0.6 - 0.25 * np.sin(phase), "v(ptrap)": np.full_like(time, 1.1),
            "v(ntrap)": np.full_like(time, 0.14), "v(tail)": 0.13 + 0.05 * np.cos(2 * phase),
            "v(xvco.nbias)": level + ramp(time) + 0.004 * np.cos(2 * phase),
            "v(xvco.rep)": np.full_like(time, 0.402), "v(xvco.pk)": np.full_like(time, 0.4)}
    rises = budget.crossings(time, data["v(tankp)"] - data["v(tankn)"], 0.0, "rise")
    return data, rises


def test_cycle_drift_ignores_ripple_and_follows_a_ramp():
    data, rises = settled_record(0.48, lambda t: 0.2e6 * t)
    drift = budget.cycle_drift(data["time"], data["v(xvco.nbias)"], rises, 0.48, 6e-9)
    last = rises[rises <= 6e-9][-2:]
    assert drift == pytest.approx(0.2e6 * np.mean(last), abs=0.05e-3)
    assert 1.0e-3 < drift < 1.3e-3


def test_cycle_drift_takes_the_larger_move_in_either_order():
    def dip(t):
        return np.where(t < 3e-9, 0.3e-3, -0.8e-3)

    def rise(t):
        return np.where(t < 3e-9, -0.8e-3, 0.3e-3)
    for ramp in (dip, rise):
        data, rises = settled_record(0.48, ramp)
        assert budget.cycle_drift(data["time"], data["v(xvco.nbias)"], rises, 0.48, 6e-9) == \
            pytest.approx(0.8e-3, abs=0.05e-3)


def test_cycle_drift_refuses_too_few_cycles_and_garbled_input():
    data, rises = settled_record(0.48, lambda t: 0.0 * t)
    with pytest.raises(MeasurementError):
        budget.cycle_drift(data["time"], data["v(xvco.nbias)"], rises, 0.48, rises[0])
    garbled = data["v(xvco.nbias)"].copy()
    garbled[500] = math.nan
    with pytest.raises(MeasurementError):
        budget.cycle_drift(data["time"], garbled, rises, 0.48, 6e-9)


def test_running_state_reads_the_last_eight_cycles():
    data, _ = settled_record(0.48, lambda t: 0.0 * t)
    state, levels = budget.running_state(data)
    assert state["f"] == pytest.approx(CARRIER, rel=1e-4)
    assert state["swing"] == pytest.approx(0.5, rel=1e-3)
    assert state["tank_cm"] == pytest.approx(0.6, abs=1e-6)
    assert state["tail"] == pytest.approx(0.13, abs=1e-4)
    assert state["held"] == {"xvco.nbias": pytest.approx(0.48, abs=1e-5),
                             "xvco.pk": pytest.approx(0.4), "xvco.rep": pytest.approx(0.402)}
    assert levels["v(ntrap)"] == pytest.approx(0.14)
    short = {name: values[:300] for name, values in data.items()}
    with pytest.raises(MeasurementError):
        budget.running_state(short)


# ------------------------------------------------------------------------------
# Amplitude loop
# ------------------------------------------------------------------------------

def test_regulation_loop_is_positive_at_dc_and_lags_by_its_pole():
    frequency = np.array([1.0, 1e6 / (2 * math.pi)])
    loop = noise.regulation_loop(frequency, np.array([-20.0, -20.0]), 0.5, 1e-6)
    assert loop[0] == pytest.approx(10.0, rel=1e-5)
    assert abs(loop[1]) == pytest.approx(10 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(loop[1])) == pytest.approx(-45.0, abs=1e-6)
    with pytest.raises(MeasurementError):
        noise.regulation_loop(frequency, np.array([-20.0]), 0.5, 1e-6)
    with pytest.raises(MeasurementError):
        noise.regulation_loop(frequency, np.array([-20.0, math.nan]), 0.5, 1e-6)
    with pytest.raises(MeasurementError):
        noise.regulation_loop(frequency, np.array([-20.0, -20.0]), 0.0, 1e-6)


def test_crossover_of_one_and_two_pole_loops():
    frequency = np.geomspace(1e3, 1e10, 71)
    one = 100 / (1 + 1j * frequency / 1e4)
    unity, margin = noise.crossover(frequency, one)
    assert unity == pytest.approx(1e4 * math.sqrt(9999), rel=0.02)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(9999))), abs=0.5)
    two = one / (1 + 1j * frequency / 1e6)
    unity, margin = noise.crossover(frequency, two)
    fine = np.geomspace(1e5, 1e7, 200001)
    exact = fine[np.argmin(np.abs(np.abs(100 / ((1 + 1j * fine / 1e4) * (1 + 1j * fine / 1e6)))
                                  - 1))]
    assert unity == pytest.approx(exact, rel=0.02)
    assert margin == pytest.approx(180 - math.degrees(math.atan(exact / 1e4)
                                                      + math.atan(exact / 1e6)), abs=1.0)
    assert 50 < margin < 60


def test_crossover_refuses_loops_that_never_cross():
    frequency = np.geomspace(1e3, 1e6, 31)
    with pytest.raises(MeasurementError):
        noise.crossover(frequency, np.full(31, 2.0 + 0j))
    with pytest.raises(MeasurementError):
        noise.crossover(frequency, np.full(31, 0.5 + 0j))
    with pytest.raises(MeasurementError):
        noise.crossover(frequency[:-1], np.full(31, 2.0 + 0j))


def test_step_lag_of_a_first_order_response():
    times = np.arange(1, 97) * 0.25e-9
    for final in (4.5e-3, -4.5e-3):
        response = final * (1 - np.exp(-times / 3.5e-9))
        assert noise.step_lag(times, response, final) == pytest.approx(3.5e-9, rel=0.01)
    slow = 4.5e-3 * (1 - np.exp(-times / 7e-9))
    assert noise.step_lag(times, slow, 4.5e-3) == pytest.approx(7e-9, rel=0.01)


def test_step_lag_refuses_a_flat_or_garbled_response():
    times = np.arange(1, 21) * 0.25e-9
    with pytest.raises(MeasurementError):
        noise.step_lag(times, np.full(20, 1e-3), 0.0)
    with pytest.raises(MeasurementError):
        noise.step_lag(times, np.full(20, 1e-4), 1e-3)
    response = 1e-3 * (1 - np.exp(-times / 1e-9))
    response[3] = math.nan
    with pytest.raises(MeasurementError):
        noise.step_lag(times, response, 1e-3)


def test_pushing_turns_a_slow_noise_into_phase_noise():
    offsets = np.array([1e5, 1e6])
    ssb = noise.pushing_ssb(offsets, -3.6e8, np.array([1e-14, 1e-14]))
    assert ssb[1] == pytest.approx(0.5 * 3.6e8 ** 2 * 1e-14 / 1e12, rel=1e-9)
    assert ssb[0] == pytest.approx(100 * ssb[1], rel=1e-9)
    with pytest.raises(MeasurementError):
        noise.pushing_ssb(offsets, -3.6e8, np.array([1e-14]))


def test_slow_tail_noise_enters_through_the_mean_of_isf_and_gain():
    grid = 2 * math.pi * np.arange(24) / 24
    isf = 0.2e12 + 0.5e12 * np.cos(grid)
    gain = 0.03 * (1 + 0.5 * np.cos(grid))
    offsets = np.array([1e6])
    ssb = noise.cyclostationary_ssb(offsets, isf, np.zeros(24),
                                    gain[:, None] ** 2 * np.array([[1e-14]]))
    mean = 0.03 * (0.2e12 + 0.25 * 0.5e12)
    assert ssb[0] == pytest.approx(0.5 * mean ** 2 * 1e-14 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_regulation_closes_the_loop_on_the_open_noise():
    frequency = np.geomspace(1e3, 1e10, 71)
    forward = -22.0 / (1 + 1j * frequency / 3e5)
    loop = {"frequency": frequency, "forward": forward, "open": np.full(71, 1e-13)}
    found = budget.regulation({"plant": 0.9, "lag": 3.5e-9}, loop)
    assert found["gain"][0].real == pytest.approx(19.8, rel=1e-3)
    assert found["closed"][0] == pytest.approx(1e-13 / 20.8 ** 2, rel=0.01)
    assert found["closed"][-1] == pytest.approx(1e-13, rel=0.01)
    assert 5e6 < found["unity"] < 7e6
    with pytest.raises(MeasurementError):
        budget.regulation({"plant": -0.9, "lag": 3.5e-9}, loop)


def test_noise_vectors_cover_the_loop_and_refuse_a_missing_device(tmp_path):
    text = "".join(open(os.path.join(ROOT, "circuits", name)).read()
                   for name in ("vco.sp", "bias.sp"))
    netlist = tmp_path / "cells.sp"
    netlist.write_text(text)
    vectors = budget.noise_vectors(str(netlist))
    assert set(vectors) == set(budget.LOOP_PARTS) | {"bias"}
    assert "onoise_n.xvco.xmdp.nsg13_lv_nmos" in vectors["detector"]
    assert "onoise_n.xvco.xmnb.nsg13_lv_pmos" in vectors["transconductor"]
    assert "onoise_n.xvco.xrsr.nr1" in vectors["transconductor"]
    assert "onoise_n.xvco.xmnlb.nsg13_lv_nmos" in vectors["transconductor"]
    assert "onoise_n.xvco.xmbb.nsg13_lv_pmos" in vectors["boost"]
    assert "onoise_n.xvco.xmbsn.nsg13_lv_nmos" in vectors["boost"]
    assert "onoise_n.xbias.xrd3.nr1" in vectors["divider"]
    assert all(name.startswith("onoise_n.xbias.") for name in vectors["bias"])
    assert not set(vectors["bias"]) & set(vectors["divider"])
    for instance in ("xmnb", "xmbpb"):
        netlist.write_text(re.sub(rf"^{instance} .*$", "", text, flags=re.M))
        with pytest.raises(MeasurementError, match=instance):
            budget.noise_vectors(str(netlist))


def section_devices(title):
    """Instances of a section of the vco subcircuit, from its ruled title to the next, by
    name with their nodes."""
    with open(os.path.join(ROOT, "circuits", "vco.sp")) as handle:
        sections = re.split(r"^\* -+\n\* (.+)\n\* -+\n", handle.read(), flags=re.M)
    body = sections[sections.index(title) + 1]
    return {line.split()[0]: line.split()[1:] for line in body.splitlines() if line[:1] == "x"}


def test_the_loop_parts_list_the_transconductors_devices():
    narrow = section_devices("Narrow transconductor")
    assert set(budget.LOOP_PARTS["transconductor"][1]) == set(narrow)
    # the boost's switches and logic are left out, each gated by amp_fast or enable
    boost = section_devices("Boost transconductor")
    listed = set(budget.LOOP_PARTS["boost"][1])
    assert listed <= set(boost)
    assert all(boost[name][1] in ("amp_fast", "fastb", "enable", "disable")
               for name in set(boost) - listed)
