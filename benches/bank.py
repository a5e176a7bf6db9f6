#!/usr/bin/env python3
# ==============================================================================
# bank.py                bank code steps at 4 GHz
# ==============================================================================
"""Bank bench: differential capacitance of every code at 4 GHz, in the tank.

Run by signoff as the command bench 'bank' of the bank's own configuration.
The bank is $SIGNOFF_NETLIST (extracted). The core, bias, coils and divider
input around it are the schematics of circuits/, biased as in lock.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spice                                           # noqa: E402
from measure.waveform import MeasurementError                       # noqa: E402
from parts import CLOCK_LOADS, F_TARGET, VCTRL_CENTRE, logic, say, tank_circuit  # noqa: E402

CODES    = range(16)
NEIGHBOURS = ("bias", "vco", "div2cml", "cml2cmos", "div23cml")


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def code_steps(capacitance):
    """Steps between adjacent codes, their mean and the largest deviation in LSB.

    capacitance holds one value a code, code 0 first. The mean step is the
    end-to-end span over the number of steps, so a constant offset drops out.
    """
    capacitance = np.asarray(capacitance, dtype=float)
    if capacitance.ndim != 1 or len(capacitance) < 3 or not np.all(np.isfinite(capacitance)):
        raise MeasurementError("need a finite capacitance for each of at least three codes")
    steps = np.diff(capacitance)
    mean = (capacitance[-1] - capacitance[0]) / len(steps)
    if mean <= 0:
        raise MeasurementError("capacitance does not rise from the first code to the last")
    deviation = (steps - mean) / mean
    worst = int(np.argmax(np.abs(deviation)))
    return {"steps": steps, "mean": mean, "dnl": float(abs(deviation[worst])),
            "worst_step": worst, "signed": float(deviation[worst])}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
BANK_SENSED = """vsensep tankp   bankp  0
vsensen tankn   bankn  0
xbank   bankp bankn b0 b1 b2 b3 vdd 0 bank"""


# The bank sits between the tank nodes behind zero-volt sources that read its
# own current. A differential current into the tank gives the voltage across
# it, so the core, coil and divider load the nodes as in the oscillator and
# stay out of the figure.
def deck(netlist, vdd):
    alters = []
    for code in CODES:
        bits = "\n".join(f"alter vb{bit} = {vdd * ((code >> bit) & 1):.4f}" for bit in range(4))
        alters.append(f"""{bits}
ac lin 1 {F_TARGET:.6e} {F_TARGET:.6e}
let cbank_{code} = imag((i(vsensep) - i(vsensen)) / 2 / (v(tankp) - v(tankn))) / (2 * pi * {F_TARGET:.6e})
print cbank_{code}""")
    neighbours = "\n".join(f".include {spice.ROOT}/circuits/{name}.sp" for name in NEIGHBOURS)
    return f"""* bank code steps at 4 GHz
.include {netlist}
{neighbours}
.include {spice.ROOT}/circuits/coils.lib

vdd     vdd     0      {{vdd}}
{logic('enable', 1)}{''.join(logic(f'b{bit}', 0) for bit in range(4))}
vctl    vctrl   0      {VCTRL_CENTRE}

{tank_circuit(BANK_SENSED)}cclki   clki 0 {CLOCK_LOADS[0]}
idrive  tankn   tankp  dc 0 ac 1m

.control
set num_threads=1
{chr(10).join(alters)}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            say(f"bank.py: {name} is not set; run it through signoff")
            return 2
    folder = spice.prepare(os.path.join(os.environ["SIGNOFF_DIR"], "bank"))
    try:
        result = spice.run(folder, "codes", deck(os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])),
                           os.environ["SIGNOFF_HEADER"], 5, transient=False)
        printed = spice.values(result["log"], [f"cbank_{code}" for code in CODES])
        capacitance = [printed[f"cbank_{code}"] for code in CODES]
        steps = code_steps(capacitance)
    except (spice.SimulationError, MeasurementError) as error:
        say(f"bank.py: {error}")
        return 1

    for code in CODES:
        say(f"  code {code:2d}: {capacitance[code] * 1e15:8.2f} fF")
    say(f"  mean step {steps['mean'] * 1e15:.2f} fF, worst step {steps['worst_step']} to "
        f"{steps['worst_step'] + 1} at {steps['signed']:+.3f} LSB")
    print(f"dnl_lsb = {steps['dnl']:.4f}")
    print(f"dnl_step = {steps['worst_step']}")
    print(f"step_mean_ff = {steps['mean'] * 1e15:.3f}")
    print(f"code0_ff = {capacitance[0] * 1e15:.3f}")
    print(f"code15_ff = {capacitance[-1] * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
