# ==============================================================================
# test_waveform.py       known-answer cases for the waveform measurements
# ==============================================================================
import math

import numpy as np
import pytest

from measure.waveform import (MeasurementError, average, crossings, duty_cycle, fit_quadratic,
                              frequency, kick_shares, mean_power, pair_edges, proportional_gain,
                              read_wrdata, run_statistics, solve_quadratic, trace_back,
                              worst_deviation)

CASES = "tests/cases"


def sine(freq, stop, step=1e-12, phase=0.0):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * freq * time + phase)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_rising_crossings_of_a_sine():
    time, values = sine(1e9, 5.5e-9)
    edges = crossings(time, values, 0.0, "rise")
    assert np.allclose(edges, [1e-9, 2e-9, 3e-9, 4e-9, 5e-9], atol=1e-15)


def test_falling_crossings_are_half_a_period_later():
    time, values = sine(1e9, 5.5e-9)
    falls = crossings(time, values, 0.0, "fall")
    assert np.allclose(falls[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-15)


def test_unknown_direction_fails():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_of_4_ghz():
    time, values = sine(4e9, 10e-9)
    assert frequency(time, values, 0.0) == pytest.approx(4e9, rel=1e-6)


def test_frequency_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        frequency(time, np.zeros_like(time), 0.5)


def test_duty_cycle_of_a_30_percent_pulse():
    time = np.arange(0, 10e-9, 1e-12)
    values = ((time % 1e-9) < 0.3e-9).astype(float)
    assert duty_cycle(time, values, 0.5) == pytest.approx(0.3, abs=2e-3)


def test_pair_edges_sign_is_positive_when_feedback_lags():
    reference = np.arange(10) * 8e-9
    assert np.allclose(pair_edges(reference, reference + 50e-12), 50e-12)
    assert np.allclose(pair_edges(reference, reference - 50e-12), -50e-12)


def test_pair_edges_refuses_a_missing_edge():
    reference = np.arange(10) * 8e-9
    feedback = np.delete(reference, 5) + 10e-12
    with pytest.raises(MeasurementError):
        pair_edges(reference, feedback[:4])


# ------------------------------------------------------------------------------
# Deviation
# ------------------------------------------------------------------------------

def test_worst_deviation_in_both_orders():
    assert worst_deviation([3.0, -5.0], 0.0) == 5.0
    assert worst_deviation([-5.0, 3.0], 0.0) == 5.0
    assert worst_deviation([1.0, 9.0], 4.0) == 5.0
    with pytest.raises(MeasurementError):
        worst_deviation([])


# ------------------------------------------------------------------------------
# Tuning curve and supply
# ------------------------------------------------------------------------------

def test_quadratic_fit_recovers_gain_in_any_order():
    curve = lambda v: 4.0e9 + 300e6 * (v - 0.6) - 100e6 * (v - 0.6) ** 2
    points = [(v, curve(v)) for v in (0.85, 0.35, 0.6)]
    f0, kv, k2 = fit_quadratic(points, 0.6)
    assert (f0, kv, k2) == pytest.approx((4.0e9, 300e6, -100e6), rel=1e-9)
    assert solve_quadratic(f0, kv, k2, 0.6, 4.03e9, 0.3, 0.9) == pytest.approx(0.70359, abs=1e-4)


def test_quadratic_fit_refuses_two_points():
    with pytest.raises(MeasurementError):
        fit_quadratic([(0.35, 3.9e9), (0.6, 4e9)], 0.6)


def test_solve_out_of_range_fails():
    with pytest.raises(MeasurementError):
        solve_quadratic(4.0e9, 300e6, 0.0, 0.6, 4.2e9, 0.3, 0.9)


def test_mean_power_sign_and_size():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -2e-3)
    assert mean_power(time, current, 1.2, 1e-9, 9e-9) == pytest.approx(2.4e-3)


# ------------------------------------------------------------------------------
# Files and logs
# ------------------------------------------------------------------------------

def test_read_wrdata(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-12 0.5 0.9\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][1] == 0.9


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_garbled():
    with pytest.raises(MeasurementError):
        read_wrdata(f"{CASES}/garbled_wrdata.txt")


def test_read_wrdata_short_row():
    with pytest.raises(MeasurementError):
        read_wrdata(f"{CASES}/short_row_wrdata.txt")


def test_run_statistics():
    log = "Accepted timepoints = 1008\nTransient analysis time = 0.5\n"
    assert run_statistics(log) == (1008, 0.5)
    with pytest.raises(MeasurementError):
        run_statistics("Accepted timepoints = 1008\n")


def test_average_of_a_ramp_over_a_window():
    time = np.linspace(0, 10e-9, 1001)
    values = time * 1e9
    assert average(time, values, -1e-9, 11e-9) == pytest.approx(5.0, rel=1e-9)
    assert average(time, values, 1.995e-9, 6.005e-9) == pytest.approx(4.0, rel=1e-9)
    with pytest.raises(MeasurementError):
        average(time, values, 20e-9, 30e-9)


def test_trace_back_finds_each_stage_delay():
    clock = np.arange(0, 64) * 0.25e-9
    half = clock[::2] + 50e-12
    output = half[::4] + 300e-12
    first, second = trace_back([output, half, clock])
    assert np.allclose(first, 300e-12) and np.allclose(second, 50e-12)


def test_trace_back_swapped_chain_gives_other_delays():
    clock = np.arange(0, 64) * 0.25e-9
    output = clock[::8] + 300e-12
    (delay,) = trace_back([output, clock])
    assert np.allclose(delay, 50e-12)
    with pytest.raises(MeasurementError):
        trace_back([clock, output + 100e-9])


def loop_offsets(ki, kp, first, error, lag, cycles=11, drift=0.0):
    """Offsets of a sampled loop with the given gains and filter lag (reference periods),
    a start offset, a period error and a free-running period that changes by drift each
    cycle."""
    shares = kick_shares(lag, cycles)
    offsets = [first]
    for k in range(cycles - 1):
        past = np.array(offsets)
        change = (error + drift * k - ki * past.sum()
                  - kp * np.dot(shares[:k + 1][::-1], past))
        offsets.append(offsets[-1] + change)
    return np.array(offsets)


def test_kick_shares_of_a_pole():
    shares = kick_shares(1.5, 40)
    assert shares[0] == pytest.approx(1 - math.exp(-1 / 1.5))
    assert shares[1] / shares[0] == pytest.approx(math.exp(-1 / 1.5))
    assert shares.sum() == pytest.approx(1, abs=1e-9)
    with pytest.raises(MeasurementError):
        kick_shares(0.0, 10)


@pytest.mark.parametrize("drift", [-0.6, 0.0, 0.5])
def test_proportional_gain_of_a_known_loop_with_drift(drift):
    offsets = loop_offsets(0.006, 0.15, 95.0, 2.0, 1.45, drift=drift)
    kp, found = proportional_gain(offsets, 1.45, 0.006)
    assert kp == pytest.approx(0.15, rel=1e-6)
    assert found == pytest.approx(drift, abs=1e-6)


def test_proportional_gain_catches_a_doubled_or_swapped_pump():
    kp, _ = proportional_gain(loop_offsets(0.006, 0.30, 95.0, 2.0, 1.45), 1.45, 0.006)
    assert kp == pytest.approx(0.30, rel=1e-6)
    kp, _ = proportional_gain(loop_offsets(-0.006, -0.15, 95.0, 2.0, 1.45), 1.45, -0.006)
    assert kp == pytest.approx(-0.15, rel=1e-6)


def test_proportional_gain_needs_enough_finite_varying_offsets():
    with pytest.raises(MeasurementError):
        proportional_gain([10.0, 8.0, 6.0, 4.0, 2.0], 1.45, 0.006)
    with pytest.raises(MeasurementError):
        proportional_gain([10.0, 8.0, np.nan, 4.0, 2.0, 1.0, 0.0], 1.45, 0.006)
    with pytest.raises(MeasurementError):
        proportional_gain([10.0, 8.0, np.inf, 4.0, 2.0, 1.0, 0.0], 1.45, 0.006)
    with pytest.raises(MeasurementError):
        proportional_gain([0.0] * 11, 1.45, 0.006)


