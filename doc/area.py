#!/usr/bin/env python3
# ==============================================================================
# area.py                area report of the PLL by block
# ==============================================================================
"""Area of each block: measured where it is drawn or routed, estimated elsewhere.

    python3 doc/area.py build/signoff

The bank comes from its layout run (bank.area_um2), the controller from the
flow bench's printed core area. A block whose footprint is mostly MIM and
resistor is estimated as its device footprint times the allowance that the
drawn bank measured. A block of transistors alone gets TRANSISTOR_ALLOWANCE,
because its wiring and wells take more room than its gates. The coils come
from the drawn sizes that their pi models assume.
"""

import json
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# appended, so that layout/bank.py never hides the bank bench
sys.path.append(os.path.join(ROOT, "layout"))

from merge_fingers import NetlistError, number                      # noqa: E402

# ------------------------------------------------------------------------------
# Footprint rules (um)
# ------------------------------------------------------------------------------
GATE_PITCH_EXTRA = 0.38      # contacted diffusion between two gates
FINGER_EXTRA     = 0.60      # gate end caps on a finger
MIM_EXTRA        = 1.20      # plate enclosure and spacing
RES_HEADS        = 1.60      # contact heads of an rppd body
RES_WIDTH_EXTRA  = 0.80

# Cell overhead about 2 and placement at half density, as for standard cells
TRANSISTOR_ALLOWANCE = 4.0

# A coil takes its drawn outer size, from the 'drawn:' line above its pi
# model, and a keep-out ring on every side.
COIL_KEEPOUT = 30.0

# Blocks of the PLL and the file of each
BLOCKS = ("bias", "vco", "bank", "div2cml", "cml2cmos", "div2tspc", "div8",
          "pfd", "cp", "lf", "postdiv", "vmon")


class AreaError(RuntimeError):
    """A netlist line or a run figure that the report cannot read."""


# ------------------------------------------------------------------------------
# Netlist footprints
# ------------------------------------------------------------------------------

def read_subckts(text):
    """Subcircuits of a SPICE file: name -> (default parameters, element lines)."""
    text = re.sub(r"\n\+", " ", text)
    subckts, current = {}, None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = words[1]
            subckts[current] = ({key: number(value) for key, value in defaults.items()}, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            subckts[current][1].append(words)
    return subckts


def value(text, params):
    match = re.fullmatch(r"\{(\w+)\}", text)
    if match:
        if match.group(1) not in params:
            raise AreaError(f"unknown parameter {text}")
        return params[match.group(1)]
    return number(text)


def device_area(words, params):
    """Footprint of one kit device line in um2, or None for another line."""
    kind = next((word for word in words[1:] if word in ("sg13_lv_nmos", "sg13_lv_pmos",
                                                         "cap_cmim", "rppd")), None)
    if kind is None:
        return None
    sizes = {key: value(raw, params) for key, raw in
             (word.split("=", 1) for word in words if "=" in word)}
    for key in ("w", "l"):
        if key not in sizes:
            raise AreaError(f"no {key} in: {' '.join(words)}")
    width, length = sizes["w"] * 1e6, sizes["l"] * 1e6
    count = sizes.get("m", 1.0)
    if kind == "cap_cmim":
        return count * (width + MIM_EXTRA) * (length + MIM_EXTRA)
    if kind == "rppd":
        return count * (width + RES_WIDTH_EXTRA) * (length + RES_HEADS)
    fingers = sizes.get("ng", 1.0)
    return count * fingers * (width / fingers + FINGER_EXTRA) * (length + GATE_PITCH_EXTRA)


def footprint(subckts, name, params=None):
    """Device footprint of a subcircuit in um2 as (transistors, passives), through its local subcircuits."""
    if name not in subckts:
        raise AreaError(f"no subcircuit {name}")
    defaults, lines = subckts[name]
    params = dict(defaults, **(params or {}))
    total = [0.0, 0.0]
    for words in lines:
        area = device_area(words, params)
        if area is not None:
            total["cap_cmim" in words or "rppd" in words] += area
            continue
        if words[0].lower().startswith("cw"):
            continue                      # estimated wire load, no area of its own
        if not words[0].lower().startswith("x"):
            raise AreaError(f"an element that is not a kit device: {' '.join(words)}")
        given = {key: value(raw, params) for key, raw in
                 (word.split("=", 1) for word in words if "=" in word)}
        child = next(word for word in reversed(words) if "=" not in word)
        transistors, passives = footprint(subckts, child, given)
        total[0] += transistors
        total[1] += passives
    return tuple(total)


def block_footprint(block):
    with open(os.path.join(ROOT, "circuits", f"{block}.sp")) as handle:
        return footprint(read_subckts(handle.read()), block)


# ------------------------------------------------------------------------------
# Run figures
# ------------------------------------------------------------------------------

def bank_area(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise AreaError(f"no report.json in {folder}")
    with open(path) as handle:
        figures = json.load(handle).get("figures", {})
    if not isinstance(figures.get("bank.area_um2"), (int, float)):
        raise AreaError(f"{path} lacks bank.area_um2")
    return float(figures["bank.area_um2"])


def printed_figure(path, name):
    """The value of 'name = number', printed exactly once in a bench log."""
    if not os.path.isfile(path):
        raise AreaError(f"no {path}")
    with open(path) as handle:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", handle.read(), re.M)
    if len(found) != 1:
        raise AreaError(f"{name} printed {len(found)} times in {path}")
    return float(found[0])


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(bank_measured, logic_measured):
    """Rows of (block, um2, basis) and the allowance that the bank gives."""
    allowance = bank_measured / sum(block_footprint("bank"))
    rows = []
    for block in BLOCKS:
        transistors, passives = block_footprint(block)
        if block == "bank":
            rows.append((block, bank_measured, "measured, extracted layout"))
        elif passives >= transistors:
            rows.append((block, (transistors + passives) * allowance,
                         f"estimated, device footprint times {allowance:.2f} (the bank's)"))
        else:
            rows.append((block, (transistors + passives) * TRANSISTOR_ALLOWANCE,
                         f"estimated, device footprint times {TRANSISTOR_ALLOWANCE:.1f}"))
    rows.append(("pll_ctrl", logic_measured, "measured, routed core"))
    for coil, (outer, about) in coil_sizes().items():
        side = outer + 2 * COIL_KEEPOUT
        rows.append((coil, side * side, f"estimated, drawn {about}, {COIL_KEEPOUT:.0f} um keep-out"))
    return rows, allowance


def coil_sizes(path=os.path.join(ROOT, "circuits", "coils.lib")):
    """Outer size in um and description of each coil, from its 'drawn:' line."""
    with open(path) as handle:
        found = re.findall(r"^\* drawn: (([0-9.]+) um outer.*)\n\.subckt (\w+)", handle.read(), re.M)
    if not found:
        raise AreaError(f"no drawn sizes in {path}")
    return {name: (float(outer), about) for about, outer, name in found}


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    root = argv[1]
    logic = printed_figure(os.path.join(root, "lugtank", "spec", "flow", "typ", "command.log"),
                           "core_area_um2")
    rows, allowance = report(bank_area(os.path.join(root, "bank")), logic)
    for block, area, basis in rows:
        print(f"{block:12s} {area:10.0f} um2  {basis}")
    print(f"{'total':12s} {sum(area for _, area, _ in rows):10.0f} um2")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, AreaError, NetlistError) as error:
        print(f"area.py: {error}", file=sys.stderr)
        sys.exit(1)
