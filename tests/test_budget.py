# ==============================================================================
# test_budget.py         phase-noise and jitter math of the budget bench
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import budget                                                               # noqa: E402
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
