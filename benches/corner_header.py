#!/usr/bin/env python3
# ==============================================================================
# corner_header.py       model header of one corner for block benches
# ==============================================================================
"""Write the ngspice model header of a corner named in the limits file.

Usage: corner_header.py CORNER [TEMP VDD] > header.spice
The optional TEMP and VDD give the crossings of the ranges (slow and cold,
fast and hot at low supply).
"""

import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                      "ngspice", "models")
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


def header(name, temp=None, vdd=None):
    with open(os.path.join(ROOT, "signoff", "lugtank.limits.toml"), "rb") as handle:
        corners = {c["name"]: c for c in tomllib.load(handle)["corner"]}
    if name not in corners:
        raise SystemExit(f"corner_header.py: no corner {name!r}; known: {', '.join(corners)}")
    corner = corners[name]
    process = corner["process"]
    passive = corner.get("res", "typ")
    lines = [f"* {name}",
             f".lib {MODELS}/cornerMOSlv.lib {MOS[process]}",
             f".lib {MODELS}/cornerMOShv.lib {MOS[process]}",
             f".lib {MODELS}/cornerRES.lib res_{passive}",
             f".lib {MODELS}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".lib {MODELS}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
             f".lib {MODELS}/cornerDIO.lib {DIODE[process]}",
             f".temp {corner['temp'] if temp is None else temp}",
             f".param vdd={corner['vdd'] if vdd is None else vdd}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) not in (2, 4):
        raise SystemExit(__doc__)
    extra = sys.argv[2:] or [None, None]
    sys.stdout.write(header(sys.argv[1], *extra))
