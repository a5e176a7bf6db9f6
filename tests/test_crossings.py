# ==============================================================================
# test_crossings.py      crossings table from known ngspice logs
# ==============================================================================
import os

import pytest

import crossings
from crossings import Row, RunFailed

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "crossings_pump.log")


def case_figures():
    with open(CASE) as handle:
        return crossings.parse_figures(handle.read())


# ------------------------------------------------------------------------------
# Figures of a log
# ------------------------------------------------------------------------------

def test_figures_of_a_known_log():
    figures = case_figures()
    assert figures["iup_085"] == pytest.approx(160.8e-6)
    assert figures["spe"] == pytest.approx(-1.2e-12)
    assert figures["nfail"] == 0


def test_last_figure_of_a_name_wins():
    assert case_figures()["icp"] == pytest.approx(149e-6)


def test_log_without_figures_fails():
    with pytest.raises(RunFailed):
        crossings.parse_figures("Circuit: * typ\nreset_up = garbled\n")


def test_aborted_log_fails():
    with pytest.raises(RunFailed):
        crossings.parse_figures("osc_f = 4e9\ndoAnalyses: TRAN:  Timestep too small\n")


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(-3.0, 2.0), (2.0, -3.0)])
def test_spread_keeps_the_sign_of_the_farthest(values):
    assert crossings.pick_value(list(values), "spread") == -3.0


@pytest.mark.parametrize("values", [(1.0, 4.0), (4.0, 1.0)])
def test_least_and_greatest_in_either_order(values):
    assert crossings.pick_value(list(values), "min") == 1.0
    assert crossings.pick_value(list(values), "max") == 4.0


def test_row_scales_its_figure():
    row = Row("pfd", "reset", "pump", ("reset_up", "reset_dn"), 1e12, "ps", 150, 250, pick="max")
    assert crossings.row_value(row, case_figures()) == pytest.approx(201.0)


def test_mismatch_row_misses_above_two_percent():
    row = Row("pump", "mismatch", "pump", ("mismatch_085_pct",), 1, "%", -2, 2, pick="spread")
    value = crossings.row_value(row, case_figures())
    assert value == pytest.approx(3.158)
    assert crossings.judge(row, value) == "missed"
    assert crossings.judge(row, -value) == "missed"
    assert crossings.judge(row, 1.9) == "met"


def test_missing_figure_fails_the_row():
    row = Row("pump", "gain", "pump", ("slope", "no_such_figure"), pick="max")
    with pytest.raises(RunFailed):
        crossings.row_value(row, case_figures())


def test_failed_run_fails_its_rows():
    row = crossings.ROWS[0]
    assert crossings.cell(row, None) == ("failed", None)


def test_every_row_names_a_run():
    names = {run.name for run in crossings.RUNS}
    assert all(row.run in names for row in crossings.ROWS)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_changed_parameters_follow_the_includes(tmp_path):
    run = crossings.Run("osc_top", "osc.sp", {"code": 0, "vc": 0.85})
    files = crossings.prepare(str(tmp_path), crossings.CROSSINGS[1], run)
    deck = (tmp_path / "osc.sp").read_text().splitlines()
    include = next(i for i, line in enumerate(deck) if line.startswith(".include"))
    assert os.path.isabs(deck[include].split()[1])
    assert deck[include + 1:include + 3] == [".param code = 0", ".param vc = 0.85"]
    header = (tmp_path / "header.spice").read_text()
    assert ".temp 125" in header and "vdd=1.14" in header and "mos_ff" in header
    assert files == ["header.spice", "osc.sp"]


def test_passives_apart_from_devices(tmp_path):
    crossing = next(c for c in crossings.CROSSINGS if c.name == "ss_bcs")
    crossings.prepare(str(tmp_path), crossing, crossings.Run("vmon", "vmon.sp"))
    header = (tmp_path / "header.spice").read_text()
    assert "mos_ss" in header and "res_bcs" in header and "cap_bcs" in header
    assert "res_wcs" not in header


def test_unknown_passive_corner_fails():
    from corner_header import header
    with pytest.raises(SystemExit):
        header("fast", 125, 1.14, "nokit")


def test_table_keeps_a_failed_run():
    figures = case_figures()
    figures["slope_over_icp"] = 1.1
    records = [{"crossing": "fast_hot", "run": "pump", "status": "ran", "seconds": 1,
                "figures": figures, "date": "2026-12-21"},
               {"crossing": "slow_cold", "run": "pump", "status": "failed: ngspice exited with 1",
                "seconds": 1, "figures": None, "date": "2026-12-21"}]
    chosen = [c for c in crossings.CROSSINGS if c.name in ("slow_cold", "fast_hot")]
    text, missed = crossings.table(records, chosen, "abc1234")
    mismatch = next(line for line in text.splitlines() if "| mismatch" in line)
    assert "failed" in mismatch and "**3.158** missed" in mismatch
    assert "pump, mismatch, 0.35 to 0.85 V, slow_cold: failed" in missed
    assert "pump, mismatch, 0.35 to 0.85 V, fast_hot: missed" in missed
