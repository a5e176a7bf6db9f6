# ==============================================================================
# test_logic_trace.py    events in logic bench cycle records
# ==============================================================================
import os
import sys
from types import SimpleNamespace

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))

from loop_trace import (boost_expected, boost_misses, falls, relock_starts, rises,  # noqa: E402
                        search_starts, unknown_bits, value_of)


def history(**columns):
    length = len(next(iter(columns.values())))
    return [SimpleNamespace(**{name: values[i] for name, values in columns.items()})
            for i in range(length)]


def test_value_of_binary_text():
    assert value_of("0101") == 5
    assert value_of("1") == 1
    assert value_of("01x1") is None
    assert value_of("z") is None
    assert value_of("") is None


def test_unknown_bits_are_named_msb_first():
    found = unknown_bits({"band": "1x0z", "locked": "0", "out_sel": "11"},
                         {"band": 4, "out_sel": 2})
    assert found == ["band[2]", "band[0]"]
    assert unknown_bits({"locked": "X"}, {}) == ["locked[0]"]


def test_unknown_bits_refuse_a_wrong_width():
    with pytest.raises(ValueError):
        unknown_bits({"band": "101"}, {"band": 4})


def test_rises_and_falls_of_a_known_pulse_train():
    trace = history(locked=[0, 1, 1, 0, 0, 1, 0])
    assert rises(trace, "locked") == [1, 5]
    assert falls(trace, "locked") == [3, 6]
    assert rises(trace, "locked", start=2) == [5]


def test_search_and_relock_are_told_apart():
    #               0  1  2  3  4  5  6  7  8  9 10 11 12
    hold    =      [0, 1, 1, 1, 0, 0, 1, 1, 1, 1, 1, 0, 0]
    div_rst =      [0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0]
    band    =      [7, 7, 7, 7, 7, 7, 8, 8, 8, 8, 8, 5, 5]
    trace = history(hold=hold, div_rst=div_rst, band=band)
    assert relock_starts(trace) == [1]
    assert search_starts(trace) == [7]


def test_restart_with_another_code_is_no_search_start():
    trace = history(hold=[1, 1, 1, 1], div_rst=[0, 1, 0, 1], band=[8, 12, 12, 14])
    assert search_starts(trace) == []


def test_open_hold_pulse_is_not_yet_a_relock():
    trace = history(hold=[0, 1, 1, 1], div_rst=[0, 0, 0, 0], band=[3, 3, 3, 3])
    assert relock_starts(trace) == []


def boost_trace():
    # enable rises at 1; start-up and search to 6; track; relock 9 to 10; track;
    # search 13 to 16 with its restart at 14; enable falls at 18 and rises at 20
    return history(enable=[0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 1, 1, 1],
                   hold=[1, 1, 1, 1, 1, 1, 0, 0, 0, 1, 1, 0, 0, 1, 1, 1, 1, 0, 1, 1, 1, 1, 1],
                   div_rst=[0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0],
                   band=[8] * 23)


def test_boost_from_enable_and_each_search_until_hold_falls():
    expected = [0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 1, 1]
    assert boost_expected(boost_trace()) == expected


def test_boost_misses_name_the_wrong_cycles():
    trace = boost_trace()
    for record, value in zip(trace, boost_expected(trace) + [1]):
        record.amp_fast = value
    assert boost_misses(trace) == []
    trace[9].amp_fast = 1
    trace[20].amp_fast = 0
    assert boost_misses(trace) == [9, 20]
    assert boost_misses(trace, start=15) == [20]
