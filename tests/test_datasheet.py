# ==============================================================================
# test_datasheet.py      datasheet pieces on known inputs
# ==============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))

import datasheet                                                    # noqa: E402


def test_list_table_rows_in_order():
    text = datasheet.list_table(["A", "B"], [["1", "2"], ["3", ""]], [50, 50])
    lines = text.splitlines()
    assert lines[:3] == [".. list-table::", "   :header-rows: 1", "   :widths: 50 50"]
    assert lines[4:] == ["   * - A", "     - B", "   * - 1", "     - 2", "   * - 3", "     - "]


def test_registers_come_from_the_logic_datasheet():
    text = datasheet.registers()
    assert "CTRL" in text and "BAND" in text and "STATUS" in text
    assert "4 Sequences" not in text


def test_registers_missing_section_fails(monkeypatch, tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "logic.rst").write_text("1 Design\n--------\n\nno registers\n")
    monkeypatch.setattr(datasheet, "ROOT", str(tmp_path))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.registers()


def test_open_items_keep_key_and_reason(monkeypatch, tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(
        "lugtank:spec:jitter      not measured yet\n\nflow   not written\n")
    monkeypatch.setattr(datasheet, "ROOT", str(tmp_path))
    assert datasheet.open_items() == [["lugtank:spec:jitter", "not measured yet"],
                                      ["flow", "not written"]]


def test_missing_run_fails(tmp_path):
    errors = (datasheet.DatasheetError, datasheet.results.ResultsError, datasheet.area.AreaError)
    with pytest.raises(errors):
        datasheet.document(str(tmp_path), "no run")
