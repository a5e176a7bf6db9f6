# ==============================================================================
# test_loop_summary.py   closing lines of a loop run for make loop
# ==============================================================================
import loop_summary

LOG = """oscillator
locked = 1
loop_minutes = 19.1
typ: locked (settling run settled, ten-cycle count right, correction sign right)
typ: static phase error -13.5 ps
typ: power 10.86 mW
"""


def test_closing_lines_in_order():
    assert loop_summary.closing_lines(LOG, "typ") == [
        "typ: locked (settling run settled, ten-cycle count right, correction sign right)",
        "typ: static phase error -13.5 ps",
        "typ: power 10.86 mW"]


def test_a_loop_that_did_not_lock_still_reports():
    text = LOG.replace("typ: locked", "typ: NOT locked").replace("locked = 1", "locked = 0")
    assert loop_summary.closing_lines(text, "typ")[0].startswith("typ: NOT locked")


def test_another_corner_is_not_taken():
    assert loop_summary.closing_lines(LOG, "slow") is None


def test_a_failed_run_has_no_summary():
    failed = "oscillator\nloop.py: settling: timestep too small\n"
    assert loop_summary.closing_lines(failed, "typ") is None


def test_figures_without_closing_lines_fail():
    assert loop_summary.closing_lines(LOG.replace("typ: power 10.86 mW\n", ""), "typ") is None


def test_missing_run_folder_fails(tmp_path):
    assert loop_summary.main(["loop_summary.py", str(tmp_path), "typ"]) == 1
