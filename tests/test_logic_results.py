# ==============================================================================
# test_logic_results.py  logic bench records, verdicts and summary
# ==============================================================================
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))

from bench_results import (ResultError, read_records, read_verdicts, summarise,  # noqa: E402
                           write_record)

XML = """<?xml version="1.0" ?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="reset" classname="logic_cases" time="0.3"/>
    <testcase name="cold_typ" classname="logic_cases" time="4.6">
      <failure message="locked never rose"/>
    </testcase>
    <testcase name="cold_slow" classname="logic_cases" time="0.8"/>
  </testsuite>
</testsuites>
"""


@pytest.fixture
def records(tmp_path):
    path = tmp_path / "records.jsonl"
    write_record(path, "reset", [], {"unknown_outputs": 0})
    write_record(path, "cold_typ", ["locked never rose"], {"closure_us": 4.9})
    write_record(path, "cold_slow", [], {"lock_us": 7.45, "band": 6})
    return path


@pytest.fixture
def verdicts(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(XML)
    return path


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_records_read_back(records):
    found = read_records(records)
    assert list(found) == ["reset", "cold_typ", "cold_slow"]
    assert found["cold_slow"]["figures"] == {"lock_us": 7.45, "band": 6}
    assert found["cold_typ"]["passed"] is False
    assert found["reset"]["passed"] is True


def test_record_with_an_error_does_not_pass(tmp_path):
    path = tmp_path / "records.jsonl"
    write_record(path, "cold_fast", [], {}, error="ModelError: band code 16 is out of range")
    assert read_records(path)["cold_fast"]["passed"] is False


@pytest.mark.parametrize("line", [
    "{not json",
    json.dumps({"case": "reset", "passed": True, "failures": [], "figures": {}}),
    json.dumps({"case": "Reset", "passed": True, "failures": [], "figures": {}, "error": None}),
    json.dumps({"case": "reset", "passed": True, "failures": ["x"], "figures": {},
                "error": None}),
    json.dumps({"case": "reset", "passed": True, "failures": [], "figures": {"lock_us": "7"},
                "error": None}),
    '{"case": "reset", "passed": true, "failures": [], "figures": {"lock_us": NaN}, '
    '"error": null}',
    json.dumps([1, 2]),
])
def test_garbled_record_fails(tmp_path, line):
    path = tmp_path / "records.jsonl"
    path.write_text(line + "\n")
    with pytest.raises(ResultError):
        read_records(path)


def test_case_recorded_twice_fails(records):
    write_record(records, "reset", [], {"unknown_outputs": 0})
    with pytest.raises(ResultError):
        read_records(records)


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(ResultError):
        read_records(tmp_path / "none.jsonl")


# ------------------------------------------------------------------------------
# cocotb verdicts
# ------------------------------------------------------------------------------

def test_verdicts_read_pass_and_failure(verdicts):
    assert read_verdicts(verdicts) == {"reset": True, "cold_typ": False, "cold_slow": True}


def test_missing_or_garbled_verdicts_fail(tmp_path):
    with pytest.raises(ResultError):
        read_verdicts(tmp_path / "none.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text(XML[:200])
    with pytest.raises(ResultError):
        read_verdicts(garbled)


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def test_summary_counts_failures_and_figures(records, verdicts):
    summary = summarise(["reset", "cold_typ", "cold_slow"], read_records(records),
                        read_verdicts(verdicts))
    assert summary.failed == ["cold_typ"]
    assert summary.broken == []
    assert summary.unknown_outputs == 0
    assert summary.figures["case_reset"] == 1
    assert summary.figures["case_cold_typ"] == 0
    assert summary.figures["case_cold_slow"] == 1
    assert summary.figures["cold_slow_lock_us"] == 7.45
    assert any("locked never rose" in message for message in summary.messages)


def test_case_that_never_ran_fails_and_is_broken(records, verdicts):
    summary = summarise(["reset", "cold_typ", "cold_slow", "cold_fast"],
                        read_records(records), read_verdicts(verdicts))
    assert summary.failed == ["cold_typ", "cold_fast"]
    assert summary.broken == ["cold_fast"]
    assert summary.figures["case_cold_fast"] == 0


def test_verdict_failure_beats_a_passing_record(records, tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(XML.replace('<testcase name="cold_slow" classname="logic_cases" time="0.8"/>',
                                '<testcase name="cold_slow" classname="logic_cases" time="0.8">'
                                '<error message="crash"/></testcase>'))
    summary = summarise(["reset", "cold_typ", "cold_slow"], read_records(records),
                        read_verdicts(path))
    assert summary.failed == ["cold_typ", "cold_slow"]


def test_unknown_outputs_come_from_the_reset_case(tmp_path, verdicts):
    path = tmp_path / "records.jsonl"
    write_record(path, "reset", ["unknown outputs after reset: band[2]"],
                 {"unknown_outputs": 3})
    write_record(path, "cold_typ", [], {})
    write_record(path, "cold_slow", [], {})
    summary = summarise(["reset", "cold_typ", "cold_slow"], read_records(path),
                        read_verdicts(verdicts))
    assert summary.unknown_outputs == 3
    assert "reset" in summary.failed


def test_no_reset_case_gives_no_unknown_count(tmp_path, verdicts):
    path = tmp_path / "records.jsonl"
    write_record(path, "cold_typ", [], {})
    summary = summarise(["reset", "cold_typ"], read_records(path), read_verdicts(verdicts))
    assert summary.unknown_outputs is None
    assert "reset" in summary.broken
