# ==============================================================================
# test_model_event.py    event-driven loop: edges, pfd, hold and lock
# ==============================================================================
import dataclasses
import math
import time

import pytest

from model.event import EventLoop
from tests.cases.model_first_cut import first_cut

T = 8e-9


def flat_varactor(params):
    """The same table with cvar constant in vctrl, so that charge is exactly C v."""
    bands = [dict(band, cvar=[0.5e-12] * 3) for band in params.bands]
    return dataclasses.replace(params, bands=bands)


# ------------------------------------------------------------------------------
# Bias, divider and restart
# ------------------------------------------------------------------------------

def test_first_fb_edge_after_bias_start():
    params = first_cut("typ")
    loop = EventLoop(params, fb_phase=1.5e-9)
    edges = []
    for k in range(70):
        out = loop.cycle(enable=1, band=7, hold=1)
        edges += [k * T + edge for edge in out.fb_edges]
    # bias 0.5 us, fb_phase, one 1 GHz edge (4 tank cycles at 4.0 GHz), divider delay
    assert edges[0] == pytest.approx(0.5e-6 + 1.5e-9 + 1e-9 + 0.7e-9, abs=1e-15)
    assert all(edge > 0.5e-6 for edge in edges)


def test_no_fb_edge_while_disabled():
    loop = EventLoop(first_cut("typ"))
    for _ in range(100):
        out = loop.cycle(enable=0, band=7, hold=1)
        assert out.fb_edges == [] and out.frequency == 0.0


def test_restart_places_the_first_edge():
    params = first_cut("slow")
    loop = EventLoop(params, fb_phase=3e-9)
    for _ in range(80):
        loop.cycle(enable=1, band=6, hold=1)
    held = [loop.cycle(enable=1, band=6, hold=1, div_rst=1) for _ in range(3)]
    assert held[1].fb_edges == [] and held[2].fb_edges == []
    release = loop.time
    out = loop.cycle(enable=1, band=6, hold=1)
    tank = params.frequency(6, params.vhold)
    expected = 3e-9 + 4 / tank + 0.98e-9
    assert out.fb_edges == [pytest.approx(expected, abs=1e-15)]
    assert release == pytest.approx(83 * T)


def test_fb_period_in_hold_follows_the_band_and_a_disturbance():
    params = first_cut("typ").shifted(1.001)
    loop = EventLoop(params)
    edges = []
    for k in range(120):
        out = loop.cycle(enable=1, band=7, hold=1)
        if k == 90:
            loop.disturb(0.998)
        edges += [k * T + edge for edge in out.fb_edges]
    before = [b - a for a, b in zip(edges, edges[1:]) if b < 90 * T]
    after = [b - a for a, b in zip(edges, edges[1:]) if a > 91 * T]
    assert before[-1] == pytest.approx(32 / (4.0e9 * 1.001), rel=1e-12)
    assert after[-1] == pytest.approx(32 / (4.0e9 * 1.001 * 0.998), rel=1e-12)


# ------------------------------------------------------------------------------
# Pfd and pump
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lag", [300e-12, -300e-12])
def test_pfd_widths_and_correction_sign(lag):
    params = first_cut("typ")
    loop = EventLoop(params, fb_phase=lag, vctrl=0.6, running=True, band=7)
    out = loop.cycle(enable=1, band=7, hold=0, pump_en=1)
    reset = params.reset_pulse
    assert out.up_width == pytest.approx(max(lag, 0) + reset, abs=1e-15)
    assert out.dn_width == pytest.approx(max(-lag, 0) + reset, abs=1e-15)
    # fb lagging pumps vctrl up, which raises the frequency
    assert (out.vctrl - 0.6) * lag > 0
    assert not out.slip


def test_pump_charge_is_exact():
    params = flat_varactor(first_cut("typ"))
    lag = 2.4e-12
    loop = EventLoop(params, fb_phase=lag, vctrl=0.6, running=True, band=7)
    out = loop.cycle(enable=1, band=7, hold=0, pump_en=1)
    c2 = params.c2 + 0.5e-12
    charge = c2 * (out.vctrl - 0.6) + params.c1 * (out.c1 - 0.6)
    assert charge == pytest.approx(147e-6 * lag, rel=1e-6)


def test_slip_flag_on_a_long_pulse_only():
    params = first_cut("typ")
    long = EventLoop(params, fb_phase=1.5e-9, running=True, band=7)
    short = EventLoop(params, fb_phase=0.5e-9, running=True, band=7)
    assert long.cycle(enable=1, band=7, hold=0, pump_en=0).slip
    assert not short.cycle(enable=1, band=7, hold=0, pump_en=0).slip


@pytest.mark.parametrize("lag", [500e-12, -500e-12])
def test_loop_locks_from_a_phase_step(lag):
    params = first_cut("fast")
    loop = EventLoop(params, fb_phase=lag, running=True, band=8, vctrl=params.vhold)
    offsets = []
    for _ in range(600):
        out = loop.cycle(enable=1, band=8, hold=0, pump_en=1)
        offsets += [edge if edge < T / 2 else edge - T for edge in out.fb_edges]
    assert abs(offsets[5]) < abs(lag)
    assert abs(offsets[-1]) < 0.1e-12
    assert out.vctrl == pytest.approx(params.vhold, abs=1e-4)


# ------------------------------------------------------------------------------
# Hold, window comparator and a railed loop
# ------------------------------------------------------------------------------

def test_hold_keeps_vctrl_and_c1_at_vhold():
    params = first_cut("slow")
    loop = EventLoop(params, fb_phase=2e-9, vctrl=0.8, c1=0.3, running=True, band=6)
    for _ in range(200):
        out = loop.cycle(enable=1, band=6, hold=1, pump_en=1)
        assert out.vctrl == params.vhold and out.c1 == params.vhold
    assert out.up_width > 0


@pytest.mark.parametrize("band, low", [(0, True), (15, False)])
def test_railed_loop_stays_in_the_supply(band, low):
    # band 0 is far too fast and band 15 too slow for 4.0 GHz here
    params = first_cut("typ").shifted(1.05)
    loop = EventLoop(params, vctrl=0.6, running=True, band=band, fb_phase=0.0)
    for _ in range(400):
        out = loop.cycle(enable=1, band=band, hold=0, pump_en=1)
    assert (out.vlow, out.vhigh) == (low, not low)
    assert 0.0 <= out.vctrl <= params.vdd


def test_window_comparator_high_side():
    params = first_cut("typ")
    loop = EventLoop(params, vctrl=0.9, running=True, band=7)
    out = loop.cycle(enable=1, band=7, hold=0, pump_en=0)
    assert out.vhigh and not out.vlow


# ------------------------------------------------------------------------------
# Speed
# ------------------------------------------------------------------------------

def test_a_closed_loop_cycle_takes_well_under_a_millisecond():
    params = first_cut("slow")
    loop = EventLoop(params, fb_phase=1e-9, running=True, band=6)
    begin = time.process_time()
    for _ in range(2000):
        loop.cycle(enable=1, band=6, hold=0, pump_en=1)
    assert (time.process_time() - begin) / 2000 < 0.5e-3


# ------------------------------------------------------------------------------
# Amplitude state
# ------------------------------------------------------------------------------

def pushed(params, pushing=30e6, start=-0.2, fast=40e-9, narrow=8e-6):
    return dataclasses.replace(params, amp_pushing=pushing, amp_start=start,
                               amp_tau_fast=fast, amp_tau_narrow=narrow)


def tank_edges(frequency, pushing, amplitude, tau, remaining, n_div, count):
    """Times at which f t + pushing amplitude tau (1 - exp(-t / tau)) reaches
    remaining, remaining + n_div and so on."""
    from scipy.optimize import brentq

    def phase(t):
        return frequency * t + pushing * amplitude * tau * -math.expm1(-t / tau)

    targets = [remaining + k * n_div for k in range(count)]
    return [brentq(lambda t, target=target: phase(t) - target, 0, 2 * target / frequency,
                   xtol=1e-18) for target in targets]


@pytest.mark.parametrize("vctrl", [0.6, 0.1])
def test_amplitude_decays_and_its_phase_moves_the_edges_exactly(vctrl):
    # vctrl 0.1 V lies where the tuning curve is held flat, which takes the quadrature
    params = pushed(first_cut("typ"), pushing=-80e6, fast=30e-9, narrow=60e-9)
    band, phase, amplitude = 7, 1.5e-9, 0.3
    loop = EventLoop(params, fb_phase=phase, vctrl=vctrl, running=True, band=band,
                     amplitude=amplitude)
    edges = []
    for k in range(40):
        out = loop.cycle(enable=1, band=band, hold=int(vctrl == 0.6), pump_en=0, amp_fast=0)
        edges += [k * T + edge for edge in out.fb_edges]
        decayed = amplitude * math.exp(-(k + 1) * T / 60e-9)
        assert out.amplitude == pytest.approx(decayed, rel=1e-12)
        tuned = params.frequency(band, vctrl)
        assert out.frequency == pytest.approx(tuned - 80e6 * decayed, rel=1e-15)

    tank = params.frequency(band, vctrl)
    remaining = tank * (phase - params.divider_delay)
    expected = tank_edges(tank, -80e6, amplitude, 60e-9, remaining, params.n_div, len(edges))
    assert edges == pytest.approx([t + params.divider_delay for t in expected], abs=1e-15)
    unpushed = tank_edges(tank, 0.0, amplitude, 60e-9, remaining, params.n_div, len(edges))
    assert expected[-1] - unpushed[-1] > 1e-12


def test_time_constant_follows_amp_fast_cycle_by_cycle():
    params = pushed(first_cut("slow"), fast=50e-9, narrow=2e-6)
    loop = EventLoop(params, running=True, band=6, amplitude=0.5)
    expected = 0.5
    for k, fast in enumerate([1] * 10 + [0] * 20 + [1] * 5 + [0] * 3):
        out = loop.cycle(enable=1, band=6, hold=1, amp_fast=fast)
        # boosted, the swing relaxes to the boosted rest, amp_start from the narrow rest
        target = params.amp_start if fast else 0.0
        expected = target + (expected - target) * math.exp(-T / (50e-9 if fast else 2e-6))
        assert out.amplitude == pytest.approx(expected, rel=1e-12), k


def test_amplitude_starts_at_amp_start_with_the_oscillator():
    params = pushed(first_cut("typ"), start=-0.4, fast=100e-9)
    loop = EventLoop(params, fb_phase=1.5e-9)
    for cycle in range(2):
        for _ in range(100):
            out = loop.cycle(enable=1, band=7, hold=1, amp_fast=1)
        assert out.amplitude == pytest.approx(-0.4, rel=1e-12)
        tuned = params.frequency(7, params.vhold)
        assert out.frequency == pytest.approx(tuned + 30e6 * out.amplitude, rel=1e-15)

        # amp_fast low hands the swing to the narrow loop, which takes it to its rest
        for k in range(20):
            out = loop.cycle(enable=1, band=7, hold=1, amp_fast=0)
        assert out.amplitude == pytest.approx(-0.4 * math.exp(-20 * T / 8e-6), rel=1e-12)

        # enable low stops the oscillator, and its next start begins at amp_start again
        for _ in range(3):
            assert loop.cycle(enable=0, band=7, hold=1).frequency == 0.0


def test_first_fb_edge_moves_with_the_start_amplitude():
    plain = first_cut("typ")
    params = pushed(plain, pushing=200e6, start=-0.5, fast=1e-6)
    edges = {}
    for name, case in (("plain", plain), ("pushed", params)):
        loop = EventLoop(case, fb_phase=1.5e-9)
        found = []
        for k in range(70):
            found += [k * T + edge for edge in loop.cycle(enable=1, band=7, hold=1,
                                                            amp_fast=1).fb_edges]
        edges[name] = found[0]
    # four tank cycles, 100 MHz slower while the swing has barely moved
    tank = plain.frequency(7, plain.vhold)
    assert edges["pushed"] - edges["plain"] == pytest.approx(4 / (tank - 100e6) - 4 / tank,
                                                             rel=1e-3)


# ------------------------------------------------------------------------------
# Parameters without the start-up
# ------------------------------------------------------------------------------

def without_startup(params):
    return dataclasses.replace(params, bias_start=None, amp_start=None, amp_tau_fast=None,
                               amp_tau_narrow=None, amp_pushing=None)


def test_running_loop_without_the_start_up_matches_one_at_its_narrow_rest():
    params = first_cut("typ")
    runs = [EventLoop(each, fb_phase=0.3e-9, vctrl=0.6, running=True, band=8)
            for each in (params, without_startup(params))]
    for _ in range(40):
        with_startup, without = (run.cycle(enable=1, band=8, hold=0, pump_en=1) for run in runs)
        assert without.vctrl == pytest.approx(with_startup.vctrl, abs=1e-12)
        assert without.fb_edges == pytest.approx(with_startup.fb_edges, abs=1e-15)
        assert without.amplitude == 0.0


def test_start_from_enable_or_boost_without_the_start_up_fails():
    params = without_startup(first_cut("typ"))
    with pytest.raises(ValueError):
        EventLoop(params).cycle(enable=1, band=8, hold=1)
    running = EventLoop(params, fb_phase=0.3e-9, vctrl=0.6, running=True, band=8)
    with pytest.raises(ValueError):
        running.cycle(enable=1, band=8, hold=0, pump_en=1, amp_fast=1)
    with pytest.raises(ValueError):
        EventLoop(params, fb_phase=0.3e-9, vctrl=0.6, running=True, band=8, amplitude=0.01)
