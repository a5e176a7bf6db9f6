# ==============================================================================
# test_merge_fingers.py  finger merge of extracted netlists
# ==============================================================================
import importlib.util
import os
import subprocess
import sys

import pytest

# layout/ also holds bank.py, which must not hide the bench of that name
SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout",
                      "merge_fingers.py")
SPEC = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

FINGER = "sg13_lv_nmos ad={ad} pd={pd} as={as_} ps={ps} w=5u l=0.13u pre_layout=0"


def finger(name, drain, source, ad="1p", pd="5u", as_="2p", ps="6u", gate="g", bulk="vss"):
    return f"{name} {drain} {gate} {source} {bulk} " + FINGER.format(ad=ad, pd=pd, as_=as_, ps=ps)


def fields(line):
    parts = line.split()
    return parts[:6], dict(part.split("=") for part in parts[6:])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_fingers_in_both_orientations_sum_on_their_own_nets():
    lines = [".subckt cell d s g vss",
             finger("X0", "d", "s", ad="1p", as_="2p"),
             finger("X1", "s", "d", ad="3p", as_="4p", pd="7u", ps="8u"),
             "C0 d vss 1f",
             finger("X2", "d", "s", ad="5p", as_="6p"),
             ".ends"]
    merged = merge_fingers.merge(lines)
    assert merged[0] == ".subckt cell d s g vss"
    assert "C0 d vss 1f" in merged
    devices = [line for line in merged if merge_fingers.is_transistor(line)]
    assert len(devices) == 1
    nets, params = fields(devices[0])
    assert nets == ["X0", "d", "g", "s", "vss", "sg13_lv_nmos"]
    assert params["w"] == "15u" and params["ng"] == "3" and params["l"] == "0.13u"
    # drain d: 1p + 4p (X1 has d as its source) + 5p; source s: 2p + 3p + 6p
    assert params["ad"] == "10p" and params["as"] == "11p"
    assert params["pd"] == "18u" and params["ps"] == "19u"
    assert params["pre_layout"] == "0"


def test_other_gate_bulk_or_length_stays_apart():
    lines = [finger("X0", "d", "s"), finger("X1", "d", "s", gate="g2"),
             finger("X2", "d", "s", bulk="vdd"), finger("X3", "d", "s").replace("l=0.13u", "l=0.2u"),
             finger("X4", "d", "t")]
    merged = merge_fingers.merge(lines)
    assert merged == lines


def test_two_groups_keep_their_order():
    lines = [finger("X0", "a", "b"), finger("X1", "c", "e"), finger("X2", "b", "a"),
             finger("X3", "e", "c")]
    merged = merge_fingers.merge(lines)
    assert [line.split()[0] for line in merged] == ["X0", "X1"]
    assert all("ng=2" in line for line in merged)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    finger("X0", "d", "s").replace(" ad=1p", ""),
    finger("X0", "d", "s").replace("w=5u", "w=5u ng=2"),
    finger("X0", "d", "s").replace("w=5u", "w=5u m=4"),
    finger("X0", "d", "s").replace("ad=1p", "ad=1q"),
    finger("X0", "d", "s").replace("ad=1p", "junk"),
])
def test_garbled_transistor_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([line])


def test_continuation_line_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([finger("X0", "d", "s"), "+ nrd=0"])


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(".subckt cell a b\nC0 a b 1f\n.ends\n")
    result = subprocess.run([sys.executable, "layout/merge_fingers.py", str(source),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
