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
LOGIC_LOAD    = "5f"        # fb into the controller, estimate
OUTPUT_LOAD   = "100f"      # clock tree input, as planned
CLOCK_LOADS   = ("10f", "16f")   # div2tspc and postdiv inputs with wire, estimated


def say(text):
    print(text, file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def includes():
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([f".include {netlist}",
                      f".include {ROOT}/circuits/coils.lib",
                      f".include {ROOT}/circuits/bank_wires.sp",
                      f".include {ROOT}/circuits/pll.sp",
                      f".include {ROOT}/benches/vcodiv_phase.sp"])


BENCH_PARTS = """
* bench clock buffer, kit transistors on the bench supply
.subckt bench_buffer in out vdd vss
xp1 mid in  vdd vdd sg13_lv_pmos w=4u l=0.13u
xn1 mid in  vss vss sg13_lv_nmos w=2u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u
.ends bench_buffer

vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}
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

def oscillator_deck(code, vctrl):
    high = vctrl + RAMP_MV / 1000
    (_, start), (_, top), (_, stop) = OSC_WINDOWS
    return f"""* oscillator at band {code}, vctrl {vctrl} V
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{band_logic(code)}
xbias  enable ib_vco ib_cml ib_cp vhold vgate vdd 0 bias
xdcp   ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u
xvco   tankp tankn vctrl vgate ptrap ntrap tail ib_vco vdd 0 vco
xbank  tankp tankn b0 b1 b2 b3 vdd 0 bank
xbankw tankp tankn b0 b1 b2 b3 0 bank_wires
xlt    tankp tankn 0 coil_tank
xltp   ptrap vdd 0 coil_trap_p
xltn   ntrap tail 0 coil_trap_n
xdiv2  tankp tankn ip in qp qn ib_cml vdd 0 div2cml
xbufi  ip in clki vdd 0 cml2cmos
xbufq  qp qn clkq vdd 0 cml2cmos
* div2tspc and postdiv clock inputs with their wires, estimated
cclki  clki 0 {CLOCK_LOADS[0]}
cclkq  clkq 0 {CLOCK_LOADS[1]}
vctl   vctrl 0 pwl(0 {vctrl} {start:.4e} {vctrl} {top:.4e} {high} {stop:.4e} {vctrl})
.ic v(tankp)=0.9 v(tankn)=0.3 v(ip)=1.1 v(in)=0.9
{control(f'2p {stop:.4e} 0 5p', ['v(tankp)', 'v(tankn)', 'v(vctrl)', 'i(vctl)'])}"""


def oscillator_run(folder, header, code, vctrl):
    name = f"osc_b{code}_v{int(round(vctrl * 1000))}"
    result = spice.run(folder, name, oscillator_deck(code, vctrl), header, 10)
    data = read_wrdata(os.path.join(folder, "out.txt"))
    time = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    edges = crossings(time, tank, 0.0, "rise")
    spans = [edges[(edges >= start) & (edges <= stop)] for start, stop in OSC_WINDOWS]
    if min(len(span) for span in spans) < 8:
        raise MeasurementError(f"{name}: the oscillator gave {[len(s) for s in spans]} cycles "
                               "in the three windows")
    hold, up, down = spans
    f_hold = (len(hold) - 1) / (hold[-1] - hold[0])

    # vctrl charge over whole cycles of the ramp up and back down; a steady
    # drift of the bias adds the same to both and drops out
    current = data["i(vctl)"]
    charge = [-average(time, current, span[0], span[-1]) * (span[-1] - span[0])
              for span in (up, down)]
    volts = [np.diff(np.interp([span[0], span[-1]], time, data["v(vctrl)"]))[0]
             for span in (up, down)]
    _, swing = window(time, tank, *OSC_WINDOWS[0])
    say(f"  {name}: {f_hold / 1e9:.4f} GHz, {result['seconds']:.1f} s")
    return {"f": f_hold,
            "cvctrl": (charge[0] - charge[1]) / (volts[0] - volts[1]),
            "amplitude": 0.5 * (np.max(swing) - np.min(swing)),
            "seconds": result["seconds"], "points": result["points"]}


def choose_band(folder, header):
    """Preset band: the code whose 0.6 V frequency lies nearest to 4.0 GHz."""
    runs = {code: oscillator_run(folder, header, code, VCTRL_CENTRE) for code in (7, 8)}
    step = runs[7]["f"] - runs[8]["f"]
    if step <= 0:
        raise MeasurementError(f"band 8 is not below band 7 ({step / 1e6:.1f} MHz)")
    code = int(np.clip(7 + round((runs[7]["f"] - F_TARGET) / step), 0, 15))
    if code not in runs:
        runs[code] = oscillator_run(folder, header, code, VCTRL_CENTRE)
    return code, runs[code], step, runs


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
