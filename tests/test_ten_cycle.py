# ==============================================================================
# test_ten_cycle.py      ten-cycle run placement and verdicts
# ==============================================================================
import numpy as np
import pytest

import ten_cycle
from measure.waveform import kick_shares
from parts import F_TARGET, N_DIV, T_REF

WARM = {"tank_cm": 0.72, "tail": 0.288, "swing": 0.598, "f": 4.0057e9,
        "held": {"xvco.nbias": 0.4319, "xvco.pk": 0.3729, "xvco.rep": 0.3738}}
DIVIDER = {"delays": {"div8": 346e-12, "div2tspc": 180e-12, "cml2cmos": 130e-12,
                      "div2cml": 45e-12},
           "delay": 701e-12, "restart_edges": 4}


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def test_first_tank_edge_is_half_a_period_after_the_start():
    first, period = ten_cycle.tank_edges(WARM, 27.0)
    assert period == pytest.approx(1 / F_TARGET)
    assert period / 2 < first < period / 2 + 10e-12


def test_release_falls_between_clk1g_edges():
    place = ten_cycle.placement(WARM, DIVIDER, 27.0)
    clock = ten_cycle.STAGE_SPLIT * place["period"]
    to_clk1g = DIVIDER["delay"] - DIVIDER["delays"]["div8"]
    phase = (place["release"] - place["tank"] - to_clk1g) % clock
    assert phase == pytest.approx(clock / 2)
    assert ten_cycle.RELEASE_AFTER <= place["release"] < ten_cycle.RELEASE_AFTER + clock


def test_first_fb_edge_follows_the_restart_edges():
    place = ten_cycle.placement(WARM, DIVIDER, 27.0)
    clock = ten_cycle.STAGE_SPLIT * place["period"]
    to_clk1g = DIVIDER["delay"] - DIVIDER["delays"]["div8"]
    last_clk1g = place["fb"] - DIVIDER["delays"]["div8"]
    assert (last_clk1g - place["release"]) / clock == pytest.approx(3.5)
    edge = (last_clk1g - place["tank"] - to_clk1g) / place["period"]
    assert edge == pytest.approx(round(edge), abs=1e-6)
    assert round(edge) % ten_cycle.STAGE_SPLIT == 0
    assert place["ref"] == pytest.approx(place["fb"] - ten_cycle.REF_LEAD)


def test_more_restart_edges_move_the_first_fb_edge_by_clk1g_periods():
    early = ten_cycle.placement(WARM, DIVIDER, 27.0)
    late = ten_cycle.placement(WARM, dict(DIVIDER, restart_edges=5), 27.0)
    assert late["fb"] - early["fb"] == pytest.approx(ten_cycle.STAGE_SPLIT / F_TARGET)
    assert late["release"] == pytest.approx(early["release"])


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def result(count=N_DIV * 10, fb_edges=10, gains=(0.004, 0.12), lead=60e-12, charge=1e-3):
    return {"delays": DIVIDER["delays"], "count": count, "fb_edges": fb_edges,
            "lead": lead, "first_lead": 100e-12, "gains": gains,
            "drift": 0.5e-12, "charge": charge, "fb_period": T_REF,
            "first_edge_shift": 3e-12, "release": 2.9e-9, "driver": 90e-12, "stop": 87e-9, "points": 17000,
            "seconds": 300.0, "power": 9.8e-3}


def test_figures_of_a_locked_run():
    figures = ten_cycle.ten_cycle_figures(result())
    assert figures["right_count"] == 1 and figures["right_sign"] == 1
    assert figures["power_mw"] == pytest.approx(9.8)
    assert figures["ten_drift_mhz"] == pytest.approx(-2.5)
    assert figures["ten_divider_delay_ps"] == pytest.approx(701)


def test_figures_catch_a_wrong_count_or_sign():
    assert ten_cycle.ten_cycle_figures(result(count=N_DIV * 10 - 1))["right_count"] == 0
    assert ten_cycle.ten_cycle_figures(result(fb_edges=11))["right_count"] == 0
    assert ten_cycle.ten_cycle_figures(result(gains=(-0.004, 0.12)))["right_sign"] == 0
    assert ten_cycle.ten_cycle_figures(result(charge=-1e-3))["right_sign"] == 0
    assert ten_cycle.ten_cycle_figures(result(lead=0.0))["right_sign"] == 0
    assert np.isfinite(list(ten_cycle.ten_cycle_figures(result()).values())).all()


# ------------------------------------------------------------------------------
# Correction
# ------------------------------------------------------------------------------

LOOP = {"kv": 360e6, "c1": 19e-12, "c2": 0.9e-12, "tau": 11.9e-9}


def test_pump_charge_weighs_both_filter_nodes():
    time = np.arange(0, 90e-9, 1e-12)
    ref = 6e-9 + T_REF * np.arange(11)
    c1 = 0.50 + 2e-3 * (time > 40e-9)
    vctrl = 0.50 + 4e-3 * (time > 40e-9) + 0.01 * np.sin(2 * np.pi * 4e9 * time)
    charge = ten_cycle.pump_charge(time, {"v(xpll.c1)": c1, "v(xpll.vctrl)": vctrl}, ref, LOOP)
    assert charge == pytest.approx((19 * 2e-3 + 0.9 * 4e-3) / 19.9, rel=1e-3)


def test_correction_of_a_known_loop():
    # ki from the charge; kp and drift fitted with it
    ki = LOOP["kv"] / 4.0e9 * T_REF * 1.5 / 100.0
    shares = kick_shares(LOOP["tau"] / T_REF, 11)
    offsets = [100e-12]
    for k in range(10):
        past = np.array(offsets)
        offsets.append(offsets[-1] + 0.3e-12 * k - ki * past.sum()
                       - 0.14 * np.dot(shares[:k + 1][::-1], past))
    offsets = np.array(offsets)
    charge = 1.5 / 100.0 * offsets[:10].sum()
    found_ki, kp, drift = ten_cycle.correction(offsets, charge, LOOP)
    assert found_ki == pytest.approx(ki, rel=1e-9)
    assert kp == pytest.approx(0.14, rel=1e-6) and drift == pytest.approx(0.3e-12, rel=1e-6)
    assert ten_cycle.correction(offsets, -charge, LOOP)[0] < 0


# ------------------------------------------------------------------------------
# Fractional mode
# ------------------------------------------------------------------------------

def test_fractional_ratios_are_the_modulators_from_the_chosen_step():
    ratios = ten_cycle.frac_ratios()
    assert ratios == [32, 30, 35, 28, 35, 29, 34, 30, 33, 31]
    assert ten_cycle.frac_ratios(skip=ten_cycle.FRAC_SKIP + 1)[:9] == ratios[1:]


def test_each_word_changes_after_the_edge_before_its_division():
    period = 0.25e-9
    _, changes = ten_cycle.word_sources([28, 36, 30], 5e-9, period)
    assert changes == pytest.approx([5e-9 + ten_cycle.WORD_AFTER,
                                     5e-9 + 28 * period + ten_cycle.WORD_AFTER])


def test_word_sources_drive_each_bit_of_ratio_less_28():
    lines, _ = ten_cycle.word_sources([28, 36], 5e-9, 0.25e-9)
    bit3 = next(line for line in lines.splitlines() if line.startswith("vra3"))
    bit0 = next(line for line in lines.splitlines() if line.startswith("vra0"))
    assert bit3.startswith("vra3 ra3_drv 0 pwl(0 0 ") and bit3.endswith(" {vdd})")
    assert bit0 == "vra0 ra0_drv 0 pwl(0 0)"


def test_division_counts_take_each_edge_back_by_the_guard():
    period = 0.25e-9
    tank = np.arange(200) * period
    edges = np.array([10, 42, 72]) * period + 0.4e-9
    assert ten_cycle.division_counts(tank, edges, 0.4e-9 + period / 2) == [32, 30]
    assert ten_cycle.division_counts(tank, edges, 0.4e-9 + period / 2)[::-1] != [32, 30]


def test_fractional_figures_need_every_count_and_enough_signs():
    ten = {"ratios": [32, 30], "counts": [32, 30], "signs": [True] * 5, "offsets": [0.1e-9],
           "first_offset": 0.1e-9, "clearance": 2e-9, "shift": 0.0, "c1_step": 1e-3,
           "power": 1e-2, "driver": 9e-11, "mux": 1e-10, "stop": 8e-8, "points": 1,
           "seconds": 1.0}
    assert ten_cycle.frac_ten_cycle_figures(ten)["ten_right"] == 1
    assert ten_cycle.frac_ten_cycle_figures(dict(ten, counts=[32, 31]))["ten_right"] == 0
    assert ten_cycle.frac_ten_cycle_figures(dict(ten, signs=[True] * 4))["ten_right"] == 0
    assert ten_cycle.frac_ten_cycle_figures(dict(ten, signs=[True] * 4 + [False]))["ten_right"] == 0
