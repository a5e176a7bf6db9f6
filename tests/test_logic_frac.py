# ==============================================================================
# test_logic_frac.py     fractional logic cases: mirror, timing and results
# ==============================================================================
import os
import subprocess
import sys
from types import SimpleNamespace

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))

import run_logic                                                        # noqa: E402
from bench_results import ResultError, Summary                          # noqa: E402
from frac_loop import (PERIOD_PS, FracLoop, RatioMirror, effective_ps,  # noqa: E402
                       narrow_errors, narrow_expected, narrow_moves, profile_errors,
                       profile_positions, split_held)
from frac_plan import (DRIFT_FIGURES, drift_band, drift_ratio,          # noqa: E402
                       frac_cases, scaled, worst_drift)
from model.dsm import Mash111, join, ratios, ssc_step                   # noqa: E402
from model.params import LoopParameters                                 # noqa: E402
from model.sequence import search_bands                                 # noqa: E402

THIRD = 0x555555
EDGE_PS = 700               # fbf edge time after each rising clk_ref edge


def held(ni, fraction):
    return (ni - 31) << 24 | fraction


def run_mirror(cycles, toggles, dither=True):
    """Mirror with one fbf edge a cycle; toggles maps a cycle to the held (NI, F)
    that its request toggle sends."""
    mirror = RatioMirror(dither=dither)
    request, word = 0, held(32, 0)
    launched = []
    for cycle in range(cycles):
        if cycle in toggles:
            request, word = 1 - request, held(*toggles[cycle])
        mirror.reference(cycle * PERIOD_PS, request, word)
        launched.append(mirror.edge(cycle * PERIOD_PS + EDGE_PS))
    return mirror, launched


def reference_sequence(cycles, load_edge, ni, fraction):
    """Ratios of a Mash111 that takes (fraction, ni) at edge load_edge (counted from
    the first edge after the two reset edges)."""
    modulator = Mash111(0, 32)
    out = [32, 32]
    for index in range(cycles - 2):
        out.append(modulator.step((fraction, ni) if index == load_edge else None))
    return out


# ------------------------------------------------------------------------------
# Mirror of the modulator and its handshake
# ------------------------------------------------------------------------------

def test_reset_edges_launch_nothing_then_the_reset_word_runs():
    _, launched = run_mirror(12, {})
    assert launched[:2] == [32, 32]
    assert launched[2:] == list(ratios(0, 32, 10))


def test_word_loads_at_the_third_edge_after_the_toggle():
    # toggle seen by the edge of cycle 5 (edge index 3 after the reset edges),
    # loaded at the third edge (index 5) and used from index 6 on
    _, launched = run_mirror(60, {5: (31, THIRD)})
    assert launched == reference_sequence(60, 5, 31, THIRD)
    assert launched != reference_sequence(60, 4, 31, THIRD)
    assert launched != reference_sequence(60, 6, 31, THIRD)


def test_mirror_matches_the_model_after_one_load():
    mirror, launched = run_mirror(400, {0: (31, THIRD)})
    # a load before the first active edge leaves the modulator as if reset with the word,
    # apart from the two edges it ran with F = 0
    assert mirror.loads and mirror.loads[0][1:] == (31, THIRD)
    assert abs(sum(launched[100:400]) / 300 - (31 + 1 / 3)) < 0.02


def test_edge_at_a_rising_edge_takes_the_next_cycle_values():
    # an edge posted exactly at a rising edge lands 1 ps after it, after the toggle
    assert effective_ps(3 * PERIOD_PS) == 3 * PERIOD_PS + 1
    assert effective_ps(3 * PERIOD_PS + 5) == 3 * PERIOD_PS + 5
    mirror = RatioMirror()
    for cycle in range(4):
        mirror.reference(cycle * PERIOD_PS, 0, held(32, 0))
        mirror.edge(cycle * PERIOD_PS + EDGE_PS)
    mirror.edge(effective_ps(4 * PERIOD_PS))
    mirror.reference(4 * PERIOD_PS, 1, held(31, THIRD))
    for cycle in range(5, 8):
        mirror.reference(cycle * PERIOD_PS, 1, held(31, THIRD))
        mirror.edge(cycle * PERIOD_PS + EDGE_PS)
    # toggle at the edge of cycle 4, loaded at the edge of cycle 6
    assert [load[0] for load in mirror.loads] == [6 * PERIOD_PS + EDGE_PS]


def test_missing_reference_values_fail():
    mirror = RatioMirror()
    mirror.reference(0, 0, held(32, 0))
    for time_ps in (700, 8700, 16700):
        mirror.edge(time_ps)
    with pytest.raises(ValueError):
        mirror.edge(2 * PERIOD_PS + 900)
    with pytest.raises(ValueError):
        mirror.reference(100, 0, 0)


def test_check_counts_mismatches_of_the_last_launched_word():
    mirror, launched = run_mirror(20, {})
    assert mirror.check(20 * PERIOD_PS, launched[-1] - 28)
    assert not mirror.check(20 * PERIOD_PS, launched[-1] - 27)
    assert not mirror.check(20 * PERIOD_PS, None)
    assert mirror.checked == 3 and len(mirror.mismatches) == 2
    # the word of an edge later than the check is not shown yet
    fresh = RatioMirror()
    fresh.reference(0, 0, held(32, 0))
    assert fresh.expected(0) == 4


def test_reset_restarts_the_modulator_and_its_reset_edges():
    mirror, launched = run_mirror(10, {})
    mirror.reset(10 * PERIOD_PS + 100, 10 * PERIOD_PS + 4000)
    assert mirror.expected(10 * PERIOD_PS + 200) == 4
    out = []
    for cycle in range(10, 16):
        mirror.reference(cycle * PERIOD_PS, 0, held(32, 0))
        out.append(mirror.edge(cycle * PERIOD_PS + 5000))
    assert out == [32, 32] + list(ratios(0, 32, 4))


def test_split_held_word():
    assert split_held(held(32, THIRD)) == (32, THIRD)
    assert split_held(held(31, 5)) == (31, 5)


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

def test_case_names_are_unique_and_planned_once():
    cases = frac_cases()
    assert len(cases) == len(set(cases))
    assert cases[0] == "frac_reset"
    assert "frac_half_slip" in cases and "frac_ssc_cold_cal" in cases


def test_worst_drift_is_nearest_either_edge():
    assert worst_drift({"a": 0.40, "b": 0.60}) == ("a", 0.40)
    assert worst_drift({"a": 0.60, "b": 0.40}) == ("b", 0.40)
    assert worst_drift({"a": 0.80, "b": 0.40}) == ("a", 0.80)
    assert worst_drift({"a": 0.40, "b": 0.80}) == ("b", 0.80)
    assert worst_drift(DRIFT_FIGURES["cold"]) == ("fast", 0.7652)
    assert worst_drift(DRIFT_FIGURES["hot"]) == ("fast", 0.6573)


@pytest.mark.parametrize("figures", [{}, {"typ": None}, {"typ": float("nan")},
                                     {"typ": -0.4}, {"typ": True}])
def test_garbled_drift_figures_fail(figures):
    with pytest.raises(ValueError):
        worst_drift(figures)


# ------------------------------------------------------------------------------
# Ratio source of the model
# ------------------------------------------------------------------------------

def test_source_times_follow_the_driver_rounding():
    loop = FracLoop(dut=None, model_factory=lambda driver: None, params=parameters("typ"))
    loop.origin, loop.now, loop.cycle_start = 40_000, 40_000 + 3 * PERIOD_PS, 3 * 8e-9
    loop.mirror.reference(3 * PERIOD_PS, 0, held(32, 0))
    loop.mirror.reference(4 * PERIOD_PS, 0, held(32, 0))
    # an edge inside the cycle, and one that rounds onto the next rising edge
    assert loop.next_ratio(3 * 8e-9 + 3.2e-9) == 32
    assert loop.next_ratio(4 * 8e-9 - 0.3e-12) == 32
    assert loop.fbf_edges == {40_000 + 3 * PERIOD_PS + 3200, 40_000 + 4 * PERIOD_PS + 1}
    # a later edge beyond the cycle is placed in its own cycle
    loop.next_ratio(4 * 8e-9 + 0.7e-9)
    assert 40_000 + 4 * PERIOD_PS + 700 in loop.fbf_edges
    assert loop.mirror.edges == 3


# ------------------------------------------------------------------------------
# Narrow switch
# ------------------------------------------------------------------------------

def records(length, closed=(), frac=()):
    """Cycle records with pump_en high over the ranges closed and frac_en over frac."""
    def inside(index, ranges):
        return any(start <= index < stop for start, stop in ranges)
    return [SimpleNamespace(time=index * 8e-9, pump_en=int(inside(index, closed)),
                            frac_en=int(inside(index, frac))) for index in range(length)]


def rise(cycles):
    return round(cycles * PERIOD_PS)


def test_narrow_rises_200_and_a_half_cycles_after_closure_and_falls_with_it():
    history = records(700, closed=[(10, 400), (450, 700)], frac=[(0, 700)])
    assert narrow_expected(history, 200) == [(rise(210.5), 1), (rise(400.5), 0),
                                             (rise(650.5), 1)]


def test_narrow_stays_low_in_integer_mode_or_a_short_closure():
    assert narrow_expected(records(500, closed=[(10, 500)]), 200) == []
    assert narrow_expected(records(500, closed=[(10, 150)], frac=[(0, 500)]), 200) == []


def test_narrow_count_starts_once_frac_en_was_high_before_the_edge():
    history = records(400, closed=[(10, 400)], frac=[(10, 400)])
    assert narrow_expected(history, 200) == [(rise(211.5), 1)]


def changes(time_ps, level, names=("a", "b", "c", "d")):
    return [(time_ps, name, level) for name in names]


def test_narrow_moves_of_four_outputs_together():
    log = changes(rise(10.5), 1) + changes(rise(20.5), 0)
    assert narrow_moves(log, "abcd") == ([(rise(10.5), 1), (rise(20.5), 0)], [])


def test_narrow_outputs_apart_or_off_the_falling_edge_fail():
    log = changes(rise(10.5), 1, "abc") + changes(rise(11.5), 1, "d")
    assert len(narrow_moves(log, "abcd")[1]) == 2
    moves, problems = narrow_moves(changes(rise(10), 1), "abcd")
    assert moves == [(rise(10), 1)] and "falling" in problems[0]


def test_narrow_errors_catch_a_late_or_doubled_count():
    history = records(700, closed=[(10, 700)], frac=[(0, 700)])
    assert narrow_errors(history, changes(rise(210.5), 1), "abcd", 200) == []
    assert narrow_errors(history, changes(rise(211.5), 1), "abcd", 200)
    assert narrow_errors(history, changes(rise(410.5), 1), "abcd", 200)
    assert narrow_errors(history, [], "abcd", 200)
    extra = changes(rise(210.5), 1) + changes(rise(300.5), 0)
    assert narrow_errors(history, extra, "abcd", 200)


# ------------------------------------------------------------------------------
# Spread profile
# ------------------------------------------------------------------------------

TOP = join(32, 3)
STEP = ssc_step(TOP)


def test_profile_positions_of_words_below_the_committed_one():
    words = [TOP - 64 * STEP, TOP - 65 * STEP, TOP, TOP - 128 * STEP]
    assert profile_positions(words, TOP) == [64, 65, 0, 128]
    assert profile_positions([TOP - 3, TOP + STEP, TOP - 129 * STEP], TOP) == [None] * 3
    assert profile_positions([TOP - 2 * 2 * STEP], TOP, wide=True) == [2]


def test_profile_follows_the_triangle_from_its_centre():
    falling = list(range(65, 129)) + list(range(127, -1, -1)) + list(range(1, 65))
    assert profile_errors(falling) == []
    assert profile_errors(falling + [65]) == []
    assert profile_errors([63]) != []
    assert profile_errors([65, 67]) != []
    assert profile_errors(list(range(65, 129)) + [128]) != []
    assert profile_errors([65, None]) != []


# ------------------------------------------------------------------------------
# Drift of the calibration
# ------------------------------------------------------------------------------

def parameters(corner):
    bands = [{"f": [3.93e9 + 56e6 * (15 - code) + delta for delta in (0, 70e6, 140e6)],
              "cvar": [0.86e-12, 0.57e-12, 0.27e-12], "measured": [True, True, True]}
             for code in range(16)]
    return LoopParameters(corner=corner, vdd=1.2, f_ref=125e6, n_div=32, vhold=0.6,
                          bands=bands, icp={"vctrl": [0.35, 0.6, 0.85], "up": [147e-6] * 3,
                                            "dn": [147e-6] * 3},
                          r1=13.8e3, c1=19e-12, c2=0.3e-12, divider_delay=0.7e-9,
                          restart_edges=4, bias_start=0.5e-6, reset_pulse=200e-12,
                          vmon_low=0.34, vmon_high=0.86, slip_threshold=1e-9,
                          amp_start=-0.2, amp_tau_fast=40e-9, amp_tau_narrow=8e-6,
                          amp_pushing=30e6, ripple=None, notes="bench figures")


def test_scaled_parameters_lock_at_the_given_frequency():
    params = parameters("typ")
    # band 13 runs at 4.042 GHz at 0.35 V and 4.112 GHz at 0.6 V, linear in between
    assert scaled(params, 4.077e9).lock_voltage(13) == pytest.approx(0.475, abs=1e-6)
    assert scaled(params, 4.0e9).lock_voltage(13) is None


def test_drift_band_is_the_nearest_lock_voltage():
    params = parameters("typ")
    # at 4.0 GHz band 15 locks at 0.6 V and band 14 at 0.4 V
    assert drift_band(params, 4.0e9, 0.58) == 15
    assert drift_band(params, 4.0e9, 0.42) == 14
    with pytest.raises(ValueError):
        drift_band(params, 5.0e9, 0.5)


def test_drift_ratio_makes_the_search_end_on_the_band_alone():
    params = parameters("typ")
    for band in (3, 8, 12):
        ratio = drift_ratio(params, 4.0e9, band)
        chosen = [entry.band for entry in search_bands(scaled(params.shifted(ratio), 4.0e9))]
        assert chosen == [band]
    assert drift_ratio(params, 4.0e9, 8) > drift_ratio(params, 4.0e9, 7)
    with pytest.raises(ValueError):
        drift_ratio(params, 4.0e9, 15)


# ------------------------------------------------------------------------------
# Bench results
# ------------------------------------------------------------------------------

TIMES = """<?xml version="1.0" ?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="frac_reset" classname="frac_cases" time="0.46"/>
    <testcase name="frac_half_slip" classname="frac_cases" time="1.5">
      <failure message="slip flagged"/>
    </testcase>
  </testsuite>
</testsuites>
"""


def test_case_times_read_from_the_results(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(TIMES)
    assert run_logic.read_times(path) == {"frac_reset": 0.46, "frac_half_slip": 1.5}


@pytest.mark.parametrize("text", [TIMES[:150], TIMES.replace(' time="1.5"', ""),
                                  TIMES.replace('"0.46"', '"fast"')])
def test_garbled_or_missing_times_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(ResultError):
        run_logic.read_times(path)
    with pytest.raises(ResultError):
        run_logic.read_times(tmp_path / "none.xml")


def empty_summary():
    return Summary(failed=[], broken=[], figures={}, messages=[], unknown_outputs=None)


def test_modulator_outcomes_count_as_cases():
    expected = ["dsm_reset", "dsm_slope", "dsm_reload", "dsm_mean"]
    outcomes = [("dsm_reset", True, "edges = 3"),
                ("dsm_slope", False, "accumulated phase spectrum rises 20.0 dB/decade"),
                ("dsm_reload", False, "error: ValueError"),
                ("dsm_extra", True, "")]
    summary = run_logic.merge_dsm(empty_summary(), outcomes, expected)
    assert summary.failed == ["dsm_mean", "dsm_slope", "dsm_reload"]
    assert summary.broken == ["dsm_mean", "dsm_reload", "dsm_extra"]
    assert summary.figures == {"case_dsm_reset": 1, "case_dsm_slope": 0, "case_dsm_reload": 0,
                               "case_dsm_mean": 0}


def test_unknown_argument_is_refused():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "run_logic.py"), "--fract"],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert " = " not in result.stdout


def test_frac_bench_without_icarus_fails_and_prints_nothing(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "run_logic.py"), "--frac"],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "iverilog" in result.stderr


def test_every_listed_miss_is_a_case_with_a_reason():
    from frac_plan import LISTED_MISSES, frac_cases
    assert set(LISTED_MISSES) <= set(frac_cases())
    assert all(isinstance(reason, str) and len(reason) > 40 for reason in LISTED_MISSES.values())
