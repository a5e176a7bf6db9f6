# ==============================================================================
# test_model_frac.py     fractional-N event loop and its sequences
# ==============================================================================
import dataclasses
import math
import time

import numpy as np
import pytest
from scipy import integrate, linalg

from model import dsm
from model.event import EventLoop
from model.frac import (FracError, FracLoop, FracSettings, Settled, SpreadSource, WordSource,
                        _collect, _FracRun, _NarrowStretch, frac_lock_time, frac_relock_time,
                        lock_voltage, make_source, rest_phase, settle_by_difference,
                        spread_sweep)
from model.loop import ModelError
from model.params import LoopParameters, ParameterError

T = 8e-9
THIRD = 0x555555
CORNERS = ("typ", "slow", "fast")


def corner(name):
    return LoopParameters.from_json(f"tests/cases/loop_params_{name}.json")


def flat_varactor(params):
    bands = [dict(band, cvar=[0.5e-12] * 3) for band in params.bands]
    return dataclasses.replace(params, bands=bands)


class Refuses:
    def next_ratio(self, time):
        raise AssertionError("the integer divider asked the modulator for a ratio")


def locked(params, band, source, settings, narrow=False, frac_en=True):
    vlock = lock_voltage(params, band, source.mean * params.f_ref)
    return FracLoop(params, settings, source, fb_phase=rest_phase(params, settings, vlock),
                    vctrl=vlock, running=True, band=band, frac_en=frac_en, narrow=narrow)


def relock_run(params, band, settings, fb_phase=2e-9, fraction=THIRD, ni=32, switch=None):
    source = make_source(params, fraction, ni)
    run = _FracRun(FracLoop(params, settings, source, fb_phase=fb_phase, running=True,
                            band=band, frac_en=True))
    for _ in range(13):
        run.step(band, frac_en=1)
    return settle_by_difference(run, band, settings, source.mean * params.f_ref, switch=switch)


# ------------------------------------------------------------------------------
# Settings and sources
# ------------------------------------------------------------------------------

def test_plan_scales_with_the_corner():
    typ, slow = FracSettings.plan(corner("typ")), FracSettings.plan(corner("slow"))
    assert typ.c3 == pytest.approx(0.5e-12 * corner("typ").c1 / 19.02e-12)
    assert typ.c1x == corner("typ").c1
    assert typ.r3 == pytest.approx(0.362 * 13813.6, rel=1e-5)
    assert slow.r1x == pytest.approx(1.4 * 15453.7, rel=1e-5) and slow.icp_scale == 1 / 8
    assert slow.c3 == pytest.approx(0.5e-12 * 2.10503e-11 / 19.02e-12, rel=1e-5)
    assert (typ.narrow_cycles, typ.slip_threshold, typ.offset_time) == (250, 1.6e-9, 0.68e-9)


@pytest.mark.parametrize("change", [dict(r3=0.0), dict(r1x=-1.0), dict(c3="0.25p"),
                                    dict(icp_scale=2.0),
                                    dict(narrow_cycles=0), dict(narrow_cycles=200.0),
                                    dict(offset_time=math.nan), dict(notes=None)])
def test_garbled_settings_fail(change):
    with pytest.raises(FracError):
        FracSettings.plan(corner("typ"), **change)


def test_garbled_words_and_inputs_fail():
    params = corner("typ")
    with pytest.raises(FracError):
        WordSource(1 << 24, 32)
    with pytest.raises(FracError):
        WordSource(5, 33)
    with pytest.raises(FracError):
        make_source(params, THIRD, 32, spread=0.003)
    loop = FracLoop(params)
    with pytest.raises(FracError):
        loop.cycle(frac_en=2)
    with pytest.raises(FracError):
        loop.cycle(narrow=1, narrow_at=9e-9)
    with pytest.raises(FracError):
        FracLoop(params, source=object())


@pytest.mark.parametrize("ratio", [27, 37, 33.5, True])
def test_a_ratio_outside_the_divider_fails(ratio):
    class Fixed:
        def next_ratio(self, time):
            return ratio

    loop = FracLoop(corner("typ"), source=Fixed(), fb_phase=2e-9, running=True, band=7)
    with pytest.raises(FracError):
        for _ in range(3):
            loop.cycle(band=7, hold=1, frac_en=1)


def test_garbled_parameter_file_fails():
    with pytest.raises(ParameterError):
        frac_lock_time(LoopParameters.from_json("tests/cases/model_garbled.json"), THIRD, 32)


def test_spread_source_searches_at_the_centre_and_steps_after_start():
    word = dsm.join(32, THIRD)
    step = dsm.ssc_step(word)
    source = SpreadSource(THIRD, 32, False, 125e6)
    assert source.word_at(1e-3) == word - 64 * step
    assert source.mean == pytest.approx((word - 64 * step + 0.5) / 2 ** 24, abs=1e-12)
    source.start = 1e-6
    # one cycle of latency, then the profile falls one step every 16 cycles
    assert source.word_at(1e-6 + 16.5 * T) == word - 64 * step
    assert source.word_at(1e-6 + 17.5 * T) == word - 65 * step
    wide = SpreadSource(THIRD, 32, True, 125e6)
    assert wide.word_at(0.0) == word - 128 * step


# ------------------------------------------------------------------------------
# Integer mode
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", CORNERS)
def test_integer_mode_gives_the_event_loops_edges(name):
    params = corner(name)
    loops = [EventLoop(params, fb_phase=2.3e-9), FracLoop(params, source=Refuses(),
                                                          fb_phase=2.3e-9)]
    inputs = ([dict(band=8, amp_fast=1)] * 40 + [dict(band=8, amp_fast=1, div_rst=1)]
              + [dict(band=8, amp_fast=1)] * 60 + [dict(band=7, hold=0, pump_en=1)] * 300)
    for each in inputs:
        plain, frac = (loop.cycle(**each) for loop in loops)
        assert frac.fb_edges == plain.fb_edges
        assert (frac.vctrl, frac.c1, frac.up_width, frac.dn_width, frac.slip) == \
            (plain.vctrl, plain.c1, plain.up_width, plain.dn_width, plain.slip)
        assert frac.node == frac.vctrl and frac.loaded == [32.0] * len(frac.fb_edges)


# ------------------------------------------------------------------------------
# Fractional divider
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fraction, ni", [(3 << 20, 31), (5 << 19, 32)])
def test_each_division_takes_the_ratio_launched_one_edge_before(fraction, ni):
    # held vctrl, so the tank runs at one frequency and every fb period is exact
    params = corner("typ")
    loop = FracLoop(params, source=WordSource(fraction, ni, dither=False), fb_phase=2e-9,
                    running=True, band=8, frac_en=True)
    edges, loaded = [], []
    for k in range(1100):
        out = loop.cycle(band=8, hold=1, frac_en=1)
        edges += [k * T + edge for edge in out.fb_edges]
        loaded += out.loaded
    tank = params.frequency(8, params.vhold)
    launched = [ni] + list(dsm.ratios(fraction, ni, len(edges) - 1, dither=False))
    assert loaded == launched[:len(loaded)]
    assert np.diff(edges) * tank == pytest.approx(launched[:len(edges) - 1], abs=1e-6)

    # a full modulator period after the start-up: the mean ratio is NI.F exactly
    window = launched[64:64 + 1024]
    assert sum(window) * (1 << 24) == 1024 * ((ni << 24) + fraction)
    assert edges[64 + 1024] - edges[64] == pytest.approx(1024 * (ni + fraction / 2 ** 24) / tank,
                                                         rel=1e-12)


def test_restart_counts_first_then_the_modulator_follows():
    params = corner("slow")
    source = WordSource(THIRD, 31)
    loop = FracLoop(params, source=source, fb_phase=3e-9)
    for _ in range(80):
        loop.cycle(band=6, hold=1, frac_en=1)
    for _ in range(2):
        held = loop.cycle(band=6, hold=1, frac_en=1, div_rst=1)
    register = source.modulator.ratio
    out = loop.cycle(band=6, hold=1, frac_en=1)
    tank = held.frequency
    assert out.fb_edges == [pytest.approx(3e-9 + 16 / tank + params.divider_delay, abs=1e-13)]
    assert out.loaded == [register]


# ------------------------------------------------------------------------------
# Pump offset and narrow settings
# ------------------------------------------------------------------------------

def test_narrow_stretch_matches_the_state_equations():
    c2, r1, c1, r3, cv, current = 0.4e-12, 38.7e3, 38e-12, 10e3, 0.82e-12, 18e-6
    tuning = (4.0e9, 282e6, -50e6)
    start = np.array([0.65, 0.6, 0.62])
    stretch = _NarrowStretch(*start, current, c2, r1, c1, r3, cv, tuning, 1.0, 0.0, math.inf, 0.0)
    g1, g3 = 1 / r1, 1 / r3
    system = np.zeros((4, 4))
    system[:3, :3] = [[-(g1 + g3) / c2, g1 / c2, g3 / c2], [g1 / c1, -g1 / c1, 0],
                      [g3 / cv, 0, -g3 / cv]]
    system[0, 3] = current / c2

    def exact(s):
        return (linalg.expm(system * s) @ np.append(start, 1.0))[:3]

    for s in (0.2e-9, 3e-9, 8e-9):
        assert stretch.voltages(s) == pytest.approx(exact(s), abs=1e-12)
        phase, _ = integrate.quad(lambda t: np.polyval(tuning[::-1], exact(t)[2] - 0.6), 0, s,
                                  epsabs=1e-12, epsrel=1e-13)
        assert stretch.phase(s) == pytest.approx(phase, abs=1e-9)


def test_narrow_pump_charge_is_an_eighth():
    params = flat_varactor(corner("typ"))
    settings = FracSettings.plan(params)
    lag = 2.4e-12
    # narrow from the clk_ref edge of the cycle that asks for it
    loop = FracLoop(params, settings, fb_phase=lag, vctrl=0.6, running=True, band=7)
    out = loop.cycle(band=7, hold=0, pump_en=1, narrow=1)
    assert out.narrow
    charge = (params.c2 * (out.node - 0.6) + (params.c1 + settings.c1x) * (out.c1 - 0.6)
              + (settings.c3 + 0.5e-12) * (out.vctrl - 0.6))
    up, down = params.icp_up(0.6), params.icp_dn(0.6)
    expected = (up * (lag + params.reset_pulse) - down * params.reset_pulse) / 8
    assert charge == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("name", CORNERS)
def test_offset_rest_phase_is_the_same_in_both_settings(name):
    params = corner(name)
    band = {"typ": 8, "slow": 6, "fast": 10}[name]
    rests = {}
    for offset in (0.7e-9, 0.35e-9):
        settings = FracSettings.plan(params, offset_time=offset)
        for narrow in (False, True):
            loop = locked(params, band, WordSource(0, 32, dither=False), settings, narrow)
            offsets = []
            for _ in range(500):
                offsets += loop.cycle(band=band, hold=0, pump_en=1, frac_en=1,
                                      narrow=int(narrow)).fb_edges
            rests[offset, narrow] = np.mean(offsets[-100:])
        assert rests[offset, True] == pytest.approx(rests[offset, False], abs=10e-12)
        assert rests[offset, False] == pytest.approx(offset, abs=40e-12)
    assert rests[0.7e-9, True] - rests[0.35e-9, True] == pytest.approx(0.35e-9, abs=10e-12)

    # without frac_en the loop rests at its static phase error
    loop = locked(params, band, WordSource(0, 32, dither=False), FracSettings.plan(params),
                  frac_en=False)
    offsets = []
    for _ in range(300):
        offsets += loop.cycle(band=band, hold=0, pump_en=1).fb_edges
    assert abs(np.mean([edge - T if edge > T / 2 else edge for edge in offsets[-100:]])) < 30e-12


def test_slip_threshold_follows_frac_en():
    params = corner("typ")
    results = {}
    for frac_en in (0, 1):
        loop = FracLoop(params, fb_phase=1.3e-9, running=True, band=7, frac_en=bool(frac_en))
        results[frac_en] = loop.cycle(band=7, hold=0, pump_en=0, frac_en=frac_en).slip
    assert results == {0: True, 1: False}


# ------------------------------------------------------------------------------
# Switch to the narrow settings
# ------------------------------------------------------------------------------

def test_switch_at_its_count_is_hitless():
    params = corner("typ")
    settings = FracSettings.plan(params)
    result = relock_run(params, 7, settings, switch=(settings.narrow_cycles, 0.0))
    assert result.switch == pytest.approx(result.closure + settings.narrow_cycles * T)
    assert result.step < 20e-12
    assert 0 < result.time < 3e-6


@pytest.mark.parametrize("delay", [0.9e-9, 3e-9])
def test_switch_after_the_pulse_of_its_cycle_steps_further(delay):
    # the cycle's pulse then lands on the narrow filter at the full current
    params = corner("typ")
    settings = FracSettings.plan(params)
    on_time = relock_run(params, 7, settings, switch=(settings.narrow_cycles, 0.0))
    late = relock_run(params, 7, settings, switch=(settings.narrow_cycles, delay))
    assert late.step > 20e-12 > on_time.step


def test_precharge_error_moves_the_phase_in_proportion():
    params = corner("typ")
    settings = [FracSettings.plan(params, precharge_error=error) for error in (0.0025, 0.005)]
    steps = [relock_run(params, 7, each, switch=(each.narrow_cycles, 0.0)).step
             for each in settings]
    assert 20e-12 < steps[1] < 80e-12
    assert steps[0] / steps[1] == pytest.approx(0.5, abs=0.05)


def test_settling_needs_every_edge_of_the_run_and_a_hold_window():
    params = corner("typ")
    settings = FracSettings.plan(params)
    run = _FracRun(FracLoop(params, fb_phase=2e-9, running=True, band=7, frac_en=True))
    run.step(7, frac_en=1)
    with pytest.raises(ModelError):
        settle_by_difference(run, 7, settings, 4.04e9, cycles=500)
    run.fbs = run.fbs[1:]
    with pytest.raises(ModelError):
        settle_by_difference(run, 7, settings, 4.04e9)


# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", CORNERS)
def test_cold_start_settles_against_the_locked_run(name):
    params = corner(name)
    result = frac_lock_time(params, THIRD, 32, fb_phases=[3e-9])
    assert 4.5e-6 < result.time < 9e-6
    assert result.band in range(16)
    assert 10 < result.jitter_rms < result.jitter_peak < 1000


def test_locked_run_with_a_whole_ratio_has_no_period_error():
    params = corner("typ")
    settings = FracSettings.plan(params)
    source = WordSource(0, 32, dither=False)
    run = _FracRun(FracLoop(params, settings, source, fb_phase=2e-9, running=True, band=8,
                            frac_en=True))
    for _ in range(13):
        run.step(8, frac_en=1)
    result = settle_by_difference(run, 8, settings, 32 * params.f_ref)
    assert result.jitter_peak < 1.0 and np.isfinite(result.time)


def test_worst_is_taken_in_either_order():
    def settled(lock, step, rms):
        return Settled(time=lock, closure=0.0, switch=0.0, step=step, difference=None,
                       jitter_rms=rms, jitter_peak=2 * rms)

    first, second = settled(6e-6, 3e-12, 40.0), settled(7e-6, 2e-12, 50.0)
    for results, phases in (([first, second], [0.0, 1e-9]), ([second, first], [1e-9, 0.0])):
        worst = _collect(results, [7, 8] if results[0] is first else [8, 7], phases)
        assert (worst.time, worst.band, worst.fb_phase) == (7e-6, 8, 1e-9)
        assert (worst.step, worst.jitter_rms, worst.jitter_peak) == (3e-12, 50.0, 100.0)

    # a phase that never settles has no step or jitter, but sets the time
    never = settled(math.inf, math.nan, math.nan)
    for results in ([never, first], [first, never]):
        worst = _collect(results, [7, 7], [0.0, 1e-9])
        assert worst.time == math.inf and worst.step == 3e-12 and worst.jitter_rms == 40.0


def test_spread_sweep_spans_the_spread_over_the_tuning_slope():
    params = corner("typ")
    sweep = spread_sweep(params, 7, THIRD, 32, 0.0025)
    centre = (32 + THIRD / 2 ** 24) * (1 - 0.00125) * params.f_ref
    assert sweep.vlock == pytest.approx(lock_voltage(params, 7, centre), abs=2e-4)
    span = 0.0025 * centre / params.kv(7, sweep.vlock)
    assert sweep.highest - sweep.lowest == pytest.approx(span, rel=0.15)
    assert sweep.lowest < sweep.vlock < sweep.highest and sweep.slips == 0


def test_relock_names_its_band():
    with pytest.raises(FracError):
        frac_relock_time(corner("typ"), 16, THIRD, 32, fb_phases=[0.0])


# ------------------------------------------------------------------------------
# Speed
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("narrow", [False, True])
def test_a_cycle_takes_well_under_a_millisecond(narrow):
    params = corner("slow")
    loop = locked(params, 6, WordSource(THIRD, 32), FracSettings.plan(params), narrow)
    begin = time.process_time()
    for _ in range(1000):
        loop.cycle(band=6, hold=0, pump_en=1, frac_en=1, narrow=int(narrow))
    assert (time.process_time() - begin) / 1000 < 0.5e-3

