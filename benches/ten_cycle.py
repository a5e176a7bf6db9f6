#!/usr/bin/env python3
# ==============================================================================
# ten_cycle.py           ten reference cycles, every block on transistors
# ==============================================================================
"""The ten-cycle run of the loop bench: the whole loop on transistors, started warm
and in lock, with the reference placed from the divider run's delays."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spice                                                    # noqa: E402
from measure.waveform import (MeasurementError, average, crossings, mean_power,  # noqa: E402
                              pair_edges, proportional_gain, read_wrdata)
from parts import (BANK_SHUNT, BENCH_PARTS, F_TARGET, LOGIC_LOAD, N_DIV,      # noqa: E402
                   OUTPUT_LOAD, T_REF, band_logic, coil_at, coil_imbalance, control,
                   divider_delays, includes, logic, say, warm_start)

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
CYCLES        = 10
REF_LEAD      = 100e-12     # ref leads fb by this much at the first edge
SOURCE_EDGE   = 50e-12      # rise time of the reference source
DRIVER_EDGE   = 1e-9        # driver run: the source's edge
DRIVER_RUN    = 3e-9
RELEASE_AFTER = 2e-9        # earliest fall of div_rst, past the divider's start-up glitches
RST_EDGE      = 50e-12
VCTRL_FREED   = 1e-9        # the bench source leaves vctrl this long before the first ref edge
HOLD_OHMS     = 500         # the bench source's hold on vctrl
STOP_AFTER    = 0.5e-9      # run past the last fb edge
TEN_STEP      = 5e-12       # largest time step, 50 a tank cycle
STAGE_SPLIT   = 4           # tank cycles a clk1g cycle
PLACE_LIMIT   = 0.5 / F_TARGET   # largest miss of the first fb edge from its place
CHARGE_LEAD   = 0.3e-9      # filter read this long before a reference edge, between pulses

NODES = {"tankp": "v(xpll.tankp)", "tankn": "v(xpll.tankn)", "ip": "v(xpll.ip)",
         "in": "v(xpll.in)", "clk2g": "v(xpll.clk2g)", "clk1g": "v(xpll.clk1g)", "fb": "v(fb)"}
VECTORS = ["v(ref)", "v(fb)", *list(NODES.values())[:-1], "v(xpll.c1)", "v(xpll.vctrl)", "i(vdd)"]


# ------------------------------------------------------------------------------
# Placement of the divider release and the reference
# ------------------------------------------------------------------------------

def tank_edges(warm, temperature=None):
    """Time of the first rising tank crossing and the tank period, for a warm start.

    warm_start starts the coil at the swing's peak current, so the tank
    voltage falls through zero just after the start from the small drop over
    the coil's series resistance, and rises through zero half a period later.
    The oscillator runs at vstart, where the simulated tank is at 4.0 GHz.
    """
    if temperature is None:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    drop = 2 * coil_imbalance(warm["swing"], warm["f"], coil_at(temperature))
    period = 1 / F_TARGET
    fall = math.asin(min(drop / warm["swing"], 1.0)) * period / (2 * math.pi)
    return fall + period / 2, period


def placement(warm, divider, temperature=None):
    """Release of div_rst, the place of the first fb edge and the first reference edge.

    The divider's start from the deck's .ic makes clk1g rise on every fourth
    tank edge from the first (the ten-cycle runs of c9bce60 at typ, slow and
    fast all show it). The release falls half a clk1g period after a clk1g
    edge, and the first fb edge follows the restart_edges-th clk1g edge
    after it by the div8 delay, which puts it the divider's whole delay
    after its tank edge.
    """
    first, period = tank_edges(warm, temperature)
    to_clk1g = divider["delay"] - divider["delays"]["div8"]
    clock = STAGE_SPLIT * period
    edge = math.ceil((RELEASE_AFTER - clock / 2 - first - to_clk1g) / clock)
    release = first + edge * clock + to_clk1g + clock / 2
    fb = first + (edge + divider["restart_edges"]) * clock + divider["delay"]
    return {"release": release, "fb": fb, "ref": fb - REF_LEAD, "tank": first,
            "period": period}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def driver_deck():
    return f"""* reference clock driver into the pfd
{includes()}
{BENCH_PARTS}
vref   refin 0 pwl(0 0 {DRIVER_EDGE:.4e} 0 {DRIVER_EDGE + SOURCE_EDGE:.4e} {{vdd}})
xrefb  refin ref vbench 0 clock_driver
vfb    fb 0 0
xpfd   ref fb up upb dn dnb slip slip_clr vdd 0 pfd
cslip  slip 0 {LOGIC_LOAD}
{logic('slip_clr', 0)}{control(f'1p {DRIVER_RUN:.4e} 0 2p', ['v(refin)', 'v(ref)'])}"""


def driver_run(folder, header, vdd):
    """Delay from the reference source to the pfd's ref input, each at mid-supply.

    The driver's delay moves by tens of ps over the corners, as much as the
    lead the reference is placed with, so a run of the driver alone gives it.
    """
    result = spice.run(folder, "driver", driver_deck(), header, 5)
    data = read_wrdata(os.path.join(folder, "out.txt"))
    edges = [crossings(data["time"], data[name], vdd / 2, "rise") for name in ("v(refin)", "v(ref)")]
    if [len(found) for found in edges] != [1, 1]:
        raise MeasurementError(f"{[len(found) for found in edges]} rising edges in the driver run")
    return float(edges[1][0] - edges[0][0]), result["seconds"]


def ten_cycle_deck(code, vstart, warm, place, stop):
    release = place["release"] - RST_EDGE / 2
    start = place["ref"] - place["driver"] - SOURCE_EDGE / 2
    freed = start - VCTRL_FREED
    return f"""* every block on transistors, started warm and in lock
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{logic('amp_fast', 0)}{band_logic(code)}{logic('hold', 0)}{logic('pump_en', 1)}
{logic('os0', 0)}{logic('os1', 0)}
vrst   rst_drv 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + RST_EDGE:.6e} 0)
rrst   rst_drv rst 1k
vref   refin 0 pulse(0 {{vdd}} {start:.6e} {SOURCE_EDGE:.0e} {SOURCE_EDGE:.0e} {T_REF / 2 - SOURCE_EDGE:.6e} {T_REF:.6e})
xrefb  refin ref vbench 0 clock_driver
xpll   ref fb clk_out enable amp_fast b0 b1 b2 b3 hold pump_en rst os0 os1 slip slip_clr vlow vhigh vdd 0 pll
{BANK_SHUNT}
cslip  slip 0 {LOGIC_LOAD}
cvlow  vlow 0 {LOGIC_LOAD}
cvhigh vhigh 0 {LOGIC_LOAD}
{logic('slip_clr', 0)}cfb    fb 0 {LOGIC_LOAD}
cout   clk_out 0 {OUTPUT_LOAD}
* The varactors take their swing's charge from vctrl within 0.3 ns of the
* start, which lifts vctrl by about 45 mV at typ and drains through R1 for
* tens of ns. A bench source holds vctrl at vstart through that and lets go
* before the first reference edge. It holds through 500 Ohm, which settles
* the mean within 2 ns but leaves the 8 GHz ripple free, because a stiff
* hold that also stopped the ripple left a 10 mV step at its release.
vvstart vstart_src 0 {vstart:.6f}
svstart vstart_src xpll.vctrl vstart_ctl 0 vctrl_hold
vvctl   vstart_ctl 0 pwl(0 1 {freed:.6e} 1 {freed + 10e-12:.6e} 0)
.model vctrl_hold sw(vt=0.5 vh=0 ron={HOLD_OHMS:g} roff=1e13)
.ic v(xpll.vctrl)={vstart:.4f} v(xpll.c1)={vstart:.4f}
{warm_start(warm, prefix="xpll.")}
.ic v(xpll.ip)=1.1 v(xpll.in)=0.9
{control(f'2p {stop:.6e} 0 {TEN_STEP:.0e}', VECTORS)}"""


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def pump_charge(time, data, ref, loop):
    """Charge the pump put on the filter over the ten cycles, as a voltage on C1 plus the
    capacitance at vctrl, each node averaged over a tank period just before the first
    and the last reference edge."""
    def level(node, edge):
        return average(time, data[node], edge - CHARGE_LEAD - 1 / F_TARGET, edge - CHARGE_LEAD)

    steps = [level(node, ref[CYCLES]) - level(node, ref[0])
             for node in ("v(xpll.c1)", "v(xpll.vctrl)")]
    return (loop["c1"] * steps[0] + loop["c2"] * steps[1]) / (loop["c1"] + loop["c2"])


def correction(offsets, charge, loop):
    """Integral gain from the charge on the filter, proportional gain and drift fitted to
    the offsets with it.

    The integral gain is the fb period's change per unit offset that the
    charge sets, (kv / f) T_ref charge / sum(o).
    """
    ki = loop["kv"] / F_TARGET * T_REF * charge / float(np.sum(offsets[:CYCLES]))
    kp, drift = proportional_gain(offsets, loop["tau"] / T_REF, ki)
    return ki, kp, drift


def ten_cycle_run(folder, header, vdd, code, vstart, warm, divider, loop):
    """One run of ten reference cycles from a warm oscillator at vstart in band code.

    loop holds kv (Hz/V) at vstart, c1, c2 (with the varactors) and the
    filter's time constant tau, from the bench's block runs.

    The reference's first edge leads the first fb edge by REF_LEAD where the
    divider run's delays and restart count place that edge, so the pump's
    correction shows from the first cycle; the reference driver's delay
    comes from a short run of its own. The run fails if the first fb
    edge misses its place by half a tank period or more, since the
    placement then took the wrong tank edge.
    """
    place = placement(warm, divider)
    place["driver"], driver_seconds = driver_run(folder, header, vdd)
    stop = place["fb"] + CYCLES * T_REF + STOP_AFTER
    say(f"  ten-cycle run: div_rst falls at {place['release'] * 1e9:.3f} ns, fb placed at "
        f"{place['fb'] * 1e9:.4f} ns, {stop * 1e9:.1f} ns in all")
    result = spice.run(folder, "ten_cycle", ten_cycle_deck(code, vstart, warm, place, stop),
                       header, 30)
    data = read_wrdata(os.path.join(folder, "out.txt"))
    time = data["time"]

    # edges
    ref = crossings(time, data["v(ref)"], vdd / 2, "rise")
    fb = crossings(time, data["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > place["release"]]
    if len(fb) < CYCLES + 1 or len(ref) < CYCLES + 1:
        raise MeasurementError(f"{len(fb)} fb and {len(ref)} ref edges in the ten-cycle run")
    shift = float(fb[0] - place["fb"])
    if abs(shift) >= PLACE_LIMIT:
        raise MeasurementError(f"the first fb edge came {shift * 1e12:.0f} ps from its place, "
                               "a different tank edge from the one the divider delays give")
    offsets = pair_edges(ref[:CYCLES + 1], fb)

    # count and correction
    window = (ref[0] - T_REF / 2, ref[0] + CYCLES * T_REF - T_REF / 2)
    fb_edges = np.count_nonzero((fb >= window[0]) & (fb < window[1]))
    delays = divider_delays(time, data, vdd, NODES, place["release"])
    guard = sum(delays.values()) + place["period"] / 2
    tank = crossings(time, data[NODES["tankp"]] - data[NODES["tankn"]], 0.0, "rise")
    count = np.count_nonzero((tank >= fb[0] - guard) & (tank < fb[CYCLES] - guard))
    charge = pump_charge(time, data, ref, loop)
    ki, kp, drift = correction(offsets, charge, loop)
    say(f"  ten-cycle run: {count} tank cycles, {fb_edges} fb edges, ki {ki:.4f}, kp {kp:.3f}, "
        f"drift {drift * 1e12:+.3f} ps a cycle, {result['seconds']:.0f} s")
    return {"delays": delays, "count": int(count), "fb_edges": int(fb_edges),
            "offsets": offsets, "lead": float(np.mean(offsets[:CYCLES])),
            "first_lead": float(offsets[0]), "gains": (ki, kp), "drift": drift,
            "charge": float(charge), "first_edge_shift": shift,
            "release": place["release"],
            "power": mean_power(time, data["i(vdd)"], vdd, fb[0], fb[CYCLES]),
            "fb_period": float((fb[CYCLES] - fb[0]) / CYCLES),
            "driver": place["driver"], "stop": stop,
            "seconds": result["seconds"] + driver_seconds, "points": result["points"]}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def ten_cycle_figures(ten):
    """Figures of the ten-cycle run, with its count and correction-sign verdicts."""
    figures = {f"ten_delay_ps_{stage}": value * 1e12 for stage, value in ten["delays"].items()}
    figures["ten_divider_delay_ps"] = sum(ten["delays"].values()) * 1e12
    figures["ten_osc_cycles"] = ten["count"]
    figures["ten_fb_edges"] = ten["fb_edges"]
    figures["ten_first_offset_ps"] = ten["first_lead"] * 1e12
    figures["ten_mean_offset_ps"] = ten["lead"] * 1e12
    figures["ten_correction_ki"], figures["ten_correction_kp"] = ten["gains"]
    figures["ten_drift_ps"] = ten["drift"] * 1e12
    figures["ten_drift_mhz"] = -CYCLES * ten["drift"] * F_TARGET / T_REF / 1e6
    figures["ten_charge_mv"] = ten["charge"] * 1e3
    figures["ten_fb_period_ns"] = ten["fb_period"] * 1e9
    figures["ten_first_edge_shift_ps"] = ten["first_edge_shift"] * 1e12
    figures["ten_release_ns"] = ten["release"] * 1e9
    figures["ten_ref_driver_ps"] = ten["driver"] * 1e12
    figures["ten_run_ns"] = ten["stop"] * 1e9
    figures["ten_steps"] = ten["points"]
    figures["ten_run_s"] = ten["seconds"]
    figures["power_mw"] = ten["power"] * 1e3
    right_count = ten["count"] == N_DIV * CYCLES and ten["fb_edges"] == CYCLES
    right_sign = (min(ten["gains"]) > 0 and ten["lead"] != 0
                  and np.sign(ten["charge"]) == np.sign(ten["lead"]))
    figures["right_count"] = int(right_count)
    figures["right_sign"] = int(right_sign)
    return figures
