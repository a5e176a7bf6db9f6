# ==============================================================================
# test_logic_outsel.py   out_sel codes seen through the postdiv synchronisers
# ==============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))

from postdiv_view import SYNC_CYCLES, bit_changes, faster_codes, seen_codes  # noqa: E402


def test_bit_changes_of_a_stepped_trace():
    trace = [(10, 0b01), (11, 0b01), (14, 0b11)]
    assert bit_changes(0b00, trace) == [(10, 0, 1), (14, 1, 1)]


def test_one_bit_steps_spaced_by_the_synchroniser_are_safe():
    trace = [(0, 0b11), (SYNC_CYCLES, 0b01)]
    assert faster_codes(0b10, 0b01, trace) == []
    assert seen_codes(0b10, bit_changes(0b10, trace)) == {0b10, 0b11, 0b01}


def test_steps_closer_than_the_synchroniser_can_swap():
    trace = [(0, 0b11), (SYNC_CYCLES - 1, 0b01)]
    assert faster_codes(0b10, 0b01, trace) == [0b00]


def test_two_bits_at_once_pass_through_2_ghz():
    assert faster_codes(0b01, 0b10, [(0, 0b10)]) == [0b00]
    assert faster_codes(0b10, 0b01, [(0, 0b01)]) == [0b00]


def test_slower_intermediate_codes_are_allowed():
    assert faster_codes(0b00, 0b11, [(0, 0b11)]) == []
    assert faster_codes(0b11, 0b00, [(0, 0b00)]) == []


def test_limit_is_the_faster_of_old_and_new():
    # 11 -> 01 -> 00 with the steps swapped shows 10 (0.5 GHz), slower than both ends
    trace = [(0, 0b01), (1, 0b00)]
    assert faster_codes(0b11, 0b00, trace) == []
    assert faster_codes(0b00, 0b11, [(0, 0b01), (1, 0b11)]) == []


def test_garbled_traces_fail():
    with pytest.raises(ValueError):
        faster_codes(0b00, 0b01, [(0, 4)])
    with pytest.raises(ValueError):
        faster_codes(0b00, 0b01, [(3, 0b01), (3, 0b00)])
    with pytest.raises(ValueError):
        faster_codes(0b00, 5, [(0, 0b01)])
    with pytest.raises(ValueError):
        bit_changes(None, [(0, 0b01)])
