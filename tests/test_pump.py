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


@pytest.mark.parametrize("mux", [False, True])
def test_every_run_places_the_same_devices_in_the_same_order(mux):
    base = dict(netlist="cells.spice", cvar=0.57e-12, stop=26e-9, vforce=0.6, rforce="1m",
                mux=mux)
    decks = [pump.deck(ref=pump.clock(2e-9), fb=pump.clock(2.01e-9), **base),
             pump.deck(ref=pump.clock(2e-9), fb=pump.clock(None), step=pump.HELD_STEP, **base),
             pump.deck(ref=pump.clock(2e-9), fb="pwl(0 0 1n 1.2)", clear="pulse(0 1.2 7n)",
                       step=pump.SLIP_STEP, **base)]
    devices = [kit_devices(text) for text in decks]
    assert devices[0] and devices[0] == devices[1] == devices[2]


def instances(text, cell):
    return [line.split()[1:-1] for line in text.splitlines()
            if line.startswith("x") and line.split()[-1] == cell]


def instance(text, cell):
    found = instances(text, cell)
    assert len(found) == 1, f"{len(found)} instances of {cell}"
    return found[0]


def test_fbmux_stands_between_the_drivers_and_the_pfd_in_integer_mode():
    text = pump.deck("cells.spice", 0.57e-12, 26e-9, pump.clock(2e-9), pump.clock(2e-9), 0.6,
                     "1m", mux=True)
    fbi, fbf, ref, frac_en, div_rst, fb, refd = instance(text, "fbmux")[:7]
    assert (fbi, ref) == ("fb", "ref")
    assert instance(text, "pfd")[:2] == [refd, fb]
    for node in (fbf, frac_en, div_rst):
        assert f"v{node} {node}_drv 0 0\n" in text
    assert sorted(ports[1] for ports in instances(text, "clock_driver")) == ["fb", "ref"]


def test_without_the_mux_the_pfd_takes_the_drivers_straight():
    text = pump.deck("cells.spice", 0.57e-12, 26e-9, pump.clock(2e-9), pump.clock(2e-9), 0.6,
                     "1m")
    assert "fbmux" not in text
    assert instance(text, "pfd")[:2] == ["ref", "fb"]


def test_clock_held_low_and_running():
    assert pump.clock(None) == "0"
    assert pump.clock(2e-9).startswith("pulse(0 {vdd} 2.000000e-09")


def test_bench_refuses_to_run_outside_signoff():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/pump.py"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


# ------------------------------------------------------------------------------
# Corner and mismatch sample
# ------------------------------------------------------------------------------

def charge_run(lag, stop, offset=4e-12, current=150e-6, step=1e-12):
    """ref and fb clocks with fb lag behind ref, and a pump current pulse at each ref edge
    whose charge is current times (lag - offset)."""
    time = np.arange(0, stop, step)
    ref = 1.2 * (((time - pump.REF_START) % PERIOD < PERIOD / 2) & (time >= pump.REF_START))
    late = time - pump.REF_START - lag
    fb = 1.2 * ((late % PERIOD < PERIOD / 2) & (late >= 0))
    pulse = np.zeros_like(time)
    for edge in pump.REF_START + PERIOD * np.arange(int(stop / PERIOD) + 1):
        pulse[(time >= edge + 0.1e-9) & (time < edge + 0.2e-9)] = current * (lag - offset) / 0.1e-9
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "i(vfs)": pulse}


@pytest.mark.parametrize("cycles, periods", [((1,), 2), ((1, 2), 3)])
def test_a_charge_run_ends_after_its_last_cycle(monkeypatch, tmp_path, cycles, periods):
    stops = []

    def fake_run(self, name, stop, fb, **settings):
        stops.append(stop)
        lag = float(fb.split()[2]) - pump.REF_START
        return charge_run(lag, stop)

    monkeypatch.setattr(pump.Bench, "run", fake_run)
    bench = pump.Bench(str(tmp_path), "h", "cells.spice", 1.2, 0.57e-12)
    pin, charge = bench.charge("coarse_0", 40e-12, cycles=cycles)
    assert stops == [pytest.approx(pump.REF_START + periods * PERIOD)]
    assert pin == pytest.approx(40e-12, abs=1.5e-12)
    assert charge == pytest.approx(150e-6 * 36e-12, rel=0.02)


def fake_bench(monkeypatch, tmp_path, seed):
    for name, value in (("HEADER", "h"), ("NETLIST", "cells.spice"), ("DIR", str(tmp_path)),
                        ("VDD", "1.2"), ("CORNER", "typ"), ("SEED", seed)):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    calls = {"charge": [], "held": 0, "slip": 0}

    def fake_charge(self, name, lag, step=pump.COARSE_STEP, cycles=pump.CHARGE_CYCLES):
        calls["charge"].append(cycles)
        pin = lag + 1e-12
        return pin, 150e-6 * (pin - 5e-12)

    def fake_held(self, name, side, vforce):
        calls["held"] += 1
        self.r1 = 13.8e3
        return 150e-6

    def fake_slip(self):
        calls["slip"] += 1
        lags = np.concatenate([np.zeros(pump.SLIP_LOCK_CYCLES), pump.SLIP_LAGS])
        widths = np.concatenate([[0.17e-9] * pump.SLIP_LOCK_CYCLES, pump.SLIP_LAGS + 0.17e-9])
        return lags, widths, widths > 0.9e-9

    monkeypatch.setattr(pump.Bench, "charge", fake_charge)
    monkeypatch.setattr(pump.Bench, "held_current", fake_held)
    monkeypatch.setattr(pump.Bench, "slip_sweep", fake_slip)
    return calls


def printed(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def test_a_mismatch_sample_runs_the_static_phase_error_alone_on_one_cycle(
        monkeypatch, tmp_path, capsys):
    calls = fake_bench(monkeypatch, tmp_path, "7")
    assert pump.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["static_phase_error_ps"] == pytest.approx(5.0)
    assert calls == {"charge": [pump.SAMPLE_CYCLES] * 5, "held": 0, "slip": 0}
    assert "gain_ratio" not in figures and "slip_in_lock" not in figures


@pytest.mark.parametrize("seed", ["7", ""])
def test_the_bench_runs_with_fbmux_in_front_of_the_pfd(monkeypatch, tmp_path, capsys, seed):
    fake_bench(monkeypatch, tmp_path, seed)
    settings = []
    charge = pump.Bench.charge

    def recording_charge(self, *args, **kwargs):
        settings.append(self.mux)
        return charge(self, *args, **kwargs)

    monkeypatch.setattr(pump.Bench, "charge", recording_charge)
    assert pump.main() == 0
    assert settings == [True] * 5


def test_a_corner_runs_every_figure_on_two_cycles(monkeypatch, tmp_path, capsys):
    calls = fake_bench(monkeypatch, tmp_path, "")
    assert pump.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["static_phase_error_ps"] == pytest.approx(5.0)
    assert calls == {"charge": [pump.CHARGE_CYCLES] * 5, "held": 6, "slip": 1}
    assert figures["gain_ratio"] == pytest.approx(1.0)
    assert figures["slip_in_lock"] == 0 and figures["mismatch_pct_35"] == 0


# ------------------------------------------------------------------------------
# Operating point of the first run
# ------------------------------------------------------------------------------

OPERATING_POINT = os.path.join("tests", "cases", "pump_operating_point.log")


def test_operating_point_reads_node_voltages_and_leaves_branch_currents():
    with open(OPERATING_POINT) as handle:
        voltages = pump.operating_point(handle.read())
    assert voltages == {"vdd": 1.2, "xbias.pgate": 0.638427, "ib_cp": 0.465619,
                        "vhold": 0.600985, "xpfd.rst": 5.56094e-07, "vctrl": 0.6, "c1": 0.6}


def test_operating_point_of_a_log_without_one_or_with_a_garbled_line_fails():
    with open(OPERATING_POINT) as handle:
        text = handle.read()
    with pytest.raises(MeasurementError, match="no initial"):
        pump.operating_point(text.replace("Initial Transient Solution", "Initial solution"))
    with pytest.raises(MeasurementError, match="unreadable"):
        pump.operating_point(text.replace("0.638427", "0.63x427"))
    with pytest.raises(MeasurementError, match="no table"):
        pump.operating_point(text.replace("-------\n", "\n"))


def test_nodeset_leaves_the_nodes_each_deck_starts_by_ic():
    voltages = {f"n{k}": 0.1 * k for k in range(10)}
    voltages.update(vctrl=0.6, c1=0.6)
    lines = pump.nodeset(voltages).splitlines()
    assert len(lines) == 2 and all(line.startswith(".nodeset ") for line in lines)
    assert "v(n3)=0.3" in lines[0] and "v(n9)=0.9" in lines[1]
    assert "vctrl" not in "".join(lines) and "v(c1)" not in "".join(lines)


def test_later_runs_start_from_the_first_runs_operating_point(monkeypatch, tmp_path):
    with open(OPERATING_POINT) as handle:
        log = handle.read()
    decks = []

    def fake_run(folder, name, text, header, minutes):
        decks.append(text)
        return {"log": log, "seconds": 1.0}

    monkeypatch.setattr(pump.spice, "run", fake_run)
    monkeypatch.setattr(pump, "read_wrdata", lambda path: {})
    bench = pump.Bench(str(tmp_path), "h", "cells.spice", 1.2, 0.57e-12)
    for name in ("first", "second", "third"):
        bench.run(name, stop=26e-9, ref=pump.clock(2e-9), fb=pump.clock(2e-9), vforce=0.35,
                  rforce="1m")
    assert ".nodeset" not in decks[0]
    assert decks[1] == decks[2] and ".nodeset v(vdd)=1.2 v(xbias.pgate)=0.638427" in decks[1]
    assert decks[1].replace(pump.nodeset(pump.operating_point(log)), "") == decks[0]
    assert ".ic v(vctrl)=0.35 v(c1)=0.35" in decks[1]
