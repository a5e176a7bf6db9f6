# ==============================================================================
# test_model_params.py   loop parameter files and fitted curves
# ==============================================================================
import dataclasses
import json

import pytest

from model.params import VCTRL_POINTS, LoopParameters, ParameterError
from tests.cases.model_first_cut import first_cut

CASES = "tests/cases"


def with_band(params, code, f, cvar=(0.5e-12, 0.5e-12, 0.5e-12)):
    bands = list(params.bands)
    bands[code] = {"f": list(f), "cvar": list(cvar), "measured": [True] * 3}
    return dataclasses.replace(params, bands=bands)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_committed_cases_match_their_generator():
    for corner in ("typ", "slow", "fast"):
        assert LoopParameters.from_json(f"{CASES}/model_{corner}.json") == first_cut(corner)


def test_round_trip_through_json(tmp_path):
    params = first_cut("slow", offset=12e6)
    params.to_json(tmp_path / "slow.json")
    assert LoopParameters.from_json(tmp_path / "slow.json") == params


def test_missing_file_fails():
    with pytest.raises(ParameterError):
        LoopParameters.from_json(f"{CASES}/model_absent.json")


def test_garbled_file_fails():
    with pytest.raises(ParameterError):
        LoopParameters.from_json(f"{CASES}/model_garbled.json")


def test_file_with_fifteen_bands_fails():
    with pytest.raises(ParameterError):
        LoopParameters.from_json(f"{CASES}/model_short_bands.json")


def test_missing_and_unknown_keys_fail():
    data = first_cut("typ").to_dict()
    del data["divider_delay"]
    with pytest.raises(ParameterError):
        LoopParameters.from_dict(data)
    data = first_cut("typ").to_dict()
    data["kv"] = 3e8
    with pytest.raises(ParameterError):
        LoopParameters.from_dict(data)


def test_gain_ratio_is_a_field_that_may_be_null(tmp_path):
    data = first_cut("typ").to_dict()
    del data["gain_ratio"]
    with pytest.raises(ParameterError):
        LoopParameters.from_dict(data)
    params = dataclasses.replace(first_cut("typ"), gain_ratio=1.15)
    params.to_json(tmp_path / "typ.json")
    assert LoopParameters.from_json(tmp_path / "typ.json").gain_ratio == 1.15
    data["gain_ratio"] = None
    assert LoopParameters.from_dict(data).gain_ratio is None


@pytest.mark.parametrize("field, value", [
    ("r1", float("nan")), ("c1", -19e-12), ("c2", 0.0), ("n_div", 32.0), ("restart_edges", True),
    ("reset_pulse", 5e-9), ("vmon_high", 0.2), ("ripple", {"amplitude": "8 mV"}),
    ("ripple", {"time": [0, 1e-9], "vctrl": [0.6]}), ("gain_ratio", 0.0),
    ("gain_ratio", "1.15"), ("gain_ratio", float("inf"))])
def test_garbled_values_fail(field, value):
    data = first_cut("typ").to_dict()
    data[field] = value
    with pytest.raises(ParameterError):
        LoopParameters.from_dict(data)


@pytest.mark.parametrize("field", ["amp_start", "amp_tau_fast", "amp_tau_narrow",
                                   "amp_pushing"])
def test_missing_amplitude_field_fails(field):
    data = first_cut("typ").to_dict()
    del data[field]
    with pytest.raises(ParameterError):
        LoopParameters.from_dict(data)


@pytest.mark.parametrize("field, value", [
    ("amp_start", 1.2), ("amp_start", -1.01), ("amp_start", float("nan")), ("amp_start", None),
    ("amp_tau_fast", 0.0), ("amp_tau_fast", -40e-9), ("amp_tau_fast", float("inf")),
    ("amp_tau_narrow", 40e-9), ("amp_tau_narrow", 10e-9), ("amp_tau_narrow", float("nan")),
    ("amp_pushing", float("inf")), ("amp_pushing", float("nan")), ("amp_pushing", "30e6"),
    ("amp_pushing", True)])
def test_out_of_range_amplitude_values_fail(field, value):
    data = first_cut("typ").to_dict()
    data[field] = value
    with pytest.raises(ParameterError):
        LoopParameters.from_dict(data)


def test_amplitude_fields_at_their_limits():
    params = dataclasses.replace(first_cut("typ"), amp_start=-1.0, amp_tau_fast=1e-12,
                                 amp_tau_narrow=1.01e-12, amp_pushing=-45e6)
    assert params.amp_pushing == -45e6
    assert dataclasses.replace(params, amp_start=1.0).amp_start == 1.0


def test_bench_cases_carry_the_amplitude_estimates():
    for corner in ("typ", "slow", "fast"):
        params = LoopParameters.from_json(f"{CASES}/loop_params_{corner}.json")
        assert (params.amp_start, params.amp_tau_fast, params.amp_tau_narrow,
                params.amp_pushing) == (-0.2, 40e-9, 8e-6, 30e6)
        assert "estimates until the model bench measures them" in params.notes


def test_garbled_band_fails():
    data = first_cut("typ").to_dict()
    data["bands"][3] = dict(data["bands"][3], measured=[1, 1, 1])
    with pytest.raises(ParameterError):
        LoopParameters.from_dict(data)
    data = json.loads(json.dumps(first_cut("typ").to_dict()))
    data["bands"][5]["f"] = data["bands"][5]["f"][:2]
    with pytest.raises(ParameterError):
        LoopParameters.from_dict(data)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def test_quadratic_through_three_points():
    params = with_band(first_cut("typ"), 4, (3.90e9, 4.00e9, 4.05e9))
    for v, f in zip(VCTRL_POINTS, (3.90e9, 4.00e9, 4.05e9)):
        assert params.frequency(4, v) == pytest.approx(f, rel=1e-12)
    # symmetric points: the slope at the centre is the chord
    assert params.kv(4, 0.6) == pytest.approx(300e6, rel=1e-9)
    assert params.kv(4, 0.35) == pytest.approx(500e6, rel=1e-9)
    assert params.kv(4, 0.85) == pytest.approx(100e6, rel=1e-9)


def test_curves_are_flat_outside_the_range():
    params = with_band(first_cut("typ"), 4, (3.90e9, 4.00e9, 4.05e9))
    assert params.frequency(4, 1.1) == params.frequency(4, 1.0)
    assert params.frequency(4, 0.05) == params.frequency(4, 0.2)
    assert params.kv(4, 1.1) == 0.0


def test_lock_voltage_of_a_straight_band():
    params = with_band(first_cut("typ"), 4, (3.925e9, 4.0e9, 4.075e9))
    assert params.lock_voltage(4) == pytest.approx(0.6, abs=1e-12)
    params = with_band(params, 4, (3.95e9, 4.025e9, 4.1e9))
    assert params.lock_voltage(4) == pytest.approx(0.6 - 25e6 / 300e6, abs=1e-12)
    params = with_band(params, 4, (4.2e9, 4.3e9, 4.4e9))
    assert params.lock_voltage(4) is None


def test_pump_fades_only_beyond_the_fitted_range():
    params = first_cut("typ")
    assert params.icp_up(0.9) == pytest.approx(147e-6)
    assert params.icp_up(1.1) == pytest.approx(0.5 * 147e-6)
    assert params.icp_up(1.2) == 0.0
    assert params.icp_dn(0.1) == pytest.approx(0.5 * 147e-6)
    assert params.icp_dn(0.0) == 0.0


def test_shifted_scales_every_band():
    params = first_cut("fast")
    shifted = params.shifted(1.01)
    for code in (0, 8, 15):
        assert shifted.frequency(code, 0.5) == pytest.approx(1.01 * params.frequency(code, 0.5))
        assert shifted.kv(code, 0.5) == pytest.approx(1.01 * params.kv(code, 0.5))
    with pytest.raises(ParameterError):
        params.shifted(0)


STARTUP = ("bias_start", "amp_start", "amp_tau_fast", "amp_tau_narrow", "amp_pushing")


def test_start_up_fields_may_all_be_null():
    data = first_cut("typ").to_dict()
    data.update({field: None for field in STARTUP})
    params = LoopParameters.from_dict(data)
    assert not params.has_startup and first_cut("typ").has_startup


@pytest.mark.parametrize("field", STARTUP)
def test_start_up_fields_null_one_at_a_time_fail(field):
    data = first_cut("typ").to_dict()
    data[field] = None
    with pytest.raises(ParameterError):
        LoopParameters.from_dict(data)
    data.update({name: None for name in STARTUP})
    data[field] = 1e-9
    with pytest.raises(ParameterError):
        LoopParameters.from_dict(data)
