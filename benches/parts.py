#!/usr/bin/env python3
# ==============================================================================
# parts.py               deck parts and block runs shared by the benches
# ==============================================================================
"""Deck parts, oscillator runs and pump DC runs used by more than one bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spice                                           # noqa: E402
from measure.waveform import MeasurementError, average, crossings, read_wrdata, window  # noqa: E402

ROOT = spice.ROOT

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
F_TARGET      = 4.0e9       # oscillator frequency in lock
F_REF         = 125e6       # reference
N_DIV         = 32
T_REF         = 1 / F_REF
VCTRL_POINTS  = (0.35, 0.6, 0.85)
VCTRL_CENTRE  = 0.6
RAMP_MV       = 25          # vctrl ramp for the capacitance
OSC_WINDOWS   = ((14e-9, 20e-9), (20e-9, 28e-9), (28e-9, 36e-9))   # hold, up, down
WARM_WINDOWS  = ((5e-9, 11e-9), (11e-9, 19e-9), (19e-9, 27e-9))    # the same from a warm start
WARM_KICK     = 0.05        # tank imbalance of a warm start, each side
OSC_STEP      = 5e-12       # largest time step of the oscillator runs
LOGIC_LOAD    = "5f"        # fb into the controller, estimate
FB_WIRE       = "5f"        # div8 output route to the pfd, as in div8
OUTPUT_LOAD   = "100f"      # clock tree input, as planned
CLOCK_LOADS   = ("10f", "16f")   # div2tspc and postdiv inputs with wire, estimated

# The extracted bank's resistor bodies are nets held to ground by 1e15 Ohm
# alone, on which the ten-cycle run's operating point failed at fast. Every
# deck with the bank shunts each node with 1e12 Ohm (1 pA/V) instead.
BANK_SHUNT    = ".options rshunt=1e12"


def say(text):
    print(text, file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def includes():
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([f".include {netlist}",
                      f".include {ROOT}/circuits/coils.lib",
                      f".include {ROOT}/circuits/pll.sp",
                      f".include {ROOT}/benches/vcodiv_phase.sp"])


# The reference reaches the pfd from a clock driver like div8's output stage,
# with the same route and controller input. The pfd turns a difference in edge
# time between ref and fb into about half of it in offset, so the reference
# input is specified with edges like fb's.
BENCH_PARTS = f"""
* reference clock driver, div8's output stage with its route and the controller input
.subckt clock_driver in out vdd vss
rs  in  gate 1k
xp1 mid gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn1 mid gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
cw  out vss {FB_WIRE}
cl  out vss {LOGIC_LOAD}
.ends clock_driver

vdd    vdd    0  {{vdd}}
vbench vbench 0  {{vdd}}
"""


def logic(name, level):
    """A controller output driving the IP through 1 kOhm."""
    volts = "{vdd}" if level else "0"
    return f"v{name} {name}_drv 0 {volts}\nr{name} {name}_drv {name} 1k\n"


def band_logic(code):
    return "".join(logic(f"b{bit}", (code >> bit) & 1) for bit in range(4))


def bias_loads():
    """Diode loads standing for the vco and div2cml mirror inputs in runs without them."""
    return ("xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=10u l=0.5u\n"
            "xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=10u l=0.5u\n")


def control(tran, vectors, data="out.txt"):
    return f"""
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(vectors)}
tran {tran}
wrdata {data} {' '.join(vectors)}
rusage all
.endc
.end
"""


# ------------------------------------------------------------------------------
# Oscillator runs
# ------------------------------------------------------------------------------

def oscillator_core(code):
    """Bias, core, bank, coils and the divider's CML stage and converters, with enable left to the deck."""
    return f"{band_logic(code)}\n" + tank_circuit(
        f"xbank  tankp tankn b0 b1 b2 b3 vdd 0 bank\n{BANK_SHUNT}")


def tank_circuit(bank):
    """The oscillator around the given bank lines, on tankp and tankn, with band bits b0 to b3."""
    return f"""xbias  enable ib_vco ib_cml ib_cp vhold vgate vdd 0 bias
xdcp   ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u
xvco   tankp tankn vctrl vgate ptrap ntrap tail ib_vco vdd 0 vco
{bank}
xlt    tankp tankn 0 coil_tank
xltp   ptrap vdd 0 coil_trap_p
xltn   ntrap tail 0 coil_trap_n
xdiv2  tankp tankn ip in qp qn ib_cml vdd 0 div2cml
xbufi  ip in clki vdd 0 cml2cmos
xbufq  qp qn clkq vdd 0 cml2cmos
* postdiv clock input with its wire, estimated
cclkq  clkq 0 {CLOCK_LOADS[1]}
"""


def oscillator_deck(code, vctrl, capacitance=True, warm=None):
    """The oscillator at one band and vctrl; without capacitance, a shorter run at constant vctrl.

    warm holds the tank common mode and tail voltage of a settled run at the
    corner (from oscillator_run), which start this run near its steady state.
    """
    high = vctrl + RAMP_MV / 1000
    (_, start), (_, top), (_, stop) = WARM_WINDOWS if warm else OSC_WINDOWS
    if capacitance:
        source = f"pwl(0 {vctrl} {start:.4e} {vctrl} {top:.4e} {high} {stop:.4e} {vctrl})"
    else:
        source, stop = f"{vctrl}", start
    if warm:
        tank = warm["tank_cm"] + WARM_KICK, warm["tank_cm"] - WARM_KICK
        initial = (f".ic v(tankp)={tank[0]:.4f} v(tankn)={tank[1]:.4f} v(tail)={warm['tail']:.4f}"
                   " v(ip)=1.1 v(in)=0.9")
    else:
        initial = ".ic v(tankp)=0.9 v(tankn)=0.3 v(ip)=1.1 v(in)=0.9"
    return f"""* oscillator at band {code}, vctrl {vctrl} V
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{oscillator_core(code)}
* div2tspc clock input with its wire, estimated
cclki  clki 0 {CLOCK_LOADS[0]}
vctl   vctrl 0 {source}
{initial}
{control(f'2p {stop:.4e} 0 {OSC_STEP:.0e}', ['v(tankp)', 'v(tankn)', 'v(tail)', 'v(vctrl)', 'i(vctl)'])}"""


def trap_correction(time, start, stop, frequency):
    """Factor that removes the frequency error of trapezoidal integration from a measured frequency.

    The rule turns an LC resonance at w into (2/h) atan(w h / 2), which is low
    by (w h)^2 / 12 for a step h. The steps inside [start, stop] are weighted by
    their length.
    """
    time = np.asarray(time, dtype=float)
    steps = np.diff(time[(time >= start) & (time <= stop)])
    steps = steps[steps != 0]
    if len(steps) < 2 or np.any(steps < 0):
        raise MeasurementError(f"no usable time steps between {start:g} and {stop:g} s")
    mean_square = np.sum(steps ** 3) / np.sum(steps)
    return 1 / (1 - (2 * np.pi * frequency) ** 2 * mean_square / 12)


def oscillator_run(folder, header, code, vctrl, capacitance=True, warm=None):
    """Frequency and amplitude at one band and vctrl, and the vctrl capacitance unless told not to.

    The returned state (tank common mode and tail voltage at the end of the
    hold window) can start a later run warm.
    """
    name = f"osc_b{code}_v{int(round(vctrl * 1000))}"
    result = spice.run(folder, name, oscillator_deck(code, vctrl, capacitance, warm), header, 10)
    data = read_wrdata(os.path.join(folder, "out.txt"))
    time = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    edges = crossings(time, tank, 0.0, "rise")
    windows = WARM_WINDOWS if warm else OSC_WINDOWS
    windows = windows if capacitance else windows[:1]
    spans = [edges[(edges >= start) & (edges <= stop)] for start, stop in windows]
    if min(len(span) for span in spans) < 8:
        raise MeasurementError(f"{name}: the oscillator gave {[len(s) for s in spans]} cycles "
                               f"in the {len(windows)} windows")
    hold = spans[0]
    f_simulated = (len(hold) - 1) / (hold[-1] - hold[0])
    f_hold = f_simulated * trap_correction(time, hold[0], hold[-1], f_simulated)
    _, swing = window(time, tank, *windows[0])
    late = hold[-9], hold[-1]
    found = {"f": f_hold, "f_simulated": f_simulated, "cvctrl": None,
             "amplitude": 0.5 * (np.max(swing) - np.min(swing)),
             "state": {"tank_cm": average(time, 0.5 * (data["v(tankp)"] + data["v(tankn)"]), *late),
                       "tail": average(time, data["v(tail)"], *late)},
             "seconds": result["seconds"], "points": result["points"]}
    say(f"  {name}: {f_hold / 1e9:.4f} GHz, {result['seconds']:.1f} s")
    if not capacitance:
        return found

    # vctrl charge over whole cycles of the ramp up and back down; a steady
    # drift of the bias adds the same to both and drops out
    _, up, down = spans
    current = data["i(vctl)"]
    charge = [-average(time, current, span[0], span[-1]) * (span[-1] - span[0])
              for span in (up, down)]
    volts = [np.diff(np.interp([span[0], span[-1]], time, data["v(vctrl)"]))[0]
             for span in (up, down)]
    found["cvctrl"] = (charge[0] - charge[1]) / (volts[0] - volts[1])
    return found


# ------------------------------------------------------------------------------
# Pump and filter at DC
# ------------------------------------------------------------------------------

def pump_deck(vdd):
    points = " ".join(str(v) for v in VCTRL_POINTS)
    return f"""* pump currents against vctrl, and R1
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}
xbias  enable ib_vco ib_cml ib_cp vhold vgate vdd 0 bias
{bias_loads()}
vup    up   0 {{vdd}}
vupb   upb  0 0
vdn    dn   0 0
vdnb   dnb  0 {{vdd}}
{logic('pump_en', 1)}{logic('hold', 0)}
xcp    up upb dn dnb vctrl c1 vhold pump_en hold ib_cp vdd 0 cp
vctl   vctrl 0 0.6
vc1    c1    0 0.6
xlf    rtop rbot 0 lf
vrtop  rtop 0 0.6
vrbot  rbot 0 0.5
.options method=trap
.control
set num_threads=1
foreach v {points}
  alter vctl dc = $v
  alter vc1 dc = $v
  alter vup dc = {vdd}
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = {vdd}
  op
  let iu = i(vctl)
  echo "up_$v = $&iu"
  alter vup dc = 0
  alter vupb dc = {vdd}
  alter vdn dc = {vdd}
  alter vdnb dc = 0
  op
  let id = -i(vctl)
  echo "dn_$v = $&id"
end
let r1 = 0.1 / i(vrbot)
echo "r1 = $&r1"
.endc
.end
"""


def pump_run(folder, header, vdd):
    result = spice.run(folder, "pump_dc", pump_deck(vdd), header, 5, transient=False)
    names = [f"{side}_{v}" for v in VCTRL_POINTS for side in ("up", "dn")] + ["r1"]
    found = spice.values(result["log"], names)
    currents = {v: (found[f"up_{v}"], found[f"dn_{v}"]) for v in VCTRL_POINTS}
    for v, (up, down) in currents.items():
        if up <= 0 or down <= 0:
            raise MeasurementError(f"pump current of the wrong sign at {v} V: up {up}, dn {down}")
    return currents, found["r1"], result
