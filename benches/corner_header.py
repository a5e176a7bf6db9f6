#!/usr/bin/env python3
# ==============================================================================
# corner_header.py       model header of one corner for block benches
# ==============================================================================
"""Write the ngspice model header of a corner named in the limits file.

Usage: corner_header.py CORNER [TEMP VDD [PASSIVES]] > header.spice
The optional TEMP and VDD give the crossings of the ranges (slow and cold,
fast and hot at low supply). PASSIVES (typ, wcs or bcs) sets the resistor,
capacitor and HBT corner apart from the devices of CORNER.
"""

import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                      "ngspice", "models")
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}
PASSIVES = ("typ", "wcs", "bcs")


def header(name, temp=None, vdd=None, passives=None):
    with open(os.path.join(ROOT, "signoff", "lugtank.limits.toml"), "rb") as handle:
        corners = {c["name"]: c for c in tomllib.load(handle)["corner"]}
    if name not in corners:
        raise SystemExit(f"corner_header.py: no corner {name!r}; known: {', '.join(corners)}")
    if passives is not None and passives not in PASSIVES:
        raise SystemExit(f"corner_header.py: no passive corner {passives!r}; known: "
                         f"{', '.join(PASSIVES)}")
    corner = corners[name]
    process = corner["process"]
    res, cap, hbt = ((corner.get(kind, "typ") for kind in ("res", "cap", "hbt"))
                     if passives is None else [passives] * 3)
    title = name if passives is None else f"{name}, {passives} passives"
    lines = [f"* {title}",
             f".lib {MODELS}/cornerMOSlv.lib {MOS[process]}",
             f".lib {MODELS}/cornerMOShv.lib {MOS[process]}",
             f".lib {MODELS}/cornerRES.lib res_{res}",
             f".lib {MODELS}/cornerCAP.lib cap_{cap}",
             f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
             f".lib {MODELS}/cornerDIO.lib {DIODE[process]}",
             f".temp {corner['temp'] if temp is None else temp}",
             f".param vdd={corner['vdd'] if vdd is None else vdd}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) not in (2, 4, 5):
        raise SystemExit(__doc__)
    extra = sys.argv[2:] or [None, None]
    sys.stdout.write(header(sys.argv[1], *extra))
