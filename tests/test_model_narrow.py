# ==============================================================================
# test_model_narrow.py   narrow fractional-N loop and its worst cases
# ==============================================================================
import dataclasses
import math

import numpy as np
import pytest

from model.loop import LockPoint, ModelError, crossover as integer_crossover
from model.loop import open_loop, sampled_open_loop
from model.narrow import (C1_NOMINAL, NarrowPoint, NarrowSettings, crossover, margin_cases,
                          narrow_figures, narrow_lock_points, narrow_point, worst_phase_margin)
from model.params import LoopParameters

T = 8e-9
FREQUENCIES = np.array([1e4, 1e5, 1e6, 3e6, 20e6, 60e6])

# A narrow loop of typical size: an eighth of 150 uA, R1 2.4 times, C1 doubled,
# R3 5 kOhm and 1 pF on vctrl
HAND = NarrowPoint(icp=18.75e-6, icp_up=18.75e-6, icp_dn=18.75e-6, kv=300e6, r1=33.1e3,
                   c1=38e-12, c2=0.4e-12, r3=5e3, c3=1.0e-12, n_div=32, period=T, delay=0.7e-9)


def typ():
    return LoopParameters.from_json("tests/cases/loop_params_typ.json")


def third_order(point, s):
    """Z(s) of the third-order filter: (1 + s R1 C1) / (s (A0 + A1 s + A2 s^2))."""
    r1, c1, c2, r3, c3 = point.r1, point.c1, point.c2, point.r3, point.c3
    a0 = c1 + c2 + c3
    a1 = r1 * c1 * (c2 + c3) + r3 * c3 * (c1 + c2)
    a2 = r1 * r3 * c1 * c2 * c3
    return (1 + s * r1 * c1) / (s * (a0 + a1 * s + a2 * s * s)), (a0, a1, a2)


def impulse_sum(point, frequency):
    """L(z) summed by hand from the fb time error that one charge impulse leaves.

    vctrl after a unit charge is 1/A0 + sum r_i exp(p_i t), with p_i the roots of
    A2 s^2 + A1 s + A0 and r_i the residues of Z(s) there. The fb error is -Kv T / N
    times its integral, sampled at n T - t_div for n >= 1.
    """
    _, (a0, a1, a2) = third_order(point, 1.0)
    poles = np.roots([a2, a1, a0])
    zinv = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) * point.period)
    period, delay = point.period, point.delay
    total = period * zinv / (1 - zinv) ** 2 / a0 - delay * zinv / (1 - zinv) / a0
    for index, pole in enumerate(poles):
        other = poles[1 - index]
        residue = (1 + pole * point.r1 * point.c1) / (pole * a2 * (pole - other))
        step = np.exp(pole * period)
        total = total + residue / pole * (np.exp(-pole * delay) * step * zinv / (1 - step * zinv)
                                          - zinv / (1 - zinv))
    return point.icp * point.kv * period / point.n_div * total


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def test_network_is_the_third_order_filter():
    s = 2j * np.pi * FREQUENCIES
    expected, _ = third_order(HAND, s)
    assert np.allclose(HAND.transimpedance(FREQUENCIES), expected, rtol=1e-9, atol=0)


def test_sampled_gain_is_the_impulse_sum():
    assert np.allclose(HAND.sampled_loop(FREQUENCIES), impulse_sum(HAND, FREQUENCIES),
                       rtol=1e-6, atol=0)
    early = dataclasses.replace(HAND, delay=0.0)
    assert np.allclose(early.sampled_loop(FREQUENCIES), impulse_sum(early, FREQUENCIES),
                       rtol=1e-6, atol=0)


def test_crossover_is_that_of_the_impulse_sum():
    bandwidth, margin = crossover(HAND)
    gain = impulse_sum(HAND, bandwidth)
    assert abs(gain) == pytest.approx(1, abs=1e-6)
    assert margin == pytest.approx(180 + math.degrees(np.angle(gain)), abs=1e-3)

    # a third pole twice as slow costs margin at about the same crossover
    slower = dataclasses.replace(HAND, r3=2 * HAND.r3)
    assert crossover(slower)[1] < margin - 1
    assert crossover(slower)[0] == pytest.approx(bandwidth, rel=0.05)


@pytest.mark.parametrize("delay", [0.0, 0.7e-9])
def test_a_shorted_r3_gives_the_integer_loop(delay):
    # R3 of a milliohm merges vctrl into the filter node: C2' = C2 + C3
    point = dataclasses.replace(HAND, r3=1e-3, delay=delay)
    merged = LockPoint(icp=point.icp, kv=point.kv, r1=point.r1, c1=point.c1,
                       c2=point.c2 + point.c3, n_div=point.n_div, period=T, delay=delay)
    integer = np.ravel(sampled_open_loop(merged)(np.exp(2j * np.pi * FREQUENCIES * T)))
    assert np.allclose(point.sampled_loop(FREQUENCIES), integer, rtol=1e-4, atol=0)
    assert np.allclose(point.open_loop(FREQUENCIES), open_loop(merged, FREQUENCIES),
                       rtol=1e-4, atol=0)
    bandwidth, margin = crossover(point)
    expected = integer_crossover(merged)
    assert bandwidth == pytest.approx(expected[0], rel=1e-4)
    assert margin == pytest.approx(expected[1], abs=0.01)


def test_resistor_noise_at_low_frequency():
    # Far below every pole R1's noise current sees C1 against the rest, and
    # R3's sees the whole network: each gives 4kT/R (R C / A0)^2 at vctrl
    point = HAND
    a0 = point.c1 + point.c2 + point.c3
    found = point.resistor_noise(np.array([10.0]), 300.0)
    boltzmann = 1.380649e-23
    r1 = 4 * boltzmann * 300 / point.r1 * (point.r1 * point.c1 * (point.c2 + point.c3) / a0) ** 2
    r3 = 4 * boltzmann * 300 / point.r3 * (point.r3 * point.c3 * (point.c1 + point.c2) / a0) ** 2
    assert found["r1"][0] == pytest.approx(r1, rel=1e-3)
    assert found["r3"][0] == pytest.approx(r3, rel=1e-3)


# ------------------------------------------------------------------------------
# Lock points and worst cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("up, dn", [(100e-6, 160e-6), (160e-6, 100e-6)])
def test_point_takes_the_up_current_and_the_plan_ratios(up, dn):
    params = dataclasses.replace(typ(), icp={"vctrl": [0.35, 0.6, 0.85], "up": [up] * 3,
                                             "dn": [dn] * 3}, gain_ratio=0.9)
    settings = NarrowSettings()
    point = narrow_point(params, settings, 8, 0.6)
    assert point.icp == pytest.approx(0.9 * up / 8)
    assert (point.icp_up, point.icp_dn) == pytest.approx((up / 8, dn / 8))
    assert point.r1 == pytest.approx(2.4 * params.r1)
    assert point.r3 == pytest.approx(0.362 * params.r1)
    assert point.c1 == pytest.approx(2 * params.c1)
    assert point.c2 == params.c2
    assert point.c3 == pytest.approx(0.5e-12 * params.c1 / C1_NOMINAL + params.cvar(8, 0.6))
    low = narrow_point(params, settings, 8, 0.6, c1_low=True)
    assert low.c1 == pytest.approx(0.9 * point.c1)
    assert low.c3 == point.c3


def test_lock_points_hold_both_window_edges():
    params = typ()
    points = narrow_lock_points(params)
    for band, vlock in [(7, params.lock_voltage(7)), (8, params.lock_voltage(8))]:
        assert {(band, vlock), (band, 0.35), (band, 0.85)} <= set(points)
    assert len(points) == len(set(points)) == 6


def test_worst_margin_is_the_lowest_case():
    params = typ()
    _, margins = margin_cases(params, NarrowSettings())
    worst = worst_phase_margin(params, NarrowSettings())
    assert worst.value == min(case.value for case in margins)
    assert worst.c1_low
    # C1 low costs margin at every lock point
    nominal = {(case.band, case.vlock): case.value for case in margins if not case.c1_low}
    for case in margins:
        if case.c1_low:
            assert case.value < nominal[(case.band, case.vlock)]


def test_drifted_band_out_of_reach_fails():
    with pytest.raises(ModelError, match="cannot reach"):
        worst_phase_margin(typ(), NarrowSettings(), drifted=(15,))


# ------------------------------------------------------------------------------
# Settings and inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [("r3_ratio", 0.0), ("c3", -1e-12), ("pump_ratio", 0.0),
                                          ("pump_ratio", 2.0), ("offset_time", math.nan),
                                          ("r1_ratio", 0.5), ("c1_ratio", True),
                                          ("slip_threshold", "1.6n")])
def test_garbled_settings_fail(field, value):
    with pytest.raises(ModelError):
        NarrowSettings(**{field: value})


def test_no_pump_gain_fails():
    with pytest.raises(ModelError, match="no measured pump gain"):
        narrow_point(dataclasses.replace(typ(), gain_ratio=None), NarrowSettings(), 8, 0.6)


def test_settings_of_the_wrong_kind_fail():
    with pytest.raises(ModelError, match="NarrowSettings"):
        narrow_figures(typ(), settings={"r1_ratio": 2.4})


def test_figures_of_the_typical_corner():
    params = typ()
    figures = narrow_figures(params)
    assert figures["planned"] == 1
    assert figures["phase_margin_deg"] == worst_phase_margin(params, NarrowSettings()).value
    assert figures["bandwidth_low_mhz"] < figures["bandwidth_mhz"]
    assert figures["r3_kohm"] == pytest.approx(0.362 * params.r1 * 1e-3)
    assert figures["folding_jitter_ps"] == 0.0
    assert figures["spur_folded_dbc"] == figures["spur_dbc"]
    assert "jitter_ps" not in figures


def budget_sources():
    offsets = np.geomspace(1e3, 1e8, 201)
    flat = np.full(offsets.shape, 1e-15)
    return {"offsets": offsets, "kelvin": 398.15, "ref": flat, "vco": 1e-11 * (1e6 / offsets) ** 2,
            "div": -150.0, "pump": {"psd": np.full(offsets.shape, 4e-24), "duty": 0.03}}


def test_figures_with_the_noise_sources():
    params = typ()
    figures = narrow_figures(params, noise=budget_sources())
    parts = [figures[f"jitter_{name}_ps"] for name in
             ("ref", "vco", "pump", "r1", "r3", "div", "quantization", "folding")]
    assert figures["jitter_ps"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)),
                                                 rel=1e-3)
    assert (figures["jitter_ps_band"], figures["jitter_ps_c1_low"]) in {(7, 0), (8, 0)}
    assert figures["jitter_quantization_ps"] <= figures["quantization_jitter_ps"] * (1 + 1e-9)


@pytest.mark.parametrize("missing", ["vco", "pump", "offsets"])
def test_figures_with_a_missing_source_fail(missing):
    noise = budget_sources()
    del noise[missing]
    with pytest.raises(ModelError):
        narrow_figures(typ(), noise=noise)
