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
from model import dsm                                                        # noqa: E402
from parts import (BANK_SHUNT, BENCH_PARTS, FEEDBACK_SELECTOR, FRACTIONAL_OPTIONS,  # noqa: E402
                   F_TARGET, LOGIC_LOAD, N_DIV, OUTPUT_LOAD, T_REF, band_logic, coil_at,
                   coil_imbalance, control, divider_delays, includes, logic, pulse_width, say,
                   warm_start)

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

# Offsets are read at the pfd's inputs, behind fbmux and its dummy on ref, and the
# divider's stages up to div8's output ahead of fbmux.
NODES = {"tankp": "v(xpll.tankp)", "tankn": "v(xpll.tankn)", "ip": "v(xpll.ip)",
         "in": "v(xpll.in)", "clk2g": "v(xpll.clk2g)", "clk1g": "v(xpll.clk1g)",
         "fb": "v(xpll.fbi)"}
VECTORS = ["v(xpll.refd)", "v(fb)", *NODES.values(), "v(xpll.c1)", "v(xpll.vctrl)", "i(vdd)"]

# Fractional mode: ten ratios of the modulator, model/dsm.py, whose own cases hold it
# bit for bit equal to rtl/pll_dsm.sv, for F = 0xB80000 (23/32) and NI 31 from
# reset. Steps 278 to 287 hold eight ratios from 28 to 35.
FRAC_WORD     = (0xB80000, 31)
FRAC_SKIP     = 278
FRAC_RELEASE  = 2e-9        # div_rst falls
WORD_AFTER    = 2e-9        # a new word follows each fbf edge by this much
WORD_CLEAR    = 1e-9        # least distance of a word change from an fbf edge
WORD_EDGE     = 40e-12
PLACING_AFTER = 0.3e-9      # the placing run stops this long after its first fbf edge
JUDGED_OFFSET = 20e-12      # offsets below this are too small to show a sign
# 40 steps a tank cycle. The count and the pump's signs need no more, and the
# tank's 0.07 % lower frequency against 50 steps moves the edges by 56 ps over
# the run, inside the quantization's own excursion.
FRAC_STEP     = 6.25e-12
FRAC_NODES = ["v(xpll.refd)", "v(fb)", "v(fbf)", "v(xpll.tankp)", "v(xpll.tankn)",
              "v(xpll.up)", "v(xpll.dn)", "v(xpll.c1)", "v(xpll.vctrl)", "i(vdd)"]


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
{FEEDBACK_SELECTOR}xpfd   refd fb_sel up upb dn dnb slip slip_clr vdd 0 pfd
cslip  slip 0 {LOGIC_LOAD}
{logic('slip_clr', 0)}{control(f'1p {DRIVER_RUN:.4e} 0 2p', ['v(refin)', 'v(ref)'])}"""


def driver_run(folder, header, vdd):
    """Delay from the reference source to fbmux's ref input, each at mid-supply.

    The driver's delay moves by tens of ps over the corners, as much as the
    lead the reference is placed with, so a run of the driver alone gives it.
    """
    result = spice.run(folder, "driver", driver_deck(), header, 5)
    data = read_wrdata(os.path.join(folder, "out.txt"))
    edges = [crossings(data["time"], data[name], vdd / 2, "rise") for name in ("v(refin)", "v(ref)")]
    if [len(found) for found in edges] != [1, 1]:
        raise MeasurementError(f"{[len(found) for found in edges]} rising edges in the driver run")
    return float(edges[1][0] - edges[0][0]), result["seconds"]


def word_logic(word):
    """The ratio word ratio - 28, held, on ra0 to ra3."""
    return "".join(logic(f"ra{bit}", (word >> bit) & 1) for bit in range(4))


def pll_under_test(vstart, warm, freed, mode):
    """The top netlist with its loads, mode's lines on frac_en and the word, vctrl held
    at vstart until freed and the warm start."""
    return f"""xpll   ref fb clk_out enable amp_fast b0 b1 b2 b3 hold pump_en rst os0 os1 slip slip_clr vlow vhigh
+      frac_en ra0 ra1 ra2 ra3 fbf vdd 0 pll
{mode}cfbf   fbf 0 {LOGIC_LOAD}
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
* The operating point at fast needs the fractional path's nodes started too,
* although the path is off and mmd held (loop bench design failure 20).
.ic v(xpll.ip)=1.1 v(xpll.in)=0.9 v(xpll.fp)=1.1 v(xpll.fn)=0.7 v(xpll.clkf)=0"""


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
{pll_under_test(vstart, warm, freed, logic('frac_en', 0) + word_logic(0))}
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
    ref = crossings(time, data["v(xpll.refd)"], vdd / 2, "rise")
    fb = crossings(time, data["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > place["release"]]
    fbi = crossings(time, data[NODES["fb"]], vdd / 2, "rise")
    fbi = fbi[fbi > place["release"]]
    if len(fb) < CYCLES + 1 or len(ref) < CYCLES + 1 or len(fbi) == 0:
        raise MeasurementError(f"{len(fb)} fb and {len(ref)} ref edges in the ten-cycle run")
    shift = float(fbi[0] - place["fb"])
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
    count = np.count_nonzero((tank >= fbi[0] - guard) & (tank < fbi[CYCLES] - guard))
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


# ------------------------------------------------------------------------------
# Fractional mode
# ------------------------------------------------------------------------------

def frac_ratios(fraction=FRAC_WORD[0], ni=FRAC_WORD[1], skip=FRAC_SKIP):
    """CYCLES ratios of the modulator from step skip after reset, each the ratio register
    before its fbf edge and so the length of the division that starts there."""
    modulator = dsm.Mash111(fraction, ni)
    for _ in range(skip):
        modulator.step()
    ratios = []
    for _ in range(CYCLES):
        ratios.append(modulator.ratio)
        modulator.step()
    return ratios


def frac_frequency(fraction=FRAC_WORD[0], ni=FRAC_WORD[1]):
    """Tank frequency in lock with the word, without the dither's mean of half an LSB."""
    return (ni + fraction / dsm.MODULUS) / T_REF


def word_sources(ratios, first_edge, period):
    """PWL sources on ra0 to ra3 through 1 kOhm: the word of the first division from the
    start, and each further word WORD_AFTER past the fbf edge that starts the division
    before its own, so that it is in place before the edge that starts its division.
    The edges are placed from first_edge and the tank period. Returns the lines and the
    change times."""
    changes, edge = [], first_edge
    for ratio in ratios[:-1]:
        changes.append(edge + WORD_AFTER)
        edge += ratio * period
    volts = ("0", "{vdd}")
    lines = ""
    for bit in range(4):
        levels = [((ratio - 28) >> bit) & 1 for ratio in ratios]
        points = [f"0 {volts[levels[0]]}"]
        for when, before, after in zip(changes, levels, levels[1:]):
            if after != before:
                points.append(f"{when:.6e} {volts[before]} {when + WORD_EDGE:.6e} {volts[after]}")
        lines += f"vra{bit} ra{bit}_drv 0 pwl({' '.join(points)})\nrra{bit} ra{bit}_drv ra{bit} 1k\n"
    return lines, changes


def frac_deck(code, vstart, warm, ratios, first_edge, period, start, stop, freed):
    """Every block on transistors in fractional mode, started warm and in lock at vstart;
    start is the reference source's first edge, or None for the placing run."""
    words, _ = word_sources(ratios, first_edge, period)
    reference = (f"vref   refin 0 pulse(0 {{vdd}} {start:.6e} {SOURCE_EDGE:.0e} {SOURCE_EDGE:.0e} "
                 f"{T_REF / 2 - SOURCE_EDGE:.6e} {T_REF:.6e})" if start is not None
                 else "vref   refin 0 0")
    return f"""* every block on transistors in fractional mode, started warm and in lock
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{logic('amp_fast', 0)}{band_logic(code)}{logic('hold', 0)}{logic('pump_en', 1)}
{logic('os0', 0)}{logic('os1', 0)}
vrst   rst_drv 0 pwl(0 {{vdd}} {FRAC_RELEASE:.6e} {{vdd}} {FRAC_RELEASE + RST_EDGE:.6e} 0)
rrst   rst_drv rst 1k
{reference}
xrefb  refin ref vbench 0 clock_driver
{pll_under_test(vstart, warm, freed, logic('frac_en', 1) + words)}
{FRACTIONAL_OPTIONS}
{control(f'2p {stop:.6e} 0 {FRAC_STEP:.3e}', FRAC_NODES)}"""


def division_counts(tank, edges, guard):
    """Tank cycles of each division between successive fbf edges, each edge taken back by
    guard to the middle of a tank cycle."""
    return [int(np.count_nonzero((tank >= begin - guard) & (tank < end - guard)))
            for begin, end in zip(edges, edges[1:])]


def cycle_signs(time, data, vdd, ref, offsets):
    """For each reference edge with an offset of at least JUDGED_OFFSET, whether the pump's
    net pulse (up less dn) has the sign of the offset (fb late gives up)."""
    judged = []
    for edge, offset in zip(ref, offsets):
        if abs(offset) < JUDGED_OFFSET:
            continue
        window = (edge - abs(offset) - 0.3e-9, edge + abs(offset) + 1.0e-9)
        up = pulse_width(time, data["v(xpll.up)"], vdd / 2, True, *window)
        down = pulse_width(time, data["v(xpll.dn)"], vdd / 2, True, *window)
        judged.append(bool(np.sign(up - down) == np.sign(offset)))
    return judged


def frac_ten_cycle_run(folder, header, vdd, code, vstart, warm, path_delay, ratios=None):
    """Ten divisions in fractional mode from a warm oscillator at vstart in band code, the
    modulator's ratios on ra0 to ra3.

    A placing run up to the first fbf edge after the release gives that edge,
    from which the words are timed and the reference placed REF_LEAD ahead of
    fb at the pfd. The run is the same deck up to that edge, so the edge
    stays where the placing run found it; the run fails otherwise, or when a
    word change falls within WORD_CLEAR of an fbf edge.
    """
    ratios = list(ratios or frac_ratios())
    period = 1 / frac_frequency()
    guess = FRAC_RELEASE + 20 * period + path_delay
    placing_stop = guess + 10 * period

    placing = spice.run(folder, "frac_placing",
                        frac_deck(code, vstart, warm, ratios, guess, period, None,
                                  placing_stop, placing_stop), header, 10)
    data = read_wrdata(os.path.join(folder, "out.txt"))
    first = crossings(data["time"], data["v(fbf)"], vdd / 2, "rise")
    first_fb = crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    first, first_fb = first[first > FRAC_RELEASE], first_fb[first_fb > FRAC_RELEASE]
    if len(first) == 0 or len(first_fb) == 0:
        raise MeasurementError("no fbf edge after the release in the placing run")
    mux = float(first_fb[0] - first[0])
    first = float(first[0])

    # fbf's path through fbmux and the dummy on ref differ by a few ps, so the
    # reference is placed from the fbf edge as the integer run places it from fbi.
    driver, driver_seconds = driver_run(folder, header, vdd)
    start = first - REF_LEAD - driver - SOURCE_EDGE / 2
    stop = first + sum(ratios) * period + STOP_AFTER
    say(f"  fractional ten-cycle run: first fbf edge {first * 1e9:.4f} ns, ratios "
        f"{' '.join(str(ratio) for ratio in ratios)}, {stop * 1e9:.1f} ns in all")
    result = spice.run(folder, "frac_ten_cycle",
                       frac_deck(code, vstart, warm, ratios, first, period, start, stop,
                                 start - VCTRL_FREED), header, 30)
    data = read_wrdata(os.path.join(folder, "out.txt"))
    time = data["time"]

    # edges
    fbf = crossings(time, data["v(fbf)"], vdd / 2, "rise")
    fbf = fbf[fbf > FRAC_RELEASE]
    fb = crossings(time, data["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > FRAC_RELEASE]
    ref = crossings(time, data["v(xpll.refd)"], vdd / 2, "rise")
    if len(fbf) < CYCLES + 1 or len(fb) < CYCLES + 1 or len(ref) < CYCLES:
        raise MeasurementError(f"{len(fbf)} fbf, {len(fb)} fb and {len(ref)} ref edges in the "
                               "fractional ten-cycle run")
    shift = float(fbf[0] - first)
    if abs(shift) >= 0.25 * period:
        raise MeasurementError(f"the first fbf edge came {shift * 1e12:.1f} ps from the placing "
                               "run's")
    _, changes = word_sources(ratios, first, period)
    clearance = min(float(np.min(np.abs(fbf - when))) for when in changes)
    if clearance < WORD_CLEAR:
        raise MeasurementError(f"a word change fell {clearance * 1e9:.2f} ns from an fbf edge")

    # count, offsets and signs
    tank = crossings(time, data["v(xpll.tankp)"] - data["v(xpll.tankn)"], 0.0, "rise")
    counts = division_counts(tank, fbf[:CYCLES + 1], path_delay + period / 2)
    offsets = pair_edges(ref[:CYCLES], fb)
    # The pfd's flops leave the operating point with up and dn both high, so the
    # pulses at the first reference edge began at the start and show no sign.
    signs = cycle_signs(time, data, vdd, ref[1:CYCLES], offsets[1:])
    charge_step = [average(time, data[node], ref[CYCLES - 1] - CHARGE_LEAD - period,
                           ref[CYCLES - 1] - CHARGE_LEAD)
                   - average(time, data[node], ref[0] - CHARGE_LEAD - period,
                             ref[0] - CHARGE_LEAD) for node in ("v(xpll.c1)", "v(xpll.vctrl)")]
    say(f"  fractional ten-cycle run: counts {' '.join(str(count) for count in counts)}, "
        f"{sum(signs)} of {len(signs)} pump pulses of the right sign, "
        f"{result['seconds'] + placing['seconds']:.0f} s")
    return {"ratios": ratios, "counts": counts, "offsets": offsets, "signs": signs,
            "first_offset": float(offsets[0]), "clearance": clearance, "shift": shift,
            "c1_step": float(charge_step[0]),
            "power": mean_power(time, data["i(vdd)"], vdd, fbf[0], fbf[CYCLES]),
            "driver": driver, "mux": mux, "stop": stop, "points": result["points"],
            "seconds": result["seconds"] + placing["seconds"] + driver_seconds}


def frac_ten_cycle_figures(ten):
    """Figures of the fractional ten-cycle run, with its count and sign verdicts."""
    right_count = ten["counts"] == ten["ratios"]
    right_sign = len(ten["signs"]) >= CYCLES // 2 and all(ten["signs"])
    figures = {"ten_osc_cycles": sum(ten["counts"]),
               "ten_ratio_cycles": sum(ten["ratios"]),
               "ten_wrong_divisions": sum(count != ratio for count, ratio
                                          in zip(ten["counts"], ten["ratios"])),
               "ten_judged_pulses": len(ten["signs"]),
               "ten_right_pulses": sum(ten["signs"]),
               "ten_first_offset_ps": ten["first_offset"] * 1e12,
               "ten_largest_offset_ps": float(np.max(np.abs(ten["offsets"]))) * 1e12,
               "ten_word_clearance_ns": ten["clearance"] * 1e9,
               "ten_first_edge_shift_ps": ten["shift"] * 1e12,
               "ten_c1_step_mv": ten["c1_step"] * 1e3,
               "ten_fbmux_ps": ten["mux"] * 1e12,
               "ten_ref_driver_ps": ten["driver"] * 1e12,
               "ten_run_ns": ten["stop"] * 1e9,
               "ten_steps": ten["points"],
               "ten_run_s": ten["seconds"],
               "ten_power_mw": ten["power"] * 1e3,
               "ten_right_count": int(right_count),
               "ten_right_sign": int(right_sign)}
    figures["ten_right"] = int(right_count and right_sign)
    return figures
