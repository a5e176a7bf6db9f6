# ==============================================================================
# test_model_noise.py    quantization noise, folding, spurs and jitter budget
# ==============================================================================
import dataclasses
import math

import numpy as np
import pytest

from model import dsm
from model.loop import ModelError
from model.narrow import NarrowPoint, NarrowSettings
from model.noise import (Sequence, band_jitter, binned_ssb, folding, fraction_sweep,
                         fraction_words, jitter, jitter_budget, jitter_figures, modulator_phase,
                         offset_figures, phase_lines, phase_psd, pulse_harmonic, pump_charge,
                         quantization_jitter, quantization_psd, rest_error, spur_figures)

F_REF = 125e6
T = 1 / F_REF
THIRD = round(dsm.MODULUS / 3)

WIDE = NarrowPoint(icp=18.75e-6, icp_up=18.75e-6, icp_dn=18.75e-6, kv=300e6, r1=33.1e3,
                   c1=38e-12, c2=0.4e-12, r3=5e3, c3=1.0e-12, n_div=32, period=T, delay=0.7e-9)
NARROW = dataclasses.replace(WIDE, icp=0.5 * WIDE.icp)


def sine_sequence(amplitude, offset, cycles=1 << 14):
    """A Sequence whose accumulated phase is a sinusoid (oscillator cycles) at offset (Hz)."""
    times = np.arange(cycles) * T
    return Sequence(fraction=THIRD, ni=32, phase=amplitude * np.sin(2 * np.pi * offset * times))


# ------------------------------------------------------------------------------
# Quantization noise
# ------------------------------------------------------------------------------

def test_formula_holds_the_variance_of_the_accumulated_phase():
    # Eq. 9 over -f_ref/2 to f_ref/2 is (2 pi)^2 / 12 times the mean of
    # (2 sin)^4, which is 6, so the phase has a variance of 1/2 cycle^2
    grid = np.linspace(-F_REF / 2, F_REF / 2, 200001)
    variance = np.trapezoid(quantization_psd(grid, F_REF), grid) / (2 * math.pi) ** 2
    assert variance == pytest.approx(0.5, rel=1e-6)
    assert np.var(modulator_phase(THIRD, 32)) == pytest.approx(0.5, rel=0.05)


def test_sequence_spectrum_has_the_formula_shape():
    phase = modulator_phase(THIRD, 32)
    psd = phase_psd(phase, F_REF)
    frequency = np.fft.rfftfreq(len(phase), T)

    def level(low, high):
        inside = (frequency >= low) & (frequency < high)
        return 10 * math.log10(np.mean(psd[inside])), \
            10 * math.log10(np.mean(quantization_psd(frequency[inside], F_REF)))

    low, high = level(1e5, 2e5), level(1e6, 2e6)
    assert high[0] - low[0] == pytest.approx(40, abs=2.5)
    for band in ((1e6, 3e6), (3e6, 1e7), (1e7, 3e7)):
        found, formula = level(*band)
        assert found == pytest.approx(formula, abs=1.0)


def test_quantization_jitter_rises_with_the_loop_gain():
    wide, narrow = quantization_jitter(WIDE, 4e9), quantization_jitter(NARROW, 4e9)
    assert 0 < narrow < wide


def test_jitter_of_a_flat_profile():
    offsets = np.geomspace(1e3, 1e8, 101)
    found = jitter(offsets, np.full(offsets.shape, 1e-12), 4e9)
    expected = math.sqrt(2e-12 * (62.5e6 - 10e3)) / (2 * math.pi * 4e9)
    assert found == pytest.approx(expected, rel=1e-3)


def test_sequence_jitter_agrees_with_the_formula():
    phase = modulator_phase(THIRD, 32)
    frequency = np.fft.rfftfreq(len(phase), T)
    inside = (frequency >= 10e3) & (frequency <= 62.5e6)
    low, _ = WIDE.transfers(frequency[inside])
    found = band_jitter(phase_psd(phase, F_REF)[inside], np.abs(low / 32) ** 2,
                        F_REF / len(phase), 4e9)
    assert found == pytest.approx(quantization_jitter(WIDE, 4e9), rel=0.05)


def test_binned_density_keeps_its_power():
    frequency = np.arange(1, 2001) * 1e3
    density = 1e-10 * (frequency / 1e6) ** 2
    offsets = np.geomspace(20e3, 1e6, 50)
    binned = binned_ssb(frequency, density, offsets)
    assert binned == pytest.approx(1e-10 * (offsets / 1e6) ** 2, rel=0.05)


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def test_sweep_words():
    words = dict(fraction_words())
    for fraction in (3, dsm.MODULUS >> 4, THIRD, dsm.MODULUS // 2 + 1,
                     round(0.2 * dsm.MODULUS), round(0.8 * dsm.MODULUS)):
        assert fraction in words
    assert all(words[fraction] == (31 if fraction >= dsm.MODULUS // 2 else 32)
               for fraction in words)
    assert len(words) >= 40


def test_excursion_of_the_modulator():
    # 3.3 cycles peak to peak at 1/3 and 3.95 near 1/2 (the architecture,
    # section 7); 2^16 cycles read the second about 0.06 short
    assert np.ptp(modulator_phase(THIRD, 32)) == pytest.approx(3.3, abs=0.1)
    assert np.ptp(modulator_phase(dsm.MODULUS // 2 + 1000, 31)) == pytest.approx(3.95, abs=0.1)


@pytest.mark.parametrize("words, cycles", [([(dsm.MODULUS, 32)], 4096), ([(5, 33)], 4096),
                                           ([], 4096), ([(5, 32)], 100)])
def test_garbled_sweep_fails(words, cycles):
    with pytest.raises(ModelError):
        fraction_sweep(words, cycles)


# ------------------------------------------------------------------------------
# Pump characteristic and folding
# ------------------------------------------------------------------------------

def test_charge_of_each_side():
    up, dn, reset, sink, time = 20e-6, 16e-6, 0.2e-9, 16e-6, 0.6e-9
    lag = pump_charge(0.5e-9, up, dn, reset, sink, time)
    lead = pump_charge(-0.5e-9, up, dn, reset, sink, time)
    assert lag == pytest.approx(up * 0.7e-9 - dn * 0.2e-9 - sink * 0.6e-9)
    assert lead == pytest.approx(up * 0.2e-9 - dn * 0.7e-9 - sink * 0.6e-9)


def test_rest_balances_the_offset():
    settings = NarrowSettings()
    point = dataclasses.replace(WIDE, icp_up=20e-6, icp_dn=16e-6)
    rest = rest_error(point, settings, 0.2e-9)
    assert pump_charge(rest, 20e-6, 16e-6, 0.2e-9, 16e-6, settings.offset_time) == \
        pytest.approx(0, abs=1e-22)
    assert rest == pytest.approx((16 * 0.2 + 16 * 0.68) / 20 * 1e-9 - 0.2e-9)


def test_no_folding_while_the_error_stays_positive():
    error = 0.4e-9 * np.sin(np.arange(1000) * 0.37)
    point = dataclasses.replace(WIDE, icp_up=20e-6, icp_dn=16e-6)
    rest, residual = folding(point, NarrowSettings(), 0.2e-9, error)
    assert rest + error.min() > 0
    assert not np.any(residual)


def test_folding_of_a_crossing_error():
    # With the offset off and DN 20 % weaker, a two-level error of +-0.3 ns
    # balances at rest r with 1.0 (r + 0.3) + 0.8 (r - 0.3) = 0 for the UP
    # side's share: the residual is the DN side's lost slope.
    settings = NarrowSettings(offset_time=0.0)
    point = dataclasses.replace(WIDE, icp_up=20e-6, icp_dn=16e-6)
    error = np.tile([0.3e-9, -0.3e-9], 50)
    rest, residual = folding(point, settings, 0.0, error)
    assert rest == pytest.approx(-0.3e-9 * 0.2 / 1.8, abs=1e-15)
    lead = rest - 0.3e-9
    assert residual[1] == pytest.approx(0.8 * lead + 0.3e-9, rel=1e-6)
    assert residual[0] == pytest.approx(rest, rel=1e-6)
    assert np.mean(residual) == pytest.approx(0, abs=1e-18)
    matched = dataclasses.replace(point, icp_dn=20e-6)
    assert np.allclose(folding(matched, settings, 0.0, error)[1], 0, atol=1e-18)


# ------------------------------------------------------------------------------
# Worst pickers, both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_jitter_and_spur_take_the_wider_loop(order):
    loops = {"wide": ((1, 0.35, False), WIDE), "narrow": ((2, 0.85, True), NARROW)}
    points = dict(loops[name] for name in order)
    sweep = [sine_sequence(0.01, 1e6)]
    figures = jitter_figures(points, sweep, NarrowSettings(), 0.2e-9, 4e9)
    assert figures["quantization_jitter_ps_band"] == 1
    assert figures["quantization_jitter_sequence_ps_band"] == 1
    spurs = spur_figures(points, sweep, NarrowSettings(), 0.2e-9)
    assert spurs["spur_dbc_band"] == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_offset_margin_takes_the_weaker_up_side(order):
    settings = NarrowSettings()
    weak = dataclasses.replace(WIDE, icp_up=15e-6)
    candidates = [((1, 0.5, False), WIDE), ((2, 0.5, False), weak)]
    points = dict(candidates[index] for index in order)
    sweep = [sine_sequence(1.5, 1e6), sine_sequence(2.0, 3e6)]
    figures = offset_figures(points, sweep, settings, 0.2e-9)
    oscillator = 1 / ((32 + THIRD / dsm.MODULUS) * F_REF)
    strong = rest_error(WIDE, settings, 0.2e-9)
    assert figures["offset_margin_ps_band"] == 1
    assert figures["offset_margin_ps"] == pytest.approx(
        (strong - 2.0 * oscillator) * 1e12, abs=0.05)
    assert figures["up_pulse_ps_band"] == 2
    assert figures["excursion_cycles"] == pytest.approx(4.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Spurs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [1e6, 1e6 + 3.3e3])
def test_line_reads_its_amplitude(offset):
    lines = phase_lines(sine_sequence(0.02, offset).phase)
    assert np.max(lines) == pytest.approx(2 * math.pi * 0.02, rel=2e-3)


def test_spur_of_a_known_line():
    sweep = [sine_sequence(0.01, 2e6)]
    figures = spur_figures({(1, 0.5, False): WIDE}, sweep, NarrowSettings(), 0.2e-9)
    low, _ = WIDE.transfers(np.array([2e6]))
    expected = 20 * math.log10(2 * math.pi * 0.01 * abs(low[0]) / 32 / 2)
    assert figures["spur_dbc"] == pytest.approx(expected, abs=0.02)
    assert figures["spur_offset_mhz"] == pytest.approx(2.0, abs=0.01)


def test_harmonic_of_a_half_period_pulse():
    assert abs(pulse_harmonic(1e-6, 0.0, T / 2, T)) == pytest.approx(2e-6 / math.pi)


# ------------------------------------------------------------------------------
# Jitter budget
# ------------------------------------------------------------------------------

def sources(**changes):
    offsets = np.geomspace(1e3, 1e8, 301)
    quiet = np.full(offsets.shape, 1e-30)
    noise = {"offsets": offsets, "kelvin": 300.0, "ref": quiet, "vco": quiet, "div": -300.0,
             "pump": {"on": quiet, "off": quiet}}
    noise.update(changes)
    return noise


def test_pump_noise_is_scaled_by_the_current_and_the_duty():
    settings = NarrowSettings()
    offsets = sources()["offsets"]
    on = np.full(offsets.shape, 1e-22)
    _, shares = jitter_budget(WIDE, sources(pump={"on": on, "off": 0 * on}), settings, 0.2e-9,
                              4e9)
    rest = rest_error(WIDE, settings, 0.2e-9)
    duty = (max(rest, settings.offset_time) + 0.2e-9) / T
    low, _ = WIDE.transfers(offsets)
    expected = 0.5 * on * duty / 8 / (WIDE.icp / (2 * math.pi)) ** 2 * np.abs(low) ** 2
    assert shares["pump"] == pytest.approx(jitter(offsets, expected, 4e9) * 1e12, rel=1e-6)

    # the same pump given as a weighted spectrum and its duty
    _, weighted = jitter_budget(WIDE, sources(pump={"psd": on * 0.03, "duty": 0.03}), settings,
                                0.2e-9, 4e9)
    assert weighted["pump"] == pytest.approx(shares["pump"], rel=1e-6)


def test_budget_adds_its_sources_as_squares():
    offsets = sources()["offsets"]
    noise = sources(ref=np.full(offsets.shape, 1e-15), vco=1e-10 * (1e6 / offsets) ** 2,
                    div=-150.0)
    _, shares = jitter_budget(WIDE, noise, NarrowSettings(), 0.2e-9, 4e9)
    parts = [value for name, value in shares.items() if name != "total"]
    assert shares["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)),
                                            rel=1e-3)
    assert shares["quantization"] == pytest.approx(quantization_jitter(WIDE, 4e9) * 1e12,
                                                   rel=1e-3)
    assert shares["r1"] > 0 and shares["r3"] > 0


@pytest.mark.parametrize("change", [{"vco": None}, {"ref": -np.ones(301)}, {"div": np.ones(7)},
                                    {"pump": {"on": np.ones(301)}}, {"pump": None},
                                    {"kelvin": -4.0}, {"offsets": np.ones(301)}])
def test_garbled_sources_fail(change):
    noise = sources()
    for name, value in change.items():
        if value is None:
            del noise[name]
        else:
            noise[name] = value
    with pytest.raises(ModelError):
        jitter_budget(WIDE, noise, NarrowSettings(), 0.2e-9, 4e9)


def test_profile_outside_the_band_fails():
    offsets = np.geomspace(1e5, 1e8, 31)
    with pytest.raises(ModelError, match="outside"):
        jitter(offsets, np.ones(offsets.shape), 4e9)


def test_folding_figures_of_a_crossing_error():
    settings = NarrowSettings(offset_time=0.0)
    point = dataclasses.replace(WIDE, icp_dn=0.8 * WIDE.icp_up)
    points = {(3, 0.5, False): point}
    sweep = [sine_sequence(1.0, 1e6)]
    figures = jitter_figures(points, sweep, settings, 0.0, 4e9)
    assert figures["folding_jitter_ps"] > 0
    assert figures["folding_jitter_f"] == THIRD / dsm.MODULUS
    assert figures["folding_jitter_ps_band"] == 3
    spurs = spur_figures(points, sweep, settings, 0.0)
    assert spurs["spur_folded_dbc"] != spurs["spur_dbc"]
    matched = jitter_figures({(3, 0.5, False): WIDE}, sweep, settings, 0.0, 4e9)
    assert matched["folding_jitter_ps"] == 0.0 and "folding_jitter_f" not in matched
