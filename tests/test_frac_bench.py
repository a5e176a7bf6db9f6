# ==============================================================================
# test_frac_bench.py     known-answer cases for the fractional bench
# ==============================================================================
import numpy as np
import pytest

import budget
import frac
import parts
from measure.waveform import MeasurementError

SIGNOFF_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER", "SIGNOFF_TEMP")


def search_params(step=40e6, top=4.32e9):
    """Bands flat in vctrl, band 8 at 4.0 GHz with the default step."""
    table = {code: [top - step * code] * 3 for code in range(16)}
    flags = {code: [True] * 3 for code in range(16)}
    return parts.search_parameters("typ", 1.2, 0.6, table, flags, "test bands")


# ------------------------------------------------------------------------------
# Bands of the fractional targets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("targets, bands", [([4.0e9], {8}), ([3.89e9], {10}),
                                            ([3.89e9, 4.0e9], {8, 10}),
                                            ([4.0e9, 3.89e9], {8, 10})])
def test_target_bands_follow_the_threshold(targets, bands):
    # 50 MHz a band: band 10 runs at 3.9 GHz, band 11 more than a count below 3.89 GHz
    params = search_params(step=50e6, top=4.4e9)
    assert frac.target_bands(params, targets) == bands


def test_scaled_puts_a_lower_target_on_the_4_ghz_threshold():
    params = search_params()
    assert frac.scaled([3.9e9, 4.1e9], params, 3.9e9) == pytest.approx([4.0e9, 4.1e9 * 4 / 3.9])


@pytest.mark.parametrize("frequency, margin, doubtful", [
    (4.0e9, 0.0, False), (3.98e9, 0.0, True), (3.96e9, 0.0, False),
    (3.96e9, 40e6, True), (4.03e9, 40e6, True), (4.05e9, 40e6, False)])
def test_count_boundary(frequency, margin, doubtful):
    # a trial band counts 128 at 4.0 GHz and 127 from 3.96875 GHz
    assert frac.count_boundary(frequency, 4.0e9, margin) is doubtful


def test_frequencies_at_scale_by_the_nearest_band_run():
    params = search_params()
    measured = {8: {"f": 1.01 * 4.0e9}, 12: {"f": 0.99 * 3.84e9}}
    found = frac.frequencies_at(params, measured)
    assert found[8] == pytest.approx(4.04e9)
    # band 10 lies as near to 12 as to 8, and takes the lower code's drift
    assert found[9] == pytest.approx(1.01 * 3.96e9) and found[10] == pytest.approx(1.01 * 3.92e9)
    assert found[11] == pytest.approx(0.99 * 3.88e9) and found[15] == pytest.approx(0.99 * 3.72e9)


def test_frequencies_at_need_a_band_run():
    with pytest.raises(MeasurementError):
        frac.frequencies_at(search_params(), {})


# ------------------------------------------------------------------------------
# Drift search
# ------------------------------------------------------------------------------

def walked_centres():
    return {code: {"f": 4.32e9 - 40e6 * code, "slope": -0.8, "tail_gate": 0.40 + 0.002 * code,
                   "state": {"band": code, "held": {"xvco.nbias": 0.40 + 0.002 * code}}}
            for code in (7, 8)}


def fake_drift(monkeypatch, params, drift):
    runs = []

    def fake_run(folder, header, code, vctrl, capacitance, warm, temperature, slope, far):
        assert vctrl == params.vhold and not capacitance
        runs.append({"code": code, "end": temperature, "far": far, "band": warm["band"],
                     "gate": warm["held"]["xvco.nbias"]})
        # each band rests 5 mV above its corner level at the other end
        return {"f": drift[temperature] * params.frequency(code, params.vhold),
                "slope": slope, "tail_gate": 0.405 + 0.002 * code}

    monkeypatch.setattr(frac, "oscillator_run", fake_run)
    monkeypatch.setattr(frac, "check_temperature", lambda folder, end: None)
    return runs


def test_drift_search_runs_only_the_trials_in_doubt(monkeypatch, tmp_path):
    params = search_params()
    runs = fake_drift(monkeypatch, params, {-40.0: 1.01, 125.0: 0.985})
    chosen = frac.drift_search(str(tmp_path), "header", params, 27.0, walked_centres(), [4.0e9])

    # -40 C: band 8 at 4.04 GHz is fast, 12 at 3.88 GHz sure to be slow, 10 at
    # 3.959 GHz and 9 at 3.9996 GHz in doubt; 9 can end either way
    cold = [run for run in runs if run["end"] == -40.0]
    assert [run["code"] for run in cold] == [8, 9, 10]
    assert chosen[-40.0] == {4.0e9: [8, 9]}

    # 125 C: band 8 at 3.94 GHz slow, 4 sure to be fast, 6 at 4.019 GHz and
    # 7 at 3.979 GHz in doubt; 7 can end either way
    hot = [run for run in runs if run["end"] == 125.0]
    assert [run["code"] for run in hot] == [8, 6, 7]
    assert chosen[125.0] == {4.0e9: [6, 7]}
    assert frac.drifted_bands(chosen) == [6, 7, 8, 9]


def test_drift_search_starts_each_trial_from_its_nearest_corner_run(monkeypatch, tmp_path):
    params = search_params()
    runs = fake_drift(monkeypatch, params, {-40.0: 1.01, 125.0: 0.985})
    frac.drift_search(str(tmp_path), "header", params, 27.0, walked_centres(), [4.0e9])
    codes = [(run["end"], run["code"]) for run in runs]
    by_code = dict(zip(codes, runs))

    # the first trial at each end and every band not run at the corner search from afar
    assert [run["far"] for run in runs] == [True, True, True, True, True, False]
    assert by_code[(-40.0, 9)]["band"] == 8 and by_code[(125.0, 6)]["band"] == 7
    assert by_code[(125.0, 7)]["band"] == 7

    # the tail gate starts at the corner's level, then moved by the last trial's offset
    assert by_code[(-40.0, 8)]["gate"] == pytest.approx(0.416)
    assert by_code[(-40.0, 9)]["gate"] == pytest.approx(0.416 + 0.005)
    assert by_code[(-40.0, 10)]["gate"] == pytest.approx(0.416 + 0.007)
    assert by_code[(125.0, 6)]["gate"] == pytest.approx(0.414 + 0.005)


@pytest.mark.parametrize("temperature, ends", [(125.0, [-40.0]), (-40.0, [125.0])])
def test_drift_search_shares_the_trials_of_two_targets(monkeypatch, tmp_path, temperature, ends):
    params = search_params()
    runs = fake_drift(monkeypatch, params, {-40.0: 1.01, 125.0: 0.985})
    targets = [4.0e9, 3.99e9]
    chosen = frac.drift_search(str(tmp_path), "header", params, temperature, walked_centres(),
                               targets)
    assert sorted(chosen) == ends
    codes = [run["code"] for run in runs]
    assert len(codes) == len(set(codes)) and {run["end"] for run in runs} == set(ends)
    assert set(chosen[ends[0]]) == set(targets)


def test_drift_search_fails_on_a_failed_run(monkeypatch, tmp_path):
    def failing(*args, **kwargs):
        raise MeasurementError("the oscillator gave 3 cycles")

    monkeypatch.setattr(frac, "oscillator_run", failing)
    with pytest.raises(MeasurementError):
        frac.drift_search(str(tmp_path), "header", search_params(), 27.0, walked_centres(),
                          [4.0e9])


# ------------------------------------------------------------------------------
# Curves of the targets' bands
# ------------------------------------------------------------------------------

def test_complete_targets_measures_until_the_target_bands_are_known(monkeypatch):
    blocks = {"curves": {8: None}}
    extras = []

    def fake_complete(folder, header, corner, vdd, found, extra=()):
        extras.append(list(extra))
        found["curves"].update(dict.fromkeys(extra))
        return len(found["curves"])

    # the search at the target reaches band 10 once band 9's curve is in
    monkeypatch.setattr(frac, "complete_bands", fake_complete)
    monkeypatch.setattr(frac, "target_bands",
                        lambda params, targets: {8, 9} | ({10} if params > 2 else set()))
    assert frac.complete_targets("folder", "header", "typ", 1.2, blocks, [3.9e9], [12]) == 4
    assert extras == [[12], [8, 9, 12], [8, 9, 10, 12]]


def test_complete_targets_fails_when_the_bands_never_settle(monkeypatch):
    grown = iter(range(100))
    monkeypatch.setattr(frac, "complete_bands", lambda *args, **kwargs: None)
    monkeypatch.setattr(frac, "target_bands", lambda params, targets: {next(grown)})
    with pytest.raises(MeasurementError):
        frac.complete_targets("folder", "header", "typ", 1.2, {"curves": {}}, [3.9e9])


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def test_bench_refuses_unknown_arguments(monkeypatch, capsys):
    for name in SIGNOFF_NAMES:
        monkeypatch.setenv(name, "1")
    assert frac.main(["--model"]) == 2
    assert "unknown arguments" in capsys.readouterr().err


def test_bench_needs_the_temperature(monkeypatch, capsys):
    for name in SIGNOFF_NAMES:
        monkeypatch.setenv(name, "x")
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert frac.main([]) == 2
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Words and model settings
# ------------------------------------------------------------------------------

def sloped_params(step=40e6, top=4.32e9, kv=300e6):
    """Band 8 at 4.0 GHz at 0.6 V, every band kv Hz/V."""
    table = {code: [top - step * code + kv * (v - 0.6) for v in parts.VCTRL_POINTS]
             for code in range(16)}
    flags = {code: [True] * 3 for code in range(16)}
    return parts.search_parameters("typ", 1.2, 0.6, table, flags, "test bands")


def test_word_frequencies():
    # the dither adds half an LSB on average
    assert frac.word_frequency(3, 32) == pytest.approx(125e6 * (32 + 3.5 / 2 ** 24), abs=0.1)
    assert frac.word_frequency(0x555555, 31) == pytest.approx(3.916667e9, rel=1e-7)


@pytest.mark.parametrize("spread, centre", [(0.0025, 3.995e9), (0.005, 3.990e9)])
def test_spread_centre_lies_half_the_spread_down(spread, centre):
    assert frac.spread_centre(3, 32, spread) == pytest.approx(centre, rel=2e-5)


def test_frac_settings_follow_the_narrow_settings():
    params = search_params()
    settings = frac.narrow.NarrowSettings(pump_ratio=0.25, r1_ratio=3.0, c1_ratio=1.5,
                                          r3_ratio=0.5, c3=0.4e-12, offset_time=0.7e-9,
                                          slip_threshold=1.5e-9)
    found = frac.frac_settings(params, settings)
    assert found.icp_scale == 0.25
    assert found.r1x == pytest.approx(2 * params.r1) and found.r3 == pytest.approx(0.5 * params.r1)
    assert found.c1x == pytest.approx(0.5 * params.c1)
    assert found.c3 == pytest.approx(0.4e-12 * params.c1 / frac.narrow.C1_NOMINAL)
    assert (found.offset_time, found.slip_threshold) == (0.7e-9, 1.5e-9)
    planned = frac.FracSettings.plan(params)
    assert (found.narrow_cycles, found.precharge_error) == (planned.narrow_cycles, 0.0)

    # the plan's own values where the narrow settings are the plan's
    found = frac.frac_settings(params, frac.narrow.NarrowSettings())
    for name in ("icp_scale", "r1x", "c1x", "r3", "c3", "offset_time", "slip_threshold"):
        assert getattr(found, name) == pytest.approx(getattr(planned, name)), name


def test_frac_settings_refuse_an_offset_the_event_loop_cannot_take():
    with pytest.raises(frac.ModelError):
        frac.frac_settings(search_params(), frac.narrow.NarrowSettings(offset_ratio=0.5))


def test_startup_bound_adds_the_amplitude_limit_to_the_bias_run(monkeypatch):
    calls = []

    def fake_gains(folder, header, level, slope):
        calls.append((level, slope))
        return {"tau_boost": 60e-9, "tau_narrow": 9e-6}

    monkeypatch.setattr(frac, "regulation_gains", fake_gains)
    blocks = {"preset": 8, "start": {"bias": 0.25e-6},
              "centres": {8: {"tail_gate": 0.431, "slope": -0.9}, 9: {}}}
    found = frac.startup_bound("folder", "header", blocks)
    assert calls == [(0.431, -0.9)]
    assert found == {"bias_start": pytest.approx(0.55e-6), "amp_start": 0.0,
                     "amp_tau_fast": 60e-9, "amp_tau_narrow": 9e-6, "amp_pushing": 0.0}


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------

def test_target_points_take_each_targets_own_bands():
    params = sloped_params()
    assert frac.target_points(params, [4.0e9]) == [(8, 0.35), (8, pytest.approx(0.6)), (8, 0.85)]
    # at 3.9 GHz band 10 (3.92 GHz) is fast and band 11 (3.88 GHz) within a count
    found = frac.target_points(params, [3.9e9])
    assert [band for band, _ in found] == [10, 10, 10, 11, 11, 11]
    assert [vctrl for _, vctrl in found] == pytest.approx([0.35, 0.6 - 0.02 / 0.3, 0.85,
                                                          0.35, 0.6 + 0.02 / 0.3, 0.85])


@pytest.mark.parametrize("spurs", [(-60.0, -50.0), (-50.0, -60.0)])
def test_loop_figures_take_the_worst_margin_and_spur(monkeypatch, spurs):
    params = sloped_params()
    plain, folded = spurs
    monkeypatch.setattr(frac.narrow, "narrow_figures", lambda params, settings, drifted, noise: {
        "spur_dbc": plain, "spur_folded_dbc": folded, "drifted": list(drifted), "noise": noise})
    taken = []

    def fake_cases(params, settings, points):
        taken.extend(points)
        margins = [frac.narrow.Case(60.0 - band + vctrl, band, vctrl, False)
                   for band, vctrl in points]
        return [frac.narrow.Case(1e6 * band, band, vctrl, False) for band, vctrl in points], \
            margins

    monkeypatch.setattr(frac, "margin_cases", fake_cases)
    # band 15 cannot reach 4.0 GHz, so the narrow model leaves it out; the
    # bands of 3.9 GHz reach it, and it takes them too
    figures = frac.loop_figures(params, None, [3.9e9], [9, 15], "sources")
    assert figures["drifted"] == [9, 10, 11] and figures["bands_out_of_reach"] == 1
    assert figures["noise"] == "sources"
    assert {band for band, _ in taken} == {8, 9, 10, 11}
    assert (figures["phase_margin_deg"], figures["phase_margin_deg_band"]) == \
        (pytest.approx(60 - 11 + 0.35), 11)
    assert figures["bandwidth_mhz"] == pytest.approx(11) and figures["bandwidth_low_mhz"] == 8
    assert figures["spur_dbc"] == -50.0 and figures["spur_unfolded_dbc"] == plain


def lock_case(time, band, fraction=3, ni=32):
    return {"time": time, "band": band, "fb_phase": 1e-9, "fraction": fraction, "ni": ni}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_time_in_either_order(order):
    cases = [lock_case(6.1e-6, 8), lock_case(6.4e-6, 10, 0x555555, 31)][::order]
    assert frac.worst_time(cases)["band"] == 10
    cases = [lock_case(6.1e-6, 8), lock_case(float("inf"), 9)][::order]
    assert frac.worst_time(cases)["band"] == 9


def test_worst_time_refuses_a_missing_time():
    with pytest.raises(frac.ModelError):
        frac.worst_time([lock_case(6.1e-6, 8), lock_case(float("nan"), 9)])


class Found:
    def __init__(self, time, band, step, rms, peak):
        self.time, self.band, self.fb_phase, self.step = time, band, 2e-9, step
        self.jitter_rms, self.jitter_peak = rms, peak


def test_lock_figures_name_each_worst_case(monkeypatch):
    params = sloped_params()
    cold = {32: Found(6.2e-6, 8, 5e-12, 60.0, 150.0), 31: Found(6.6e-6, 10, 9e-12, 70.0, 140.0)}
    relock = {(32, 8): Found(1.5e-6, 8, 20e-12, 50.0, 160.0),
              (31, 10): Found(1.4e-6, 10, 4e-12, 55.0, 130.0),
              (31, 11): Found(float("inf"), 11, 30e-12, float("nan"), float("nan"))}
    monkeypatch.setattr(frac, "frac_lock_time",
                        lambda params, fraction, ni, settings: cold[ni])
    monkeypatch.setattr(frac, "frac_relock_time",
                        lambda params, band, fraction, ni, settings: relock[(ni, band)])
    monkeypatch.setattr(frac, "target_bands",
                        lambda params, targets: {8} if targets[0] > 3.99e9 else {10, 11})
    figures = frac.lock_figures(params, None, [(3, 32), (0x555555, 31)])
    assert figures["lock_time_us"] == pytest.approx(6.6) and figures["lock_time_band"] == 10
    assert figures["lock_time_ni"] == 31 and figures["lock_time_f"] == pytest.approx(1 / 3)
    assert figures["relock_time_us"] == float("inf") and figures["relock_time_band"] == 11
    assert figures["switch_step_ps"] == pytest.approx(30)
    # the period error only from runs that settled
    assert figures["period_jitter_rms_ppm"] == 70.0
    assert figures["period_jitter_peak_ppm"] == 160.0


class Sweep:
    def __init__(self, lowest, highest):
        self.lowest, self.highest, self.vlock, self.slips = lowest, highest, 0.5, 0


@pytest.mark.parametrize("order", [1, -1])
def test_spread_figures_take_the_least_margin_on_either_side(monkeypatch, order):
    params = sloped_params()
    # vmon at 0.33 and 0.87 V: band 8 clears vlow by 70 mV, band 9 vhigh by 20 mV
    sweeps = {8: Sweep(0.40, 0.50), 9: Sweep(0.60, 0.85)}
    spreads = []

    def sweep(params, band, fraction, ni, spread, settings):
        spreads.append(spread)
        return sweeps[band]

    monkeypatch.setattr(frac, "spread_bands", lambda params, word, chosen: [8, 9][::order])
    monkeypatch.setattr(frac, "spread_sweep", sweep)
    figures = frac.spread_figures(params, None, (3, 32), {})
    assert figures["ssc_margin_mv"] == pytest.approx(20) and figures["ssc_band"] == 9
    sweeps[9] = Sweep(0.45, 0.78)
    figures = frac.spread_figures(params, None, (3, 32), {})
    assert figures["ssc_margin_mv"] == pytest.approx(70) and figures["ssc_band"] == 8
    assert figures["ssc_bands"] == 2 and set(spreads) == {0.0025}
    assert not any(name.startswith("ssc_wide") for name in figures)


def test_spread_figures_fail_where_the_sweep_cannot_reach_a_band(monkeypatch):
    def sweep(params, band, fraction, ni, spread, settings):
        if band == 9:
            raise frac.ModelError("band 9 cannot reach the centre of the sweep")
        return Sweep(0.40, 0.50)

    monkeypatch.setattr(frac, "spread_bands", lambda params, word, chosen: [8, 9])
    monkeypatch.setattr(frac, "spread_sweep", sweep)
    with pytest.raises(frac.ModelError):
        frac.spread_figures(sloped_params(), None, (3, 32), {})
    monkeypatch.setattr(frac, "spread_bands", lambda params, word, chosen: [])
    with pytest.raises(frac.ModelError):
        frac.spread_figures(sloped_params(), None, (3, 32), {})


def test_spread_bands_join_the_other_ends():
    params = sloped_params()
    centre = frac.spread_centre(3, 32, 0.0025)
    chosen = {-40.0: {centre: [8, 9]}, 125.0: {centre: [7]}}
    assert frac.spread_bands(params, (3, 32), chosen) == [7, 8, 9]


# ------------------------------------------------------------------------------
# Jitter budget
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_noise_sources_take_the_larger_pump_noise_at_each_offset(order):
    offsets = budget.OFFSETS
    rising = np.geomspace(1e-24, 1e-22, len(offsets))
    falling = rising[::-1].copy()
    pumps = dict([(7, (rising, falling / 2)), (8, (falling, rising / 2))][::order])
    vco = np.full(len(offsets), 1e-12)
    sources = frac.noise_sources(vco, pumps, 300.0)
    assert np.array_equal(sources["pump"]["on"], np.maximum(rising, falling))
    assert np.array_equal(sources["pump"]["off"], np.maximum(rising, falling) / 2)
    assert sources["vco"] is vco and sources["kelvin"] == 300.0
    assert sources["div"] == budget.DIVIDER_FLOOR
    assert sources["ref"][0] == pytest.approx(10 ** (budget.noise.reference_dbc(offsets[:1])[0]
                                                     / 10))


def test_noise_sources_need_a_pump_spectrum():
    with pytest.raises(MeasurementError):
        frac.noise_sources(np.ones(len(budget.OFFSETS)), {}, 300.0)


def test_pump_spectra_run_at_every_lock_point(monkeypatch, tmp_path):
    params = sloped_params()
    runs = []

    def fake_pump(folder, vlock, vdd, duty):
        runs.append((folder, vlock, vdd, duty))
        return None, (np.full(3, vlock), np.zeros(3))

    monkeypatch.setattr(frac.budget, "pump_noise", fake_pump)
    # band 8 locks at 0.6 V and band 9 at 0.6 + 40 MHz / 300 MHz/V
    found = frac.pump_spectra(str(tmp_path), params, [8, 9], 1.14)
    assert sorted(found) == [8, 9]
    assert found[9][0][0] == pytest.approx(0.6 + 0.04 / 0.3)
    assert [run[1] for run in runs] == pytest.approx([0.6, 0.6 + 0.04 / 0.3])
    assert runs[0][0].endswith("pump_b8") and runs[1][0].endswith("pump_b9")
    assert runs[0][3] == pytest.approx(params.reset_pulse / params.period)


def test_noise_figures_name_every_part_and_pump(monkeypatch):
    monkeypatch.setattr(frac.budget, "regulation_figures", lambda state, tag: {"regulation": 1})
    offsets = budget.OFFSETS
    vco = np.full(len(offsets), 1e-13)
    pumps = {8: (np.full(len(offsets), 4e-18), np.zeros(len(offsets))),
             9: (np.full(len(offsets), 16e-18), np.zeros(len(offsets)))}
    figures = frac.noise_figures(vco, {"pmos": vco / 10}, None, pumps)
    assert figures["vco_pn_1mhz_dbc"] == pytest.approx(-130)
    assert figures["vco_pn_1mhz_pmos_dbc"] == pytest.approx(-140)
    assert figures["pump_on_na_rthz_1mhz_b8"] == pytest.approx(2)
    assert figures["pump_on_na_rthz_1mhz_b9"] == pytest.approx(4)
    assert figures["regulation"] == 1


class Done:
    def __init__(self, value=None, error=None):
        self.value, self.error = value, error

    def result(self):
        if self.error:
            raise self.error
        return self.value


def fake_model(monkeypatch):
    """model_figures with the model's parts replaced; returns the sources loop_figures got."""
    taken = []
    monkeypatch.setattr(frac, "frac_settings", lambda params, settings: None)
    monkeypatch.setattr(frac, "lock_figures", lambda params, fsettings, words: {"lock_time_us": 6})
    monkeypatch.setattr(frac, "spread_figures",
                        lambda params, fsettings, word, chosen: {"ssc_margin_mv": 150})
    monkeypatch.setattr(frac, "loop_bands", lambda params, targets, drifted: ([8, 9], [8]))

    def fake_loop(params, settings, targets, drifted, sources=None):
        taken.append(sources)
        return {"spur_dbc": -60} if sources is None else {"spur_dbc": -60, "jitter_ps": 1.2}

    monkeypatch.setattr(frac, "loop_figures", fake_loop)
    return taken


def test_model_figures_give_no_jitter_without_the_noise_runs(monkeypatch):
    taken = fake_model(monkeypatch)
    monkeypatch.setattr(frac, "jitter_sources", lambda *args: pytest.fail("no noise at typ"))
    figures = frac.model_figures(sloped_params(), None, {}, None, "folder", 1.2)
    assert taken == [None] and "jitter_ps" not in figures
    assert figures["lock_time_us"] == 6 and figures["ssc_margin_mv"] == 150


def test_model_figures_take_the_jitter_from_the_noise_runs(monkeypatch):
    taken = fake_model(monkeypatch)
    calls = []

    def fake_sources(folder, params, bands, vdd, oscillator):
        calls.append((bands, vdd, oscillator.result()))
        return {"vco": "spectrum"}, {"vco_pn_1mhz_dbc": -115}

    monkeypatch.setattr(frac, "jitter_sources", fake_sources)
    figures = frac.model_figures(sloped_params(), None, {}, Done("state"), "folder", 1.14)
    assert calls == [([8], 1.14, "state")] and taken == [{"vco": "spectrum"}]
    assert figures["jitter_ps"] == 1.2 and figures["vco_pn_1mhz_dbc"] == -115


def test_jitter_sources_fail_with_the_noise_runs(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setattr(frac, "pump_spectra", lambda folder, params, bands, vdd: {8: None})
    with pytest.raises(MeasurementError):
        frac.jitter_sources(str(tmp_path), sloped_params(), [8], 1.14,
                            Done(error=MeasurementError("the tail gate moved 2 mV")))
