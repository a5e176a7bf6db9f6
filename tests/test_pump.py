# ==============================================================================
# test_pump.py           pump bench measurements on known signals
# ==============================================================================
import os
import re
import subprocess
import sys

import numpy as np
import pytest

import pump
from measure.waveform import MeasurementError

PERIOD = 8e-9
EDGES = 2e-9 + PERIOD * np.arange(5)


# ------------------------------------------------------------------------------
# Charge a cycle
# ------------------------------------------------------------------------------

def pulse_train(width, amplitude, step=1e-12):
    """A current pulse of width and amplitude starting at every reference edge."""
    time = np.arange(0, EDGES[-1] + PERIOD, step)
    current = np.zeros_like(time)
    for edge in EDGES:
        current[(time >= edge) & (time < edge + width)] = amplitude
    return time, current


def test_cycle_charge_of_a_known_pulse():
    time, current = pulse_train(50e-12, 100e-6)
    charges = pump.cycle_charges(time, current, EDGES, (1, 2, 3))
    assert np.allclose(charges, 5e-15, rtol=0.01)


def test_cycle_charge_keeps_the_sign_of_a_sink():
    time, current = pulse_train(20e-12, -150e-6)
    assert pump.cycle_charges(time, current, EDGES, (2,))[0] == pytest.approx(-3e-15, rel=0.02)


def test_cycle_charge_outside_the_waveform_fails():
    time, current = pulse_train(50e-12, 100e-6)
    keep = time < EDGES[-1] + 1e-9
    time, current = time[keep], current[keep]
    with pytest.raises(MeasurementError):
        pump.cycle_charges(time, current, EDGES, (4,))
    with pytest.raises(MeasurementError):
        pump.cycle_charges(time, current, EDGES, (7,))


# ------------------------------------------------------------------------------
# Zero-charge offset and gain
# ------------------------------------------------------------------------------

def test_zero_of_a_pump_with_an_offset():
    offsets = np.array([-40e-12, 0.0, 40e-12])
    charges = 150e-6 * (offsets - 4e-12)
    zero, slope = pump.zero_charge_offset(offsets, charges)
    assert zero == pytest.approx(4e-12, abs=1e-15)
    assert slope == pytest.approx(150e-6, rel=1e-9)


def test_zero_keeps_its_sign_when_fb_must_lead():
    offsets = np.array([-10e-12, 10e-12])
    zero, _ = pump.zero_charge_offset(offsets, 150e-6 * (offsets + 7e-12))
    assert zero == pytest.approx(-7e-12, abs=1e-15)


def test_zero_of_points_in_either_order():
    offsets = np.array([20e-12, -20e-12, 0.0])
    charges = 150e-6 * (offsets - 3e-12)
    forward, _ = pump.zero_charge_offset(offsets, charges)
    backward, _ = pump.zero_charge_offset(offsets[::-1], charges[::-1])
    assert forward == pytest.approx(3e-12, abs=1e-15)
    assert backward == pytest.approx(forward, abs=1e-18)


def test_zero_of_a_pump_of_the_wrong_sign_fails():
    offsets = np.array([-40e-12, 40e-12])
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset(offsets, -150e-6 * offsets)


@pytest.mark.parametrize("offsets, charges", [
    ([0.0], [1e-15]),
    ([1e-12, 1e-12], [0.0, 1e-15]),
    ([0.0, 1e-12], [0.0]),
    ([0.0, 1e-12], [0.0, float("nan")]),
])
def test_zero_of_unusable_points_fails(offsets, charges):
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset(offsets, charges)


def test_gain_ratio_of_a_full_gain_and_of_a_dead_zone():
    offsets = np.array([-10e-12, 10e-12])
    assert pump.gain_ratio(offsets, 150e-6 * offsets, 150e-6) == pytest.approx(1.0)
    assert pump.gain_ratio(offsets, 60e-6 * offsets, 150e-6) == pytest.approx(0.4)


def test_gain_ratio_without_a_pump_current_fails():
    with pytest.raises(MeasurementError):
        pump.gain_ratio([-10e-12, 10e-12], [-1e-15, 1e-15], 0.0)


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

def test_mismatch_sign_follows_the_larger_current():
    assert pump.mismatch_pct(151e-6, 149e-6) == pytest.approx(4 / 3, rel=1e-9)
    assert pump.mismatch_pct(149e-6, 151e-6) == pytest.approx(-4 / 3, rel=1e-9)


@pytest.mark.parametrize("up, down", [(0.0, 150e-6), (150e-6, -150e-6)])
def test_mismatch_of_a_dead_side_fails(up, down):
    with pytest.raises(MeasurementError):
        pump.mismatch_pct(up, down)


# ------------------------------------------------------------------------------
# Ripple
# ------------------------------------------------------------------------------

def test_ripple_of_a_known_tone():
    time = np.arange(0, 40e-9, 2e-12)
    vctrl = 0.6 + 2e-3 * np.sin(2 * np.pi * 125e6 * time + 0.3) + 1e-3 * np.sin(
        2 * np.pi * 250e6 * time)
    pp, h1 = pump.ripple(time, vctrl, 20e-9, PERIOD)
    assert h1 == pytest.approx(2e-3, rel=0.01)
    assert 4e-3 < pp < 6e-3


def test_ripple_of_a_second_harmonic_alone_has_no_fundamental():
    time = np.arange(0, 40e-9, 2e-12)
    _, h1 = pump.ripple(time, 0.6 + 1e-3 * np.sin(2 * np.pi * 250e6 * time), 20e-9, PERIOD)
    assert h1 < 1e-5


def test_ripple_past_the_waveform_fails():
    time = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(MeasurementError):
        pump.ripple(time, np.zeros_like(time), 5e-9, PERIOD)


# ------------------------------------------------------------------------------
# Slip flag
# ------------------------------------------------------------------------------

def test_pulse_widths_of_known_pulses():
    time = np.arange(0, 40e-9, 1e-12)
    values = np.zeros_like(time)
    for start, width in ((2e-9, 200e-12), (10e-9, 1.2e-9), (18e-9, 450e-12)):
        values[(time >= start) & (time < start + width)] = 1.2
    widths = pump.pulse_widths(time, values, 0.6, [(1e-9, 7e-9), (9e-9, 15e-9), (17e-9, 23e-9)])
    assert np.allclose(widths, [200e-12, 1.2e-9, 450e-12], atol=2e-12)


def test_missing_or_unfinished_pulse_fails():
    time = np.arange(0, 20e-9, 1e-12)
    values = np.where((time >= 2e-9) & (time < 12e-9), 1.2, 0.0)
    with pytest.raises(MeasurementError):
        pump.pulse_widths(time, values, 0.6, [(14e-9, 18e-9)])
    with pytest.raises(MeasurementError):
        pump.pulse_widths(time, values, 0.6, [(1e-9, 7e-9)])


def test_slip_threshold_between_the_last_clear_and_the_first_set():
    widths = np.arange(3, 19) * 0.1e-9 + 0.17e-9
    flags = widths > 1.0e-9
    assert pump.slip_threshold(widths, flags) == pytest.approx(1.02e-9, abs=1e-15)
    order = np.random.default_rng(3).permutation(len(widths))
    assert pump.slip_threshold(widths[order], flags[order]) == pytest.approx(1.02e-9, abs=1e-15)


@pytest.mark.parametrize("flags", [
    [0, 0, 0, 0],
    [1, 1, 1, 1],
    [0, 1, 0, 1],
])
def test_slip_threshold_of_a_flag_that_never_or_always_sets_or_wavers_fails(flags):
    with pytest.raises(MeasurementError):
        pump.slip_threshold([0.5e-9, 0.8e-9, 1.1e-9, 1.4e-9], np.array(flags, dtype=bool))


# ------------------------------------------------------------------------------
# Decks and refusals
# ------------------------------------------------------------------------------

def kit_devices(text):
    return [line.split()[-1] + " " + line.split()[0] for line in text.splitlines()
            if re.match(r"x\w+\s", line) and "sg13_lv" in line]


def test_every_run_places_the_same_devices_in_the_same_order():
    base = dict(netlist="cells.spice", cvar=0.57e-12, stop=26e-9, vforce=0.6, rforce="1m")
    decks = [pump.deck(ref=pump.clock(2e-9), fb=pump.clock(2.01e-9), **base),
             pump.deck(ref=pump.clock(2e-9), fb=pump.clock(None), step=pump.HELD_STEP, **base),
             pump.deck(ref=pump.clock(2e-9), fb="pwl(0 0 1n 1.2)", clear="pulse(0 1.2 7n)",
                       step=pump.SLIP_STEP, **base)]
    devices = [kit_devices(text) for text in decks]
    assert devices[0] and devices[0] == devices[1] == devices[2]


def test_clock_held_low_and_running():
    assert pump.clock(None) == "0"
    assert pump.clock(2e-9).startswith("pulse(0 {vdd} 2.000000e-09")


def test_bench_refuses_to_run_outside_signoff():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/pump.py"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
