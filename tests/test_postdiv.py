# ==============================================================================
# test_postdiv.py        post-divider bench measurements on known signals
# ==============================================================================
import types

import numpy as np
import pytest

import postdiv
from measure.waveform import MeasurementError

VDD = 1.2
STEP = 1e-12
RAMP = 20e-12


# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

def square(time, edges, start_high=False):
    """A signal of 0 and VDD whose mid-level crossings fall at edges, with linear ramps."""
    level = np.full_like(time, VDD if start_high else 0.0)
    high = start_high
    for edge in edges:
        ramp = np.clip((time - edge) / RAMP + 0.5, 0, 1)
        level = level + (-ramp if high else ramp) * VDD
        high = not high
    return level


def clock_edges(start, stop, period, high):
    """Rise and fall times of a clock high for high of each period, alternating."""
    found = []
    for rise in np.arange(start, stop - period / 2, period):
        found += [rise, rise + high]
    return found


def run_of(segments, changes, pins, stop):
    """clk_out from segments [(start, stop, period, high)], gaps low, select pins switched at
    changes [(time, code)] from pins (the code at the start)."""
    time = np.arange(0, stop, STEP)
    edges = []
    for first, last, period, high in segments:
        edges += clock_edges(first, last, period, high)
    out = square(time, edges)
    bits = []
    for bit in (0, 1):
        flips, level = [], pins >> bit & 1
        for at, code in changes:
            if (code >> bit & 1) != level:
                flips.append(at)
                level = code >> bit & 1
        bits.append(square(time, flips, bool(pins >> bit & 1)))
    return time, out, bits[0], bits[1]


def two_settings(pulse=None, period_two=1000e-12):
    """Divide by 1 from 1 ns, a change to 01 at 10 ns, all off, divide by 2 from 14 ns."""
    segments = [(1e-9, 12e-9, 500e-12, 250e-12), (14e-9, 30e-9, period_two, 0.5 * period_two)]
    time, out, sel0, sel1 = run_of(segments, [(10e-9, 0b01)], 0b00, 30e-9)
    if pulse is not None:
        start, width = pulse
        out = np.maximum(out, square(time, [start, start + width]))
    return time, out, sel0, sel1


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def test_codes_the_postdiv_can_see():
    assert postdiv.visible_codes() == [0b00, 0b01, 0b11]


def test_sequence_takes_every_ordered_change_once():
    sequence = postdiv.change_sequence([0b00, 0b01, 0b11])
    steps = list(zip(sequence[:-1], sequence[1:]))
    assert sorted(steps) == sorted(postdiv.ordered_pairs([0b00, 0b01, 0b11]))
    assert sequence[0] == sequence[-1] == 0b00


def test_sequence_needs_two_distinct_codes():
    with pytest.raises(ValueError):
        postdiv.change_sequence([0b01])
    with pytest.raises(ValueError):
        postdiv.change_sequence([0b01, 0b01])


# ------------------------------------------------------------------------------
# Edges and pins
# ------------------------------------------------------------------------------

def test_edges_of_a_known_clock():
    time = np.arange(0, 3e-9, STEP)
    truth = clock_edges(0.3e-9, 3e-9, 500e-12, 200e-12)
    times, signs = postdiv.edges(time, square(time, truth), VDD / 2)
    assert np.allclose(times, truth, atol=0.1e-12)
    assert list(signs[:4]) == [1, -1, 1, -1]


def test_pin_changes_group_skewed_pins_into_one_change():
    time = np.arange(0, 20e-9, STEP)
    sel0 = square(time, [5e-9, 15e-9])
    sel1 = square(time, [5.25e-9])
    initial, changes = postdiv.pin_changes(time, sel0, sel1, VDD / 2)
    assert initial == 0b00
    assert [(round(c.time * 1e12), c.old, c.new) for c in changes] == \
        [(5000, 0b00, 0b11), (15000, 0b11, 0b10)]


def test_pin_pulse_that_returns_fails():
    time = np.arange(0, 10e-9, STEP)
    sel0 = square(time, [5e-9, 5.3e-9])
    with pytest.raises(MeasurementError):
        postdiv.pin_changes(time, sel0, np.zeros_like(time), VDD / 2)


# ------------------------------------------------------------------------------
# Windows and changes
# ------------------------------------------------------------------------------

def test_clean_change_passes_with_known_figures():
    time, out, sel0, sel1 = two_settings()
    windows, results = postdiv.analyse(time, out, sel0, sel1, VDD)
    old, new = windows
    assert new.latency == pytest.approx(4e-9, abs=1e-12)
    assert new.period_min == pytest.approx(1000e-12, abs=1e-12)
    assert new.duty == pytest.approx(0.5, abs=0.002)
    assert old.pulse_min == pytest.approx(250e-12, abs=1e-12)
    (change,) = results
    assert change.limit == pytest.approx(0.95 * 250e-12, abs=1e-12)
    assert change.ok and old.ok and new.ok


def test_duty_is_high_time_over_period():
    time = np.arange(0, 12e-9, STEP)
    out = square(time, clock_edges(1e-9, 12e-9, 1000e-12, 400e-12))
    window = postdiv.Window(0b01, 0.0, 12e-9)
    postdiv.steady_window(*postdiv.edges(time, out, VDD / 2), window)
    assert window.duty == pytest.approx(0.40, abs=0.002)
    assert min(window.highs) == pytest.approx(400e-12, abs=1e-12)
    assert min(window.lows) == pytest.approx(600e-12, abs=1e-12)


def test_glitch_across_a_change_fails_against_the_steady_pulses():
    time, out, sel0, sel1 = two_settings(pulse=(12.6e-9, 120e-12))
    windows, results = postdiv.analyse(time, out, sel0, sel1, VDD)
    (change,) = results
    assert change.pulse_min == pytest.approx(120e-12, abs=1e-12)
    assert change.limit == pytest.approx(0.95 * 250e-12, abs=1e-12)
    assert not change.ok
    assert postdiv.figures(windows, results)["postdiv_changes"] == 1


def test_glitch_in_the_new_window_moves_its_start_past_it():
    time, out, sel0, sel1 = two_settings(pulse=(16.6e-9, 120e-12))
    windows, results = postdiv.analyse(time, out, sel0, sel1, VDD)
    assert windows[1].start > 16.7e-9
    assert windows[1].pulse_min == pytest.approx(500e-12, abs=1e-12)
    assert not results[0].ok


def test_short_steady_period_fails_the_window():
    time, out, sel0, sel1 = two_settings(period_two=960e-12)
    windows, results = postdiv.analyse(time, out, sel0, sel1, VDD)
    assert not windows[1].ok
    assert not results[0].ok


def test_stuck_output_leaves_no_window_and_fails():
    time, _, sel0, sel1 = two_settings()
    out = np.zeros_like(time)
    windows, results = postdiv.analyse(time, out, sel0, sel1, VDD)
    with pytest.raises(MeasurementError):
        postdiv.figures(windows, results)


def test_missing_change_fails():
    time, out, sel0, sel1 = two_settings()
    windows, results = postdiv.analyse(time, out, sel0, sel1, VDD)
    with pytest.raises(MeasurementError):
        postdiv.figures(windows, results, [(0b00, 0b01), (0b01, 0b00)])


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        postdiv.measure_file(str(tmp_path / "none.txt"))
    path = tmp_path / "postdiv.txt"
    path.write_text("time v(clk_out) v(sel0)\n0 0 0\n1e-12 0 0\n")
    with pytest.raises(MeasurementError):
        postdiv.measure_file(str(path))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_select_source_ramps_only_where_the_bit_changes():
    line = postdiv.select_source("sel1", [1e-9, 2e-9, 3e-9], [1, 1, 0])
    assert line == ("vsel1 sel1src 0 pwl(0 0 1.0000e-09 0 1.0400e-09 {vdd} "
                    "3.0000e-09 {vdd} 3.0400e-09 0)")


def test_deck_changes_every_segment_in_order():
    sequence = postdiv.change_sequence(postdiv.visible_codes())
    text = postdiv.deck("/cells.spice", sequence)
    assert ".include /cells.spice" in text
    first = postdiv.FIRST_CHANGE
    second = first + postdiv.segment(sequence[1])
    assert f"{first:.4e} 0 {first + 40e-12:.4e} {{vdd}}" in text
    assert f"{second:.4e} {{vdd}} {second + 40e-12:.4e} 0" in text


@pytest.mark.parametrize("duties, worst", [((0.48, 0.55), 55.0), ((0.43, 0.55), 43.0),
                                           ((0.55, 0.43), 43.0)])
def test_duty_figure_is_the_window_farthest_from_half(duties, worst):
    windows = [types.SimpleNamespace(found=True, ok=True, duty=duty, code=0b00,
                                     period_min=500e-12, pulse_min=240e-12, frequency=2e9,
                                     current=None)
               for duty in duties]
    change = types.SimpleNamespace(ok=True, pulse_min=240e-12, limit=236e-12,
                                   old=windows[0], new=types.SimpleNamespace(latency=6e-9,
                                                                             code=0b01))
    change.old.code = 0b00
    found = postdiv.figures(windows, [change])
    assert found["postdiv_duty_pct"] == pytest.approx(worst)
