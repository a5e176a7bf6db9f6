# ==============================================================================
# test_model_loop.py     loop gain, settling, overshoot and spur
# ==============================================================================
import dataclasses
import math

import numpy as np
import pytest

from model.loop import (LockPoint, ModelError, crossover, edge_errors, linear_step, lock_point,
                        open_loop, overshoot, ref_spur_dbc, ripple_amplitude, sampled_open_loop,
                        settling, step_response)
from tests.cases.model_first_cut import first_cut

T = 8e-9

# Type-II loop worked by hand: K = Icp Kv / (N (C1 + C2)) = 7.175e13 /s^2,
# tau_z = R1 C1 = 262.2 ns, tau_p = R1 C1 C2 / (C1 + C2) = 8.027 ns;
# |K (1 + j w tau_z) / (w^2 (1 + j w tau_p))| = 1 at 3.019 MHz, and
# atan(w tau_z) - atan(w tau_p) - w T / 2 = 65.63 degrees there.
HAND = LockPoint(icp=150e-6, kv=300e6, r1=13.8e3, c1=19e-12, c2=0.6e-12, n_div=32,
                 period=T, delay=0.0)


def impulse_sum(point, frequency):
    """L(z) summed by hand from the fb time error that one charge impulse leaves.

    A charge q on vctrl relaxes to q / (C1 + C2) with tau_p, so the fb time
    error at t falls by Kv T q / (N (C1 + C2)) (t + tau_z' (1 - exp(-t / tau_p)))
    with tau_z' = C1 tau_p / C2. The pfd samples it at n T - t_div for n >= 1,
    and the geometric sums of those samples give L(z).
    """
    z = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) * point.period)
    total = point.c1 + point.c2
    tau = point.r1 * point.c1 * point.c2 / total
    pole = math.exp(-point.period / tau)
    gain = point.icp * point.kv * point.period / (point.n_div * total)
    return gain * (point.period * z / (1 - z) ** 2 - point.delay * z / (1 - z)
                   + point.c1 * tau / point.c2
                   * (z / (1 - z) - math.exp(point.delay / tau) * pole * z / (1 - pole * z)))


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def test_continuous_gain_of_a_hand_worked_loop():
    gain = open_loop(HAND, 3.019e6)
    assert abs(gain) == pytest.approx(1, abs=4e-3)
    assert 180 + math.degrees(np.angle(gain)) == pytest.approx(65.63, abs=0.05)


@pytest.mark.parametrize("delay", [0.0, 1e-9])
def test_sampled_gain_is_the_impulse_sum(delay):
    point = dataclasses.replace(HAND, delay=delay)
    frequencies = np.array([1e5, 1e6, 3e6, 20e6, 60e6])
    z = np.exp(2j * np.pi * frequencies * T)
    exact = np.ravel(sampled_open_loop(point)(z))
    assert np.allclose(exact, impulse_sum(point, frequencies), rtol=1e-6, atol=0)


def test_crossover_is_that_of_the_sampled_gain():
    # tau_p is a period, so L(z) has 3.7 degrees more than the continuous
    # form; from impulse_sum, |L| = 1 at 3.0312 MHz with 69.32 degrees
    bandwidth, margin = crossover(HAND)
    assert bandwidth == pytest.approx(3.0312e6, rel=1e-3)
    assert margin == pytest.approx(69.32, abs=0.02)
    assert abs(impulse_sum(HAND, bandwidth)) == pytest.approx(1, abs=1e-6)


def test_a_fast_filter_meets_the_continuous_form():
    # With tau_p well under a period the charge lands as an impulse, and the
    # half-period delay is the sampled loop's own phase lag. The continuous
    # form gives 3.145 MHz and 74.53 degrees, L(z) 3.193 MHz and 74.82.
    point = dataclasses.replace(HAND, c2=1e-15)
    bandwidth, margin = crossover(point)
    assert bandwidth == pytest.approx(3.193e6, rel=1e-3)
    assert margin == pytest.approx(74.82, abs=0.02)
    assert bandwidth == pytest.approx(3.145e6, rel=0.02)
    assert margin == pytest.approx(74.53, abs=0.5)


def test_divider_delay_costs_phase():
    bandwidth, margin = crossover(dataclasses.replace(HAND, delay=1e-9))
    assert bandwidth == pytest.approx(3.0249e6, rel=1e-3)
    assert margin == pytest.approx(68.62, abs=0.02)


def test_crossover_scales_with_pump_current():
    low, _ = crossover(dataclasses.replace(HAND, icp=75e-6))
    assert 0.45 < low / 3.0312e6 < 0.6


def test_a_loop_lagging_past_180_degrees_has_a_negative_margin():
    # next to no zero: L(z) alone sits at -180 degrees, and the divider delay
    # adds a lag; impulse_sum gives -0.886 degrees at 1.3585 MHz
    point = dataclasses.replace(HAND, r1=10.0, c2=0.3e-12, delay=2e-9)
    bandwidth, margin = crossover(point)
    assert bandwidth == pytest.approx(1.3585e6, rel=1e-3)
    assert margin == pytest.approx(-0.886, abs=0.01)


def test_a_loop_without_a_crossing_fails():
    with pytest.raises(ModelError):
        crossover(dataclasses.replace(HAND, icp=1e-15))


@pytest.mark.parametrize("up, down", [(147e-6, 140e-6), (140e-6, 147e-6)])
def test_lock_point_takes_the_weaker_pump_side_the_gain_and_the_varactor(up, down):
    params = first_cut("typ")
    params = dataclasses.replace(params, icp=dict(params.icp, up=[up] * 3, dn=[down] * 3),
                                 gain_ratio=1.15)
    point = lock_point(params, 7, 0.6)
    assert point.icp == pytest.approx(1.15 * 140e-6)
    assert point.c2 == pytest.approx(params.c2 + 0.57e-12)
    assert point.kv == pytest.approx(282e6)


def test_lock_point_without_a_pump_gain_fails():
    with pytest.raises(ModelError):
        lock_point(dataclasses.replace(first_cut("typ"), gain_ratio=None), 7, 0.6)


def test_event_loop_follows_the_linear_loop_for_a_small_step():
    params = first_cut("typ")
    linear = linear_step(lock_point(params, 7, 0.6), 20e-12, 200)
    response = step_response(params, 7, 0.6, 20e-12, cycles=200)
    assert np.max(np.abs(response.offsets[:199] - linear[:199])) < 0.1e-12
    assert response.offsets[0] == pytest.approx(20e-12, abs=1e-16)


# ------------------------------------------------------------------------------
# Settling and overshoot on made-up edge lists
# ------------------------------------------------------------------------------

def made_up(offsets, period_errors=None):
    offsets = np.asarray(offsets, dtype=float)
    times = 1e-6 + np.arange(len(offsets)) * T
    if period_errors is None:
        period_errors = np.zeros(len(offsets))
    return times, offsets, np.asarray(period_errors, dtype=float)


def test_settling_time_of_a_step_into_the_band():
    offsets = [100e-12] * 100 + [5e-12 + 1e-12 * (k % 2) for k in range(300)]
    times, offsets, errors = made_up(offsets)
    result = settling(times, offsets, errors)
    assert result.index == 100
    assert result.time == pytest.approx(100 * T)
    assert result.final == pytest.approx(5.5e-12)


def test_settling_is_measured_from_the_given_start():
    times, offsets, errors = made_up([100e-12] * 10 + [0.0] * 200)
    assert settling(times, offsets, errors, start=0.0).time == pytest.approx(1e-6 + 10 * T)


def test_a_period_error_delays_settling():
    offsets = [100e-12] * 100 + [0.0] * 300
    errors = np.zeros(400)
    errors[150] = 150e-6
    errors[160] = -101e-6
    result = settling(*made_up(offsets, errors))
    assert result.index == 161


def test_a_missing_edge_counts_as_outside():
    offsets = [0.0] * 400
    offsets[200] = math.nan
    assert settling(*made_up(offsets)).index == 201


def test_settling_that_does_not_hold_long_enough_is_none():
    offsets = [100e-12] * 300 + [0.0] * 124 + [30e-12] + [0.0] * 124
    result = settling(*made_up(offsets))
    assert result.time is None and result.index is None


def test_settling_of_a_ringing_response():
    k = np.arange(600)
    offsets = 1e-9 * np.exp(-k / 40) * np.cos(k / 12)
    result = settling(*made_up(offsets))
    # the envelope falls to 20 ps at k = 40 ln 50 = 156.5; the ring is then
    # inside the band from the last excursion before that
    assert 120 < result.index <= 157
    assert abs(offsets[result.index - 1]) > 20e-12


def test_settling_inputs_that_differ_in_length_fail():
    with pytest.raises(ModelError):
        settling([0, T, 2 * T], [0, 0], [0, 0, 0], hold=1)


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_in_both_directions(sign):
    offsets = sign * np.array([1.0, 0.5, -0.2, 0.1, -0.05, 0.0]) * 1e-9
    assert overshoot(offsets, 0.0) == pytest.approx(0.2)
    # measured from a final value that is not zero
    assert overshoot(offsets + 30e-12, 30e-12) == pytest.approx(0.2)


def test_overshoot_of_a_monotonic_response_is_zero():
    assert overshoot([1e-9, 0.5e-9, 0.2e-9, 0.0], 0.0) == 0.0


def test_overshoot_without_a_step_fails():
    with pytest.raises(ModelError):
        overshoot([0.0, 1e-12, 0.0], 0.0)


def test_edge_errors_pair_lags_and_leads():
    refs = np.arange(6) * T
    fbs = refs + np.array([50, 30, -20, -20, 10, 0]) * 1e-12
    times, offsets, errors = edge_errors(refs, np.delete(fbs, 3), T)
    assert np.allclose(offsets[:3] * 1e12, [50, 30, -20])
    assert math.isnan(offsets[3])
    assert errors[0] == pytest.approx(-20e-12 / T)
    assert np.allclose(times, refs[:-1])


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [1e-9, -1e-9])
def test_phase_step_settles_with_overshoot(step):
    params = first_cut("typ")
    response = step_response(params, 7, 0.6, step)
    # fb lags by more than the divider delay, so the pump speeds up the tank
    # before the edge that makes fb, and that edge comes slightly early
    assert response.offsets[0] == pytest.approx(step, abs=1e-12)
    assert 0.2e-6 < response.settling.time < 1.5e-6
    assert 0.05 < response.overshoot < 0.3
    assert abs(response.settling.final) < 1e-12


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def test_spur_of_a_known_amplitude():
    params = dataclasses.replace(first_cut("typ"), ripple={"amplitude": 8e-3})
    bands = [dict(band, f=[3.925e9, 4.0e9, 4.075e9]) for band in params.bands]
    params = dataclasses.replace(params, bands=bands)
    # 300 MHz/V x 8 mV / 250 MHz = 0.0096
    assert ref_spur_dbc(params, 7, 0.6) == pytest.approx(-40.35, abs=0.01)


def test_ripple_amplitude_from_a_waveform():
    time = np.linspace(0, 40e-9, 4001) + 3e-9
    vctrl = (0.6 + 5e-3 * np.sin(2 * np.pi * 125e6 * time + 0.3)
             + 2e-3 * np.sin(2 * np.pi * 250e6 * time))
    params = dataclasses.replace(first_cut("typ"),
                                 ripple={"time": time.tolist(), "vctrl": vctrl.tolist()})
    assert ripple_amplitude(params) == pytest.approx(5e-3, rel=5e-3)


def test_spur_without_ripple_fails():
    with pytest.raises(ModelError):
        ref_spur_dbc(first_cut("typ"), 7, 0.6)


def test_ripple_shorter_than_a_period_fails():
    params = dataclasses.replace(first_cut("typ"),
                                 ripple={"time": [0, 2e-9, 4e-9], "vctrl": [0.6, 0.61, 0.6]})
    with pytest.raises(ModelError):
        ripple_amplitude(params)
