# ==============================================================================
# test_bank.py           bank code steps on known capacitances
# ==============================================================================
import numpy as np
import pytest

import bank
from measure.waveform import MeasurementError

UNIT = 36e-15
OFFSET = 128e-15


def ladder(errors=None):
    """Capacitance of codes 0 to 15 with a unit step and errors[code] added in LSB."""
    capacitance = OFFSET + UNIT * np.arange(16)
    for code, error in (errors or {}).items():
        capacitance[code] += error * UNIT
    return capacitance


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_even_steps_have_no_dnl():
    result = bank.code_steps(ladder())
    assert result["dnl"] == pytest.approx(0, abs=1e-9)
    assert result["mean"] == pytest.approx(UNIT)


def test_binary_carry_error():
    # An MSB 0.3 LSB heavy makes step 7 to 8 long by 0.3 and leaves the span
    # 0.3 LSB longer, so the mean step grows by 0.02.
    msb = {code: 0.3 for code in range(8, 16)}
    result = bank.code_steps(ladder(msb))
    mean = UNIT * (1 + 0.3 / 15)
    assert result["worst_step"] == 7
    assert result["dnl"] == pytest.approx((1.3 * UNIT - mean) / mean, rel=1e-6)
    assert result["signed"] > 0


def test_short_step_is_negative():
    light = {code: -0.4 for code in range(4, 16)}
    result = bank.code_steps(ladder(light))
    assert result["worst_step"] == 3
    assert result["signed"] < 0
    mean = UNIT * (1 - 0.4 / 15)
    assert result["dnl"] == pytest.approx((mean - 0.6 * UNIT) / mean, rel=1e-6)


def test_worst_is_found_in_either_order():
    early = bank.code_steps(ladder({2: 0.2, 12: -0.1}))
    late = bank.code_steps(ladder({2: -0.1, 12: 0.2}))
    assert early["worst_step"] in (1, 2)
    assert late["worst_step"] in (11, 12)
    assert early["dnl"] == pytest.approx(late["dnl"], rel=1e-6)


def test_doubled_step_is_one_lsb():
    capacitance = ladder()
    capacitance[9:] += UNIT * 15       # step 8 to 9 sixteen units long
    result = bank.code_steps(capacitance)
    assert result["worst_step"] == 8
    assert result["dnl"] == pytest.approx(16 / 2 - 1, rel=1e-6)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("capacitance", [
    [],
    [1e-13, 2e-13],
    [1e-13, float("nan"), 3e-13, 4e-13],
    ladder()[::-1],
    np.full(16, OFFSET),
])
def test_bad_input_fails(capacitance):
    with pytest.raises(MeasurementError):
        bank.code_steps(capacitance)


def test_deck_sets_every_code():
    text = bank.deck("bank.spice", 1.2)
    assert text.count("ac lin 1") == 16
    assert "alter vb3 = 1.2000" in text
    assert "print cbank_15" in text
