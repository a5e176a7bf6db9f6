# ==============================================================================
# test_model_sequence.py band search, cold start, relock and worst cases
# ==============================================================================
import dataclasses
import math

import pytest

from model.loop import ModelError
from model.params import VCTRL_POINTS
from model.sequence import cold_start, relock, search, search_bands
from model.worst import (Case, corner_figures, highest, lowest, nearest_edge, search_bands_at,
                         worst_bandwidth, worst_lock_time, worst_phase_margin, worst_ref_spur)
from tests.cases.model_first_cut import first_cut

T = 8e-9


def table(at_hold, kv=300e6):
    """typ parameters with band frequencies (Hz at vhold) from band 7 to 8 as given,
    and the usual 1.2 % step outside them."""
    params = first_cut("typ")
    frequencies = {7: at_hold[0], 8: at_hold[1]}
    for code in range(6, -1, -1):
        frequencies[code] = frequencies[code + 1] * 1.012
    for code in range(9, 16):
        frequencies[code] = frequencies[code - 1] / 1.012
    bands = [dict(band, f=[frequencies[code] + kv * (v - params.vhold) for v in VCTRL_POINTS])
             for code, band in enumerate(params.bands)]
    return dataclasses.replace(params, bands=bands)


# ------------------------------------------------------------------------------
# Bands the search can choose
# ------------------------------------------------------------------------------

def test_one_band_when_no_trial_is_near_the_threshold():
    # band 8 is below 127/128 of 4.0 GHz (3.96875 GHz), so it always fails
    params = table((4.010e9, 3.960e9))
    assert [(entry.band, round(entry.vlock, 4)) for entry in search_bands(params)] == \
        [(7, round(0.6 - 10e6 / 300e6, 4))]


def test_a_band_within_one_count_can_go_either_way():
    params = table((4.040e9, 3.990e9))
    assert [entry.band for entry in search_bands(params)] == [7, 8]


def test_search_on_the_event_loop_stays_inside_the_possible_bands():
    params = table((4.040e9, 3.990e9))
    allowed = {entry.band for entry in search_bands(params)}
    for phase in (0.0, 2e-9, 4e-9, 6e-9):
        result = search(params, fb_phase=phase)
        assert result.code in allowed
        code = 0
        for index, (trial, count) in enumerate(result.trials):
            assert trial == code | (8 >> index)
            code = trial if count >= 128 else code
        assert code == result.code


def test_counts_of_a_band_exactly_on_target_are_the_window():
    params = table((4.0e9 * 1.012, 4.0e9))
    result = search(params, fb_phase=1e-9)
    assert dict(result.trials)[8] == 128
    assert result.code == 8


def test_out_of_reach_ends_on_code_0_or_15_without_a_lock_voltage():
    fast = search_bands(table((4.6e9, 4.6e9 / 1.012)))
    slow = search_bands(table((3.4e9, 3.4e9 / 1.012)))
    assert [(entry.band, entry.vlock) for entry in fast] == [(15, None)]
    assert [(entry.band, entry.vlock) for entry in slow] == [(0, None)]


# ------------------------------------------------------------------------------
# Cold start and relock
# ------------------------------------------------------------------------------

def test_cold_start_of_the_first_loop_at_typ():
    result = cold_start(first_cut("typ"), fb_phases=[0.0, 4e-9])
    # bias 0.5 us, fb running 8 cycles, four trials of 133 cycles (4.256 us)
    assert result.band == 7
    assert 0.5e-6 + 4.256e-6 < result.time < 8e-6
    assert result.time == max(result.times)


def test_relock_takes_the_hold_and_then_settles():
    result = relock(first_cut("typ"), 7, fb_phases=[0.0, 4e-9])
    assert result.times[0] == pytest.approx(13 * T)
    assert 13 * T < result.time < 3e-6


def amplitude_case(plain):
    return dataclasses.replace(plain, amp_start=-0.3, amp_tau_fast=1e-6, amp_tau_narrow=4e-6,
                               amp_pushing=30e6)


def test_search_boosts_the_amplitude_loop_and_settling_does_not():
    params = amplitude_case(first_cut("typ"))
    found = search(params)
    loop = found.run.loop
    boosted = -0.3
    assert loop.amplitude == pytest.approx(boosted, rel=1e-12)
    found.run.settle(found.code, cycles=200)
    assert loop.amplitude == pytest.approx(boosted * math.exp(-201 * T / 4e-6), rel=1e-12)


def test_relock_starts_with_the_amplitude_settled():
    plain = first_cut("slow")
    assert relock(amplitude_case(plain), 6, [1e-9]) == relock(plain, 6, [1e-9])


def test_a_band_out_of_reach_never_locks():
    params = table((4.6e9, 4.6e9 / 1.012))
    worst = worst_lock_time(params, fb_phases=[0.0])
    assert worst.value == math.inf and worst.band == 15 and worst.vlock is None
    with pytest.raises(ModelError):
        worst_phase_margin(params)


def test_corner_figures_name_the_band_that_sets_each():
    params = dataclasses.replace(first_cut("typ"), ripple={"amplitude": 4e-3})
    figures = corner_figures(params, fb_phases=[0.0, 4e-9])
    assert figures["phase_margin_deg_band"] == 7 and figures["phase_margin_deg_measured"] == 1
    assert figures["bandwidth_mhz"] == pytest.approx(2.738, abs=0.01)
    # 282 MHz/V x 4 mV / 250 MHz
    assert figures["ref_spur_dbc"] == pytest.approx(20 * math.log10(282e6 * 4e-3 / 250e6),
                                                    abs=0.01)
    with pytest.raises(ModelError):
        corner_figures(first_cut("typ"), fb_phases=[0.0])


# ------------------------------------------------------------------------------
# Bands chosen at another temperature
# ------------------------------------------------------------------------------

def drifted_corner():
    """typ with band 12 reaching 4.0 GHz only at 0.85 V, at 100 MHz/V. The search
    at vhold chooses band 7 alone, at 0.6 V."""
    params = dataclasses.replace(first_cut("typ"), ripple={"amplitude": 4e-3})
    bands = list(params.bands)
    bands[12] = dict(bands[12], f=[3.95e9, 3.975e9, 4.0e9])
    return dataclasses.replace(params, bands=bands)


def test_search_at_other_frequencies():
    params = drifted_corner()
    at_hold = [params.frequency(code, params.vhold) for code in range(16)]
    assert search_bands_at(params, at_hold) == [7]
    # 1 % slower: band 7 reads 3.96 GHz and band 6 4.008 GHz
    assert search_bands_at(params, [0.99 * f for f in at_hold]) == [6]
    with pytest.raises(ModelError):
        search_bands_at(params, at_hold[:15])


@pytest.mark.parametrize("drifted", [[12, 9], [9, 12]])
def test_a_drifted_band_sets_the_bandwidth(drifted):
    params = drifted_corner()
    assert worst_bandwidth(params).band == 7
    assert worst_bandwidth(params).value == pytest.approx(2.738e6, rel=2e-3)
    # Kv of 100 against 282 MHz/V puts the crossover near 1.11 MHz
    worst = worst_bandwidth(params, drifted)
    assert (worst.band, worst.vlock) == (12, pytest.approx(0.85))
    assert worst.value == pytest.approx(1.114e6, rel=2e-3)


@pytest.mark.parametrize("drifted", [[5, 9], [9, 5]])
def test_a_drifted_band_sets_the_phase_margin_and_spur(drifted):
    # band 5 locks at 0.269 V with 0.95 pF of varactor and 292 MHz/V
    params = drifted_corner()
    worst = worst_phase_margin(params, drifted)
    assert (worst.band, worst.vlock) == (5, pytest.approx(0.2688, abs=1e-4))
    assert worst.value == pytest.approx(61.06, abs=0.02)
    assert worst_phase_margin(params).value == pytest.approx(65.38, abs=0.02)
    spur = worst_ref_spur(params, drifted)
    assert spur.band == 5
    assert spur.value == pytest.approx(20 * math.log10(291.58e6 * 4e-3 / 250e6), abs=0.01)


def test_a_drifted_band_out_of_reach_has_no_figure():
    # band 10 needs 1.12 V at 268 MHz/V
    params = drifted_corner()
    assert params.lock_voltage(10) is None
    for figure in (worst_bandwidth, worst_phase_margin, worst_ref_spur):
        with pytest.raises(ModelError, match="band 10"):
            figure(params, [9, 10])
    with pytest.raises(ModelError, match="band 10"):
        corner_figures(params, fb_phases=[0.0], drifted=[10])


# ------------------------------------------------------------------------------
# Worst-case pickers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_pickers_in_both_orders(order):
    cases = [Case(58.0, 6, 0.5), Case(55.5, 7, 0.42), Case(61.0, 8, 0.7)][::order]
    assert lowest(cases).band == 7
    assert highest(cases).band == 8


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_edge_in_both_orders(order):
    # 2.2 MHz is 10 % above the low end; 5.0 MHz is 20 % below the high end
    cases = [Case(2.2e6, 6, 0.5), Case(3.0e6, 7, 0.6), Case(5.0e6, 8, 0.7)][::order]
    assert nearest_edge(cases, 2e6, 6e6).band == 6
    cases = [Case(2.6e6, 6, 0.5), Case(5.6e6, 8, 0.7)][::order]
    assert nearest_edge(cases, 2e6, 6e6).band == 8
    cases = [Case(1.5e6, 6, 0.5), Case(6.2e6, 8, 0.7)][::order]
    assert nearest_edge(cases, 2e6, 6e6).band == 6


def test_pickers_refuse_nothing_and_nan():
    with pytest.raises(ModelError):
        lowest([])
    with pytest.raises(ModelError):
        highest([Case(1.0, 6, 0.5), Case(math.nan, 7, 0.6)])
    assert highest([Case(1.0, 6, 0.5), Case(math.inf, 7, None)]).band == 7
