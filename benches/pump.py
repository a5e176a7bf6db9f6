#!/usr/bin/env python3
# ==============================================================================
# pump.py                pump bench, phase offset, gain and matching
# ==============================================================================
"""Pump bench: fbmux, pfd, pump, filter and bias on transistors at one corner.

Run by signoff as the command bench 'pump' (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER set). Figures are printed as
'name = number'; progress goes to stderr. lock_ripple() is also called by
the model bench for the reference spur.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spice                                           # noqa: E402
from measure.waveform import MeasurementError, crossings, read_wrdata  # noqa: E402
from parts import (BENCH_PARTS, FEEDBACK_SELECTOR, LOGIC_LOAD, T_REF, VCTRL_CENTRE,  # noqa: E402
                   VCTRL_POINTS, bias_loads, control, logic, report, run_bench, say,
                   unset_environment)

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
REF_START        = 2e-9               # first reference edge at the source
EDGE             = 50e-12             # source edges ahead of the drivers
COARSE_OFFSETS   = (-40e-12, 0.0, 40e-12)
GAIN_SPAN        = 10e-12             # gain points at the zero +- this
COARSE_STEP      = "5p 25p"           # time step and limit of the coarse line
FINE_STEP        = "2p 10p"           # and of the points near the zero, 0.1 fC
HELD_STEP        = "20p 200p"
SLIP_STEP        = "10p 50p"
CHARGE_CYCLES    = (1, 2)             # reference cycles whose charge is averaged
SAMPLE_CYCLES    = (1,)               # the same in a mismatch sample
HELD_WINDOW      = (70e-9, 100e-9)    # current average with one output held
RIPPLE_CYCLES    = 12
SLIP_LOCK_CYCLES = 2                  # cycles at zero lag before the sweep
SLIP_LAGS        = np.arange(3, 19) * 0.1e-9
SLIP_CLEAR       = (5e-9, 7e-9)       # slip_clr high after each reference edge
SLIP_SAMPLE      = 4.5e-9             # slip read after each reference edge
# vctrl capacitance of the varactor at 0.6 V in the preset band (loop bench)
VARACTOR_PF      = {"typ": 0.57, "slow": 0.50, "fast": 0.79}



# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def cycle_charges(time, current, edges, cycles):
    """Charge of current over the reference cycles centred on edges[k] for k in cycles."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasurementError("fewer than two reference edges")
    period = float(np.median(np.diff(edges)))
    charges = []
    for k in cycles:
        if k >= len(edges):
            raise MeasurementError(f"no reference edge {k} ({len(edges)} found)")
        start, stop = edges[k] - period / 2, edges[k] + period / 2
        if start < time[0] or stop > time[-1]:
            raise MeasurementError(f"cycle {k} runs outside the waveform")
        inside = (time > start) & (time < stop)
        span = np.concatenate([[start], time[inside], [stop]])
        values = np.interp(span, time, current)
        charges.append(float(np.trapezoid(values, span)))
    return np.asarray(charges)


def zero_charge_offset(offsets, charges):
    """Offset at which the fitted line of charge against offset crosses zero, and its slope.

    offsets are fb lags behind ref (positive: ref leads), charges the net
    charge into vctrl each cycle. The charge must rise with the offset.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if len(offsets) != len(charges) or len(offsets) < 2:
        raise MeasurementError(f"{len(offsets)} offsets and {len(charges)} charges")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("an offset or charge is not finite")
    if np.ptp(offsets) == 0:
        raise MeasurementError("the offsets are all equal")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasurementError(f"the charge falls as ref leads (slope {slope:.3g} A)")
    return float(-intercept / slope), float(slope)


def gain_ratio(offsets, charges, icp):
    """Pump gain (charge per second of offset) over the given points, as a share of icp."""
    if not icp > 0:
        raise MeasurementError(f"pump current {icp} is not positive")
    _, slope = zero_charge_offset(offsets, charges)
    return slope / icp


def mismatch_pct(up, down):
    """Up/down current mismatch in percent of their mean (positive: up is larger)."""
    if not (up > 0 and down > 0):
        raise MeasurementError(f"pump currents must both be positive: up {up}, dn {down}")
    return 200 * (up - down) / (up + down)


def ripple(time, values, start, period):
    """Peak-to-peak and fundamental amplitude of values over one period from start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < time[0] or start + period > time[-1]:
        raise MeasurementError("the ripple period runs outside the waveform")
    grid = start + period * np.arange(1024) / 1024
    sampled = np.interp(grid, time, values)
    inside = values[(time >= start) & (time <= start + period)]
    pp = max(np.max(inside), np.max(sampled)) - min(np.min(inside), np.min(sampled))
    phase = 2 * np.pi * np.arange(1024) / 1024
    h1 = 2 * abs(np.mean(sampled * np.exp(-1j * phase)))
    return float(pp), float(h1)


def pulse_widths(time, values, level, windows):
    """Width of the first high pulse of values (crossing level) inside each (start, stop) window."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    widths = []
    for start, stop in windows:
        rise = rises[(rises >= start) & (rises < stop)]
        if len(rise) == 0:
            raise MeasurementError(f"no pulse between {start:g} and {stop:g} s")
        fall = falls[falls > rise[0]]
        if len(fall) == 0 or fall[0] > stop:
            raise MeasurementError(f"the pulse from {rise[0]:g} s does not end by {stop:g} s")
        widths.append(fall[0] - rise[0])
    return np.asarray(widths)


def slip_threshold(widths, flags):
    """Pulse width between the longest that leaves the flag clear and the shortest that sets it."""
    widths = np.asarray(widths, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if len(widths) != len(flags) or not np.all(np.isfinite(widths)):
        raise MeasurementError("widths and flags differ in length or hold a non-finite width")
    if flags.all() or not flags.any():
        raise MeasurementError("the flag is " + ("set by every pulse" if flags.all()
                                                 else "set by no pulse"))
    clear, set_ = np.max(widths[~flags]), np.min(widths[flags])
    if clear >= set_:
        raise MeasurementError(f"a {clear * 1e12:.0f} ps pulse leaves the flag clear but a "
                               f"{set_ * 1e12:.0f} ps pulse sets it")
    return 0.5 * (clear + set_)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def clock(delay):
    """Source of a 125 MHz clock whose first rising edge starts at delay; None holds it low."""
    if delay is None:
        return "0"
    return (f"pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {T_REF / 2 - EDGE:.6e} "
            f"{T_REF:.6e})")


def operating_point(log):
    """Node voltages of the initial transient solution that ngspice prints in its log."""
    lines = [line.strip() for line in log.splitlines()]
    if "Initial Transient Solution" not in lines:
        raise MeasurementError("the log holds no initial transient solution")
    table = lines[lines.index("Initial Transient Solution"):]
    rules = [k for k, line in enumerate(table) if line.split() == ["----", "-------"]]
    if not rules:
        raise MeasurementError("the initial transient solution has no table")
    voltages = {}
    for line in table[rules[0] + 1:]:
        words = line.split()
        if len(words) != 2:
            break
        try:
            value = float(words[1])
        except ValueError as error:
            raise MeasurementError(f"unreadable operating point line {line!r}") from error
        if "#" not in words[0]:
            voltages[words[0]] = value
    if not voltages:
        raise MeasurementError("the initial transient solution is empty")
    return voltages


def nodeset(voltages, skip=("vctrl", "c1")):
    """.nodeset lines that start the operating point from voltages, less the nodes that
    each deck sets by .ic."""
    cards = [f"v({node})={value:.9g}" for node, value in voltages.items() if node not in skip]
    return "".join(".nodeset " + " ".join(cards[k:k + 8]) + "\n"
                   for k in range(0, len(cards), 8))


def detector_inputs(mux):
    """Lines from the ref and fb drivers to the pfd, through fbmux in integer mode when
    mux is set, and the pfd's two input nodes."""
    if not mux:
        return "", "ref fb"
    return (f"""* fbmux in integer mode with fb on its fbi input. The drivers keep their
* controller load, so that ref and fb still arrive with the same edges.
{FEEDBACK_SELECTOR}""", "refd fb_sel")


def deck(netlist, cvar, stop, ref, fb, vforce, rforce, clear="0", step=COARSE_STEP,
         vectors=None, start="", mux=False):
    """Pump bench deck; ref, fb and clear are source values, start .nodeset lines, mux
    puts fbmux in front of the pfd. Every deck has the same devices."""
    vectors = vectors or ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "i(vfs)", "i(vr1m)"]
    tstep, tmax = step.split()
    lines, inputs = detector_inputs(mux)
    return f"""* pump bench
.include {netlist}
{BENCH_PARTS}
{logic('enable', 1)}{logic('pump_en', 1)}{logic('hold', 0)}
vslip_clr slip_clr_drv 0 {clear}
rslip_clr slip_clr_drv slip_clr 1k
xbias  enable ib_vco ib_cml ib_cp ib_frac vhold vamp vgate vdd 0 bias
{bias_loads()}
vrefs  refs 0 {ref}
xrefd  refs ref vbench 0 clock_driver
vfbs   fbs 0 {fb}
xfbd   fbs fb vbench 0 clock_driver
{lines}xpfd   {inputs} up upb dn dnb slip slip_clr vdd 0 pfd
cslip  slip 0 {LOGIC_LOAD}
xcp    up upb dn dnb vctrl c1 vhold pump_en hold ib_cp vdd 0 cp
xlf    vctrl c1 0 lf
* varactor load of the oscillator
cvar   vctrl 0 {cvar:.4e}
* R1 of a second filter, read from its current
xlfr   r1p r1m 0 lf
vr1p   r1p 0 1
vr1m   r1m 0 0
* vctrl held through 1 mOhm, or left on the filter through 1 TOhm
vfs    vfs 0 {vforce}
rfs    vfs vctrl {rforce}
{start}.ic v(vctrl)={vforce} v(c1)={vforce}
{control(f"{tstep} {stop:.6e} 0 {tmax}", vectors)}"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Bench:
    """Runs of one corner or sample. Every deck has the same devices in the same
    order, so a mismatch sample draws the same device values in each run.

    With mux, fbmux stands in front of the pfd and the offsets are read at its
    ref and fbi pins, so the static phase error takes in both muxes.

    The operating point of the first run starts every later one by .nodeset,
    because from scratch it takes one to two thousand Newton iterations of gmin
    stepping, up to half of a one-cycle charge run under mismatch.
    """

    def __init__(self, folder, header, netlist, vdd, cvar, mux=False):
        self.folder = spice.prepare(folder)
        self.mux = mux
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.cvar = cvar
        self.seconds = 0.0
        self.r1 = None
        self.shift = None
        self.start = None

    def run(self, name, **settings):
        text = deck(self.netlist, self.cvar, start=self.start or "", mux=self.mux, **settings)
        result = spice.run(self.folder, name, text, self.header, 10)
        self.seconds += result["seconds"]
        if self.start is None:
            self.start = nodeset(operating_point(result["log"]))
        return read_wrdata(os.path.join(self.folder, "out.txt"))

    def edges(self, data, name):
        return crossings(data["time"], data[name], self.vdd / 2, "rise")

    def charge(self, name, lag, step=COARSE_STEP, cycles=CHARGE_CYCLES):
        """Pin offset and net charge into vctrl a cycle over cycles, fb lagging by lag at the
        source; the run ends after the last of them."""
        stop = REF_START + (max(cycles) + 1) * T_REF
        data = self.run(name, stop=stop, ref=clock(REF_START), fb=clock(REF_START + lag),
                        vforce=VCTRL_CENTRE, rforce="1m", step=step)
        ref, fb = self.edges(data, "v(ref)"), self.edges(data, "v(fb)")
        if len(ref) <= max(cycles) or len(fb) <= max(cycles):
            raise MeasurementError(f"{name}: {len(ref)} ref and {len(fb)} fb edges")
        offsets = [fb[np.argmin(np.abs(fb - ref[k]))] - ref[k] for k in cycles]
        charges = cycle_charges(data["time"], data["i(vfs)"], ref, cycles)
        return float(np.mean(offsets)), float(np.mean(charges))

    def held_current(self, name, side, vforce):
        """Mean pump current into vctrl with up (side 'up') or dn held on."""
        start, stop = HELD_WINDOW
        edge = clock(REF_START)
        ref, fb = (edge, clock(None)) if side == "up" else (clock(None), edge)
        data = self.run(name, stop=stop, ref=ref, fb=fb, vforce=vforce, rforce="1m",
                        step=HELD_STEP)
        time, current = data["time"], data["i(vfs)"]
        keep = (time >= start) & (time <= stop)
        if np.count_nonzero(keep) < 2:
            raise MeasurementError(f"{name}: no samples in the averaging window")
        mean = float(np.trapezoid(current[keep], time[keep]) / np.ptp(time[keep]))
        self.r1 = 1 / float(np.median(data["i(vr1m)"]))
        return mean if side == "up" else -mean

    def zero_offset(self, cycles=CHARGE_CYCLES):
        """Offset of zero net charge, from a coarse line and then two points close to it,
        each run's charge averaged over cycles."""
        coarse = [self.charge(f"coarse_{i}", lag, cycles=cycles)
                  for i, lag in enumerate(COARSE_OFFSETS)]
        zero, _ = zero_charge_offset(*zip(*coarse))
        self.shift = float(np.mean([pin - lag for (pin, _), lag in zip(coarse, COARSE_OFFSETS)]))
        fine = [self.charge(f"fine_{i}", zero - self.shift + sign * GAIN_SPAN, FINE_STEP, cycles)
                for i, sign in enumerate((-1, 1))]
        zero, _ = zero_charge_offset(*zip(*fine))
        return zero, coarse, fine

    def slip_sweep(self):
        """Up pulse widths and slip flags over cycles of growing fb lag, slip_clr after each."""
        lags = np.concatenate([np.zeros(SLIP_LOCK_CYCLES), SLIP_LAGS])
        cycles = len(lags) + 1
        points = ["0 0"]
        for k, lag in enumerate(np.concatenate([[0.0], lags])):
            rise = REF_START + k * T_REF + lag
            fall = rise + T_REF / 2
            points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {self.vdd}",
                       f"{fall:.6e} {self.vdd}", f"{fall + EDGE:.6e} 0"]
        fb = f"pwl({' '.join(points)})"
        clear = (f"pulse(0 {{vdd}} {REF_START + SLIP_CLEAR[0]:.6e} {EDGE:.3e} {EDGE:.3e} "
                 f"{SLIP_CLEAR[1] - SLIP_CLEAR[0]:.6e} {T_REF:.6e})")
        stop = REF_START + cycles * T_REF
        data = self.run("slip", stop=stop, ref=clock(REF_START), fb=fb, clear=clear,
                        vforce=VCTRL_CENTRE, rforce="1m", step=SLIP_STEP,
                        vectors=["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(slip)", "i(vfs)"])
        time = data["time"]
        starts = REF_START + np.arange(1, cycles) * T_REF
        windows = [(t - 1e-9, t + SLIP_CLEAR[0]) for t in starts]
        widths = pulse_widths(time, data["v(up)"], self.vdd / 2, windows)
        flags = np.interp(starts + SLIP_SAMPLE, time, data["v(slip)"]) > self.vdd / 2
        return lags, widths, flags

    def lock(self, offset=None, cycles=RIPPLE_CYCLES):
        """vctrl floating on the filter in lock; see lock_ripple()."""
        if offset is None:
            offset, _, _ = self.zero_offset()
        elif self.shift is None:
            pin, _ = self.charge("shift", 0.0)
            self.shift = pin
        stop = REF_START + cycles * T_REF
        data = self.run("ripple", stop=stop, ref=clock(REF_START),
                        fb=clock(REF_START + offset - self.shift), vforce=VCTRL_CENTRE,
                        rforce="1T")
        time, vctrl = data["time"], data["v(vctrl)"]
        ref = self.edges(data, "v(ref)")
        if len(ref) < cycles - 1:
            raise MeasurementError(f"ripple run: {len(ref)} reference edges for {cycles} cycles")
        start = ref[-2] - T_REF / 2
        pp, h1 = ripple(time, vctrl, start, T_REF)
        keep = (time >= start) & (time <= start + T_REF)
        return {"time": time[keep], "vctrl": vctrl[keep], "ripple_pp": pp, "ripple_h1": h1,
                "offset": float(offset), "vctrl_mean": float(np.mean(vctrl[keep])),
                "seconds": self.seconds}


def lock_ripple(folder, header, netlist, vdd, cvar, offset=None, cycles=RIPPLE_CYCLES,
                mux=False):
    """Run pfd, pump, filter and bias in lock and return the vctrl ripple at 125 MHz.

    folder    run folder (made if missing); header, netlist: the corner's model
              header and a netlist holding the cells bias, pfd, cp and lf, and
              fbmux when mux is set
    vdd       supply (V); cvar: the oscillator's vctrl capacitance (F)
    offset    fb lag behind ref at the pfd pins, or at the fbmux pins with
              mux (s); None finds the offset of zero net charge first (five
              short runs more)
    cycles    reference cycles run; the last whole one is measured
    mux       fbmux in front of the pfd, in integer mode

    vctrl starts at 0.6 V and floats on the filter and cvar. Returns a dict:
    time (s) and vctrl (V) over the last cycle, ripple_pp and ripple_h1 (V,
    peak-to-peak and amplitude of the 125 MHz component), offset (s, at the
    pins), vctrl_mean (V) and seconds (analysis time of all runs).
    """
    return Bench(folder, header, netlist, vdd, cvar, mux).lock(offset, cycles)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    if unset_environment("pump.py", ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD", "SIGNOFF_CORNER")):
        return 2
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in VARACTOR_PF:
        say(f"pump.py: no varactor capacitance for corner {corner}")
        return 2
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Bench(os.path.join(os.environ["SIGNOFF_DIR"], "pump"), os.environ["SIGNOFF_HEADER"],
                  os.environ["SIGNOFF_NETLIST"], vdd, VARACTOR_PF[corner] * 1e-12, mux=True)
    figures = {}

    # A mismatch sample is judged on the static phase error alone, and one
    # cycle a run gives it within 0.01 ps of the two-cycle mean (nominal
    # devices at typ), so a sample runs only those shorter charge runs.
    say("static phase error")
    zero, coarse, fine = bench.zero_offset(SAMPLE_CYCLES if sample else CHARGE_CYCLES)
    figures["static_phase_error_ps"] = zero * 1e12
    for (pin, charge), tag in zip(coarse, ("m40", "0", "p40")):
        figures[f"charge_fc_{tag}"] = charge * 1e15
    if sample:
        figures["analysis_s"] = bench.seconds
        report(figures)
        return 0

    say("pump currents")
    currents = {}
    for v in VCTRL_POINTS:
        tag = int(round(v * 100))
        currents[v] = (bench.held_current(f"up_{tag}", "up", v),
                       bench.held_current(f"dn_{tag}", "dn", v))
        figures[f"icp_up_ua_{tag}"] = currents[v][0] * 1e6
        figures[f"icp_dn_ua_{tag}"] = currents[v][1] * 1e6
        figures[f"mismatch_pct_{tag}"] = mismatch_pct(*currents[v])
    icp = 0.5 * sum(currents[VCTRL_CENTRE])
    figures["icp_ua"] = icp * 1e6
    figures["r1_kohm"] = bench.r1 / 1e3
    figures["icp_r1_v"] = icp * bench.r1
    figures["gain_ratio"] = gain_ratio(*zip(*fine), icp)

    say("slip flag")
    lags, widths, flags = bench.slip_sweep()
    locked = slice(0, SLIP_LOCK_CYCLES)
    figures["slip_in_lock"] = int(flags[locked].any())
    figures["lock_pulse_ps"] = float(np.max(widths[locked])) * 1e12
    figures["slip_threshold_ps"] = slip_threshold(widths[SLIP_LOCK_CYCLES:],
                                                  flags[SLIP_LOCK_CYCLES:]) * 1e12

    figures["analysis_s"] = bench.seconds

    report(figures)
    return 0


if __name__ == "__main__":
    run_bench(main, "pump.py")
