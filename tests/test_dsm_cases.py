# ==============================================================================
# test_dsm_cases.py      measurements and reference of the modulator cases
# ==============================================================================
import os
import sys
from fractions import Fraction

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))

import dsm_cases                                               # noqa: E402
from model import dsm                                          # noqa: E402


def shaped(order, count=1 << 15, seed=3):
    """Words whose accumulated phase is white noise differenced order - 1 times."""
    noise = np.random.default_rng(seed).uniform(-0.5, 0.5, count + order)
    for _ in range(order):
        noise = np.diff(noise)
    return 31 + noise


# ------------------------------------------------------------------------------
# Spectrum slope
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order, slope", [(2, 20.0), (3, 40.0), (4, 60.0)])
def test_slope_of_differenced_noise(order, slope):
    assert dsm_cases.phase_slope(shaped(order)) == pytest.approx(slope, abs=2.0)


def test_slope_of_the_model_modulator():
    words = dsm.ratios(0x555555, 31, 1 << 15)
    assert dsm_cases.phase_slope(words) == pytest.approx(40.0, abs=3.0)


def test_slope_of_too_few_words_fails():
    with pytest.raises(ValueError):
        dsm_cases.phase_slope(shaped(3, count=1000))


def test_slope_of_words_with_a_gap_fails():
    words = shaped(3)
    words[100] = np.nan
    with pytest.raises(ValueError):
        dsm_cases.phase_slope(words)


# ------------------------------------------------------------------------------
# Mean and period
# ------------------------------------------------------------------------------

def test_window_mean_is_exact():
    assert dsm_cases.window_mean([4, 3, 5, 4, 4], 1, 3) == Fraction(4, 1) + 28
    assert dsm_cases.window_mean([4, 3, 4], 0, 2) == Fraction(7, 2) + 28


def test_window_past_the_end_fails():
    with pytest.raises(ValueError):
        dsm_cases.window_mean([4, 4, 4], 2, 2)


def test_period_of_a_short_fraction():
    transient, period = dsm_cases.period_of(0x500000, 31)
    assert (transient, period) == (3, 32)


# ------------------------------------------------------------------------------
# Handshake reference
# ------------------------------------------------------------------------------

def edges(count, start, period):
    return [start + index * period for index in range(count)]


def test_word_loads_at_the_third_fbf_edge_after_the_toggle():
    word = dsm.join(31, 0x555555)
    ref = edges(40, 0, 8000)
    fbf = edges(40, 21_400, 8000)
    words, loads = dsm_cases.expected_words(ref, fbf, [(0, word)], 20_100, True)
    assert loads == [(0x555555, 31)]

    # request toggles at 24 ns, the fbf edges at 29.4 and 37.4 ns release the fbf
    # reset, and the word passes the edges at 45.4 and 53.4 ns and loads at 61.4 ns
    modulator = dsm.Mash111(0, 32)
    model = [4, 4] + [modulator.step(load=(0x555555, 31) if index == 2 else None) - 28
                      for index in range(38)]
    assert words == model


def test_newest_word_wins():
    first, second, third = (dsm.join(32, value) for value in (1, 2, 3))
    ref = edges(80, 0, 8000)
    fbf = edges(80, 21_400, 8000)
    schedule = [(0, dsm.join(32, 0)), (300_100, first), (308_100, second), (316_100, third)]
    _, loads = dsm_cases.expected_words(ref, fbf, schedule, 20_100, True)
    assert loads == [(1, 32), (3, 32)]


def test_coincident_edges_fail():
    with pytest.raises(ValueError):
        dsm_cases.expected_words(edges(10, 0, 8000), edges(10, 24_000, 8000),
                                 [(0, dsm.join(32, 0))], 20_100, True)


def test_word_outside_the_integer_range_fails():
    with pytest.raises(ValueError):
        dsm_cases.expected_words(edges(10, 0, 8000), edges(10, 21_400, 8000),
                                 [(0, dsm.join(33, 0))], 20_100, True)
