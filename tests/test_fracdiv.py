# ==============================================================================
# test_fracdiv.py        fractional divider bench on known edges
# ==============================================================================
import math
import os

import numpy as np
import pytest

import fracdiv
from measure.waveform import MeasurementError

CASES = "tests/cases"
VDD = 1.2
F_TANK = 4.0e9
T_TANK = 1 / F_TANK
STAGES = {"div23cml": 40e-12, "cml2cmos": 120e-12, "mmd": 60e-12}
DELAY = sum(STAGES.values())


# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

def edge_times(ratios, first_cycle=40, delay=DELAY):
    """fbf edges after tank cycle first_cycle and each division of ratios, tank edges at
    whole periods."""
    cycles = first_cycle + np.concatenate([[0], np.cumsum(ratios)])
    return cycles * T_TANK + delay


def tank_edges(stop):
    return np.arange(0, stop, T_TANK)


def square(time, rises, width):
    level = np.zeros_like(time)
    for rise in rises:
        level += VDD * (np.clip((time - rise) / 20e-12 + 0.5, 0, 1)
                        - np.clip((time - rise - width) / 20e-12 + 0.5, 0, 1))
    return level


def run_data(ratios, release=3e-9, first_cycle=40, held=(), currents=(2e-3, 0.8e-3, 0.4e-3),
             step=1e-12):
    """A wrdata dict of a run: tank at 4 GHz, fp - fn falling STAGES['div23cml'] after
    every tank rise, clkf rising STAGES['cml2cmos'] after that, and fbf rising
    STAGES['mmd'] after the clkf edge of each division's end."""
    edges = edge_times(ratios, first_cycle)
    time = np.arange(0, edges[-1] + 2e-9, step)
    tank = 0.45 * np.sin(2 * math.pi * F_TANK * time)
    cml = -0.2 * np.sin(2 * math.pi * F_TANK * (time - STAGES["div23cml"]))
    clock_rises = np.arange(0, time[-1], T_TANK) + STAGES["div23cml"] + STAGES["cml2cmos"]
    data = {"time": time,
            "v(tankp)": 0.6 + 0.5 * tank, "v(tankn)": 0.6 - 0.5 * tank,
            "v(fp)": 0.9 + 0.5 * cml, "v(fn)": 0.9 - 0.5 * cml,
            "v(clkf)": square(time, clock_rises, 0.5 * T_TANK),
            "v(fbf)": square(time, list(held) + list(edges), 2e-9),
            "v(rst)": VDD * np.clip((release - time) / 40e-12 + 0.5, 0, 1),
            "v(vdd)": np.full_like(time, VDD)}
    for source, current in zip(fracdiv.SUPPLIES.values(), currents):
        data[f"i({source})"] = np.full_like(time, -current)
    return data


def planned(ratios, first_cycle=40):
    """The plan whose predicted edges are those of run_data."""
    restart = fracdiv.Restart(3e-9, first_cycle - 3e-9 * F_TANK, DELAY)
    return fracdiv.plan(F_TANK, ratios, restart)


# ------------------------------------------------------------------------------
# Word schedule and contract
# ------------------------------------------------------------------------------

def test_plan_applies_each_word_after_the_edge_before_its_division():
    restart = fracdiv.Restart(3e-9, 8.0, 0.5e-9)
    found = fracdiv.plan(F_TANK, (28, 36, 30), restart)
    first = 3e-9 + 8 * T_TANK + 0.5e-9
    assert found.edges == pytest.approx(first + np.array([0, 28, 64, 94]) * T_TANK)
    assert found.changes[0] == (0.0, 28)
    assert [word for _, word in found.changes] == [28, 36, 30]
    assert [time for time, _ in found.changes[1:]] == pytest.approx(
        [first + 2e-9, first + 28 * T_TANK + 2e-9])
    assert found.stop == pytest.approx(found.edges[-1] + 2e-9)


@pytest.mark.parametrize("ratios", [(27, 30), (30, 37), ()])
def test_plan_refuses_ratios_outside_the_range(ratios):
    with pytest.raises(ValueError):
        fracdiv.plan(F_TANK, ratios, fracdiv.Restart(3e-9, 8.0, 0.5e-9))


def test_words_in_force_take_the_word_present_just_before_each_edge():
    changes = [(0.0, 30), (5e-9, 33), (13e-9, 28)]
    edges = [4e-9, 6e-9, 12.99e-9, 13e-9, 13.01e-9]
    # a change at the very time of an edge is not yet present before it
    assert fracdiv.words_in_force(changes, edges) == [30, 33, 33, 33, 28]


def test_words_in_force_refuse_an_unordered_schedule():
    with pytest.raises(ValueError):
        fracdiv.words_in_force([(0.0, 30), (5e-9, 33), (4e-9, 28)], [6e-9])
    with pytest.raises(ValueError):
        fracdiv.words_in_force([(1e-9, 30)], [6e-9])


def test_clearance_is_the_nearest_change_to_any_edge():
    changes = [(0.0, 30), (5e-9, 33), (13e-9, 28)]
    assert fracdiv.clearance(changes, [4.2e-9, 11e-9, 13.3e-9]) == pytest.approx(0.3e-9)
    assert fracdiv.clearance(changes, [13.3e-9, 4.2e-9]) == pytest.approx(0.3e-9)
    assert fracdiv.clearance([(0.0, 30)], [4e-9]) == math.inf


# ------------------------------------------------------------------------------
# Cycle counts
# ------------------------------------------------------------------------------

RATIOS = (28, 36, 29, 35, 30, 34, 31, 33, 32)


@pytest.mark.parametrize("delay", [0.22e-9, 3 * T_TANK, 3 * T_TANK - 1e-12, 0.7e-9])
def test_counts_are_the_ratios_whatever_the_delay(delay):
    edges = edge_times(RATIOS, delay=delay)
    counts, steady = fracdiv.cycle_counts(tank_edges(edges[-1] + 1e-9), edges)
    assert counts == list(RATIOS)
    assert all(steady)


def test_counts_hold_with_small_wander_on_a_crossing():
    edges = edge_times(RATIOS, delay=3 * T_TANK)
    edges[1::2] += 0.1 * T_TANK
    edges[2::2] -= 0.1 * T_TANK
    counts, steady = fracdiv.cycle_counts(tank_edges(edges[-1] + 1e-9), edges)
    assert counts == list(RATIOS)
    assert all(steady)


@pytest.mark.parametrize("shift", [T_TANK, -T_TANK])
def test_an_edge_one_cycle_off_miscounts_both_its_divisions(shift):
    edges = edge_times(RATIOS)
    edges[4] += shift
    counts, _ = fracdiv.cycle_counts(tank_edges(edges[-1] + 1e-9), edges)
    step = int(round(shift / T_TANK))
    assert counts[3] == RATIOS[3] + step
    assert counts[4] == RATIOS[4] - step
    assert counts[:3] + counts[5:] == list(RATIOS[:3] + RATIOS[5:])


def test_an_edge_off_the_common_phase_is_not_steady():
    edges = edge_times(RATIOS)
    edges[6] += 0.45 * T_TANK
    _, steady = fracdiv.cycle_counts(tank_edges(edges[-1] + 1e-9), edges)
    assert not steady[6]
    assert sum(steady) == len(edges) - 1


def test_counts_refuse_an_edge_outside_the_tank():
    edges = edge_times(RATIOS)
    with pytest.raises(MeasurementError):
        fracdiv.cycle_counts(tank_edges(edges[-2]), edges)
    with pytest.raises(MeasurementError):
        fracdiv.cycle_counts([1e-9, 2e-9], edges)


def judged(edges, ratios=RATIOS, count=None):
    plan = planned(ratios)
    tank = tank_edges(max(edges[-1], plan.stop) + 1e-9)
    return fracdiv.divisions(tank, edges, plan.changes, len(ratios) if count is None else count)


def test_divisions_judge_each_count_against_its_word():
    found = judged(edge_times(RATIOS))
    assert [division.word for division in found] == list(RATIOS)
    assert all(division.ok for division in found)


def test_a_count_wrong_by_one_is_caught():
    edges = edge_times(RATIOS)
    edges[5:] += T_TANK
    found = judged(edges)
    assert [number for number, division in enumerate(found) if not division.ok] == [4]
    assert found[4].count == RATIOS[4] + 1


def test_a_missing_edge_is_caught():
    edges = np.delete(edge_times(RATIOS), 5)
    found = judged(edges)
    assert not found[4].ok
    assert found[4].count == RATIOS[4] + RATIOS[5]
    assert found[-1].count is None and not found[-1].ok


def test_a_last_edge_that_never_came_is_caught():
    found = judged(edge_times(RATIOS)[:-1])
    assert [division.ok for division in found] == [True] * (len(RATIOS) - 1) + [False]


def test_divisions_after_the_edges_stop_keep_their_scheduled_words():
    found = judged(edge_times(RATIOS)[:4])
    assert [division.word for division in found] == list(RATIOS)
    assert [division.count is None for division in found] == [False] * 3 + [True] * 6


def test_words_swapped_against_the_edges_are_caught():
    swapped = list(RATIOS)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    found = judged(edge_times(swapped))
    assert [number for number, division in enumerate(found) if not division.ok] == [2, 3]


# ------------------------------------------------------------------------------
# Runs from their waveforms
# ------------------------------------------------------------------------------

def test_measure_gives_counts_delays_restart_and_currents():
    result = fracdiv.measure(run_data(RATIOS), planned(RATIOS))
    assert result.errors == 0 and result.held == 0
    assert result.passed
    assert result.clearance == pytest.approx(2e-9, abs=1e-12)
    assert result.release == pytest.approx(3e-9, abs=1e-12)
    assert np.median(result.delays["total"]) == pytest.approx(DELAY, abs=2e-12)
    assert np.ptp(result.delays["total"]) < 2e-12
    for stage, delay in STAGES.items():
        assert np.median(result.delays[stage]) == pytest.approx(delay, abs=2e-12)
    # tank edges 13 to 40 follow the release at 3 ns
    assert result.restart_cycles == 28
    assert result.currents == pytest.approx({"div23cml": 2e-3, "cml2cmos": 0.8e-3,
                                             "mmd": 0.4e-3}, rel=1e-6)
    figures = fracdiv.sequence_figures(result)
    assert figures["ratio_errors"] == 0 and figures["divisions_judged"] == len(RATIOS)
    assert figures["path_delay_ps"] == pytest.approx(220, abs=2)
    assert figures["idd_total_ma"] == pytest.approx(3.2)


def test_an_edge_while_rst_is_high_is_an_error():
    result = fracdiv.measure(run_data(RATIOS, held=[0.5e-9]), planned(RATIOS))
    assert result.held == 1
    assert result.errors == 1
    assert not result.passed


def test_fbf_high_at_the_release_is_an_error():
    data = run_data(RATIOS)
    data["v(fbf)"] = np.where(data["time"] < 3.05e-9, VDD, data["v(fbf)"])
    result = fracdiv.measure(data, planned(RATIOS))
    assert result.held == 1 and result.errors == 1


def test_fbf_high_only_at_the_start_is_no_error():
    data = run_data(RATIOS)
    data["v(fbf)"] = np.where(data["time"] < 0.2e-9, VDD, data["v(fbf)"])
    assert fracdiv.measure(data, planned(RATIOS)).errors == 0


def test_edges_past_the_judged_divisions_are_not_counted():
    data = run_data(RATIOS)
    keep = data["time"] <= edge_times(RATIOS)[-1] + 0.1e-9
    short = {name: values[keep] for name, values in data.items()}
    result = fracdiv.measure(short, planned(RATIOS[:-2]))
    assert result.errors == 0 and len(result.divisions) == len(RATIOS) - 2


def test_a_word_change_near_an_edge_fails_the_run():
    plan = planned(RATIOS)
    plan.changes[3] = (plan.edges[2] + 0.5e-9, plan.changes[3][1])
    result = fracdiv.measure(run_data(RATIOS), plan)
    assert result.clearance == pytest.approx(0.5e-9, abs=1e-12)
    assert not result.passed
    with pytest.raises(MeasurementError, match="from an fbf edge"):
        fracdiv.clear(result, "run")


def test_read_run_refuses_a_missing_file():
    with pytest.raises(MeasurementError):
        fracdiv.read_run(f"{CASES}/missing.txt")


@pytest.mark.parametrize("case", ["fracdiv_garbled.txt", "fracdiv_no_fbf.txt"])
def test_read_run_refuses_a_garbled_file(case):
    with pytest.raises(MeasurementError):
        fracdiv.read_run(f"{CASES}/{case}")


def test_read_run_takes_a_written_run(tmp_path):
    data = run_data(RATIOS[:2], step=5e-12)
    names = ["time", *fracdiv.VECTORS]
    path = tmp_path / fracdiv.DATA
    np.savetxt(path, np.column_stack([data[name] for name in names]),
               header=" ".join(names), comments="")
    found = fracdiv.read_run(str(path))
    assert fracdiv.measure(found, planned(RATIOS[:2])).errors == 0


# ------------------------------------------------------------------------------
# Highest counted frequency
# ------------------------------------------------------------------------------

def threshold_trial(threshold, tried):
    def trial(frequency):
        tried.append(frequency)
        return frequency <= threshold
    return trial


# the top first, then five or six trials over 56 steps
@pytest.mark.parametrize("threshold, expected, runs", [(4.6123e9, 4.600e9, 7), (4.6e9, 4.600e9, 7),
                                                       (4.0249e9, 4.0e9, 6),
                                                       (5.3999e9, 5.375e9, 7)])
def test_bisection_finds_the_highest_passing_step(threshold, expected, runs):
    tried = []
    found, passed, trials = fracdiv.bisect(threshold_trial(threshold, tried), 4.0e9, 5.4e9, 25e6)
    assert found == pytest.approx(expected)
    assert len(tried) == runs
    assert tried[0] == pytest.approx(5.4e9)
    assert all((frequency <= threshold) == ok for frequency, ok in trials)
    assert passed == any(ok for _, ok in trials)


def test_bisection_stops_at_the_top_when_it_passes():
    tried = []
    found, passed, _ = fracdiv.bisect(threshold_trial(6e9, tried), 4.0e9, 5.4e9, 25e6)
    assert found == pytest.approx(5.4e9)
    assert passed and tried == [pytest.approx(5.4e9)]


def test_bisection_stays_at_the_bottom_when_nothing_passes():
    found, passed, trials = fracdiv.bisect(threshold_trial(3.9e9, []), 4.0e9, 5.4e9, 25e6)
    assert found == pytest.approx(4.0e9)
    assert not passed
    assert trials[-1][0] == pytest.approx(4.025e9)


def test_bisection_refuses_an_empty_bracket():
    with pytest.raises(ValueError):
        fracdiv.bisect(lambda frequency: True, 4.0e9, 4.01e9, 25e6)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossing_command_runs_the_bench_on_its_cells(tmp_path):
    import crossings
    run = next(run for run in crossings.RUNS if run.name == "fracdiv")
    environment = {}
    command = crossings.script_command(str(tmp_path), crossings.CROSSINGS[0], run, environment)
    assert command[1].endswith("benches/fracdiv.py")
    assert command[2:] == ["--crossing", "--at", "4.3", "-j", "1"]
    with open(environment["SIGNOFF_NETLIST"]) as handle:
        text = handle.read()
    for cell in ("div23cml", "cml2cmos", "mmd"):
        assert f"circuits/{cell}.sp" in text
    assert environment["SIGNOFF_DIR"] == str(tmp_path)
    assert environment["SIGNOFF_HEADER"] == str(tmp_path / "header.spice")


def test_crossing_command_takes_a_relative_folder_whole(tmp_path, monkeypatch):
    import crossings
    monkeypatch.chdir(tmp_path)
    os.mkdir("here")
    run = next(run for run in crossings.RUNS if run.name == "fracdiv")
    environment = {}
    crossings.script_command("here", crossings.CROSSINGS[0], run, environment)
    assert environment["SIGNOFF_DIR"] == str(tmp_path / "here")
    assert os.path.isfile(environment["SIGNOFF_NETLIST"])


def test_crossing_rows_read_figures_the_bench_prints():
    import crossings
    result = fracdiv.measure(run_data(RATIOS), planned(RATIOS))
    figures = {**fracdiv.sequence_figures(result), **fracdiv.sequence_figures(result, "_4300mhz"),
               "f_max_ghz": 4.6}
    rows = [row for row in crossings.ROWS if row.run == "fracdiv"]
    assert rows
    for row in rows:
        crossings.row_value(row, figures)
    assert crossings.judge(rows[0], crossings.row_value(rows[0], dict(figures, ratio_errors=1))) \
        == "missed"


# ------------------------------------------------------------------------------
# Sign-off runs: the sequence above the band, then at the band
# ------------------------------------------------------------------------------

class FakeSequence:
    def __init__(self, passed):
        self.passed = passed
        self.errors = 0 if passed else 2
        self.divisions, self.held, self.clearance = [], 0, 2e-9
        self.delays, self.currents, self.restart_cycles = {}, {}, 7


def signoff_figures(monkeypatch, capsys, counts_up_to):
    frequencies = []

    def run(folder, header, netlist, plan, name, count=None, minutes=20):
        frequencies.append(plan.frequency)
        return FakeSequence(plan.frequency <= counts_up_to)

    restart = fracdiv.Restart(3e-9, 7.0, 400e-12)
    delay = FakeSequence(True)
    delay.delays = {"total": [400e-12]}
    monkeypatch.setattr(fracdiv, "run", run)
    monkeypatch.setattr(fracdiv, "path_delay", lambda *arguments: (delay, restart, 400e-12))
    monkeypatch.setattr(fracdiv, "band_frequency", lambda folder, header: {"f": 4.4e9, "runs": 2})
    assert fracdiv.signoff_main("folder", "header", "netlist", 0.0) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return frequencies, {name: float(value) for name, value in figures.items()}


def test_signoff_stops_above_the_band_when_the_sequence_counts_there(monkeypatch, capsys):
    frequencies, figures = signoff_figures(monkeypatch, capsys, 5.0e9)
    assert frequencies == [pytest.approx(4.7e9)]
    assert figures["margin_ghz"] == pytest.approx(0.3)
    assert figures["f_max_trials"] == 1


def test_signoff_falls_back_to_the_band_and_then_to_no_margin(monkeypatch, capsys):
    frequencies, figures = signoff_figures(monkeypatch, capsys, 4.5e9)
    assert frequencies == [pytest.approx(4.7e9), pytest.approx(4.4e9)]
    assert figures["margin_ghz"] == pytest.approx(0.0)
    assert figures["ratio_errors"] == 0


def test_signoff_below_the_band_gives_a_negative_margin(monkeypatch, capsys):
    frequencies, figures = signoff_figures(monkeypatch, capsys, 4.2e9)
    assert frequencies[-1] == pytest.approx(fracdiv.F_SEQUENCE)
    assert figures["margin_ghz"] == pytest.approx(fracdiv.F_SEQUENCE / 1e9 - 4.4)


def test_signoff_with_no_sequence_counting_fails(monkeypatch, capsys):
    with pytest.raises(MeasurementError):
        signoff_figures(monkeypatch, capsys, 3.0e9)
