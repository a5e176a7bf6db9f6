# ==============================================================================
# test_area.py           area report footprints on known netlists
# ==============================================================================
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))

import area                                                         # noqa: E402

NETLIST = """
.subckt unit a b vdd vss mult=1
xn  a b vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m={mult}  $ two fingers
.ends unit
.subckt top a b vdd vss
xc  a b cap_cmim w=10u l=5u
xr  a b vss rppd w=0.5u l=20u b=0
xu1 a b vdd vss unit mult=3
Cwa a vss 5f
.ends top
"""


# ------------------------------------------------------------------------------
# Footprints
# ------------------------------------------------------------------------------

def test_each_device_rule():
    subckts = area.read_subckts(NETLIST)
    finger = (4 / 2 + area.FINGER_EXTRA) * (0.5 + area.GATE_PITCH_EXTRA)
    mim = (10 + area.MIM_EXTRA) * (5 + area.MIM_EXTRA)
    resistor = (0.5 + area.RES_WIDTH_EXTRA) * (20 + area.RES_HEADS)
    assert area.footprint(subckts, "unit") == pytest.approx((2 * finger, 0.0))
    transistors, passives = area.footprint(subckts, "top")
    assert transistors == pytest.approx(3 * 2 * finger)
    assert passives == pytest.approx(mim + resistor)


def test_ideal_element_fails():
    subckts = area.read_subckts(".subckt bad a b\nr1 a b 1k\n.ends bad\n")
    with pytest.raises(area.AreaError):
        area.footprint(subckts, "bad")


def test_missing_size_or_parameter_fails():
    with pytest.raises(area.AreaError):
        area.footprint(area.read_subckts(".subckt s a\nxn a a a a sg13_lv_nmos l=1u\n.ends s\n"), "s")
    with pytest.raises(area.AreaError):
        area.footprint(area.read_subckts(
            ".subckt s a\nxn a a a a sg13_lv_nmos w=1u l=1u m={count}\n.ends s\n"), "s")
    with pytest.raises(area.AreaError):
        area.footprint(area.read_subckts(NETLIST), "nosuch")


def test_bank_allowance_reproduces_the_bank():
    rows, allowance = area.report(6000.0, 5000.0)
    found = dict((block, size) for block, size, _ in rows)
    assert found["bank"] == 6000.0
    assert allowance == pytest.approx(6000.0 / sum(area.block_footprint("bank")))
    assert found["pll_ctrl"] == 5000.0
    assert found["coil_tank"] == pytest.approx((170 + 2 * area.COIL_KEEPOUT) ** 2)
    assert set(area.coil_sizes()) == {"coil_tank", "coil_trap_p", "coil_trap_n"}


# ------------------------------------------------------------------------------
# Run figures
# ------------------------------------------------------------------------------

def test_printed_figure_once(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("core_area_um2 = 4321.5\nother = 1\n")
    assert area.printed_figure(str(log), "core_area_um2") == 4321.5
    log.write_text("core_area_um2 = 1\ncore_area_um2 = 2\n")
    with pytest.raises(area.AreaError):
        area.printed_figure(str(log), "core_area_um2")
    with pytest.raises(area.AreaError):
        area.printed_figure(str(tmp_path / "missing.log"), "core_area_um2")


def test_bank_area_needs_its_figure(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"figures": {"bank.area_um2": 6031.9}}))
    assert area.bank_area(str(tmp_path)) == 6031.9
    (tmp_path / "report.json").write_text(json.dumps({"figures": {}}))
    with pytest.raises(area.AreaError):
        area.bank_area(str(tmp_path))
