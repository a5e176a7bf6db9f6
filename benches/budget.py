#!/usr/bin/env python3
# ==============================================================================
# budget.py              jitter budget of the locked loop
# ==============================================================================
"""Jitter and phase-noise budget of the loop at one corner, an estimate.

Run by signoff as the command bench 'budget' (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP set). ngspice has
no periodic noise analysis and its devices are silent in transient, so every
figure combines simulated sensitivities with device noise from .noise runs.
Figures are printed as 'name = number'; progress goes to stderr.
"""

import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import noise, spice                                            # noqa: E402
from measure.waveform import MeasurementError, crossings, read_wrdata       # noqa: E402
from model.loop import ModelError, lock_point                              # noqa: E402
from model.params import ParameterError                                    # noqa: E402
from model.sequence import search_bands                                    # noqa: E402
from loop import (complete_bands, measure_blocks, measure_oscillator, preset_lock,  # noqa: E402
                  read_sweep, report)
from parts import (BENCH_PARTS, CLOCK_LOADS, F_TARGET, VCTRL_POINTS, bias_loads, control,  # noqa: E402
                   includes, logic, oscillator_core, say)

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
WORKERS       = 2           # ngspice runs at a time, the block runs included
LOW_OFFSET    = 10e3        # jitter integration band
HIGH_OFFSET   = 62.5e6
OFFSETS       = np.geomspace(1e3, 1e8, 501)
NOISE_SWEEP   = "dec 10 1e3 1e10"
KICK_CHARGE   = 50e-15      # about 4 % of a tank node's peak charge
KICK_WIDTH    = 6e-12       # triangle base
KICKS         = 20          # kicks a run, spread over one cycle
KICK_SPACING  = 12          # cycles between kicks
KICK_SETTLE   = 6           # cycles after a kick before its phase is read
KICK_START    = 6e-9        # first kick, after a warm start
KICK_STEP     = 5e-12       # largest time step of the kick runs, as the oscillator runs
BIAS_POINTS   = 24          # device bias points over one cycle

# The dividers and pfd are not simulated for noise. Their white phase noise,
# referred to the 125 MHz pfd input, is bounded at -150 dBc/Hz, about 0.45 ps
# rms per fb edge over the integration band.
DIVIDER_FLOOR = -150.0

# Kick sources (from, into) and the device whose drain noise each ISF carries
SOURCES = {
    "traps":   {"pmos": ("ptrap", "tankp"), "nmos": ("ntrap", "tankp"), "tail": ("0", "tail"),
                "ptrap": ("vdd", "ptrap"), "ntrap": ("tail", "ntrap")},
    "notraps": {"pmos": ("vdd", "tankp"), "nmos": ("tail", "tankp"), "tail": ("0", "tail")},
}
DEVICES = {"pmos": ("xmp1", "tankp", "tankn", "ptrap", "vdd"),
           "nmos": ("xmn1", "tankp", "tankn", "ntrap", "0"),
           "tail": ("xmtail", "tail", "xvco.nbias", "0", "0")}
TWINS = {"pmos": 2, "nmos": 2, "tail": 1}
COILS = {"tank": "coil_tank", "ptrap": "coil_trap_p", "ntrap": "coil_trap_n"}
WAVES = ["v(tankp)", "v(tankn)", "v(ptrap)", "v(ntrap)", "v(tail)", "v(xvco.nbias)"]

slots = threading.Semaphore(WORKERS)


# ------------------------------------------------------------------------------
# Netlist values
# ------------------------------------------------------------------------------

def subckt_lines(path, name):
    """Instance lines of subcircuit name, continuations joined and comments cut."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    found = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise MeasurementError(f"no subcircuit {name} in {path}")
    lines = {}
    for line in found.group(0).splitlines()[1:-1]:
        line = line.split("$")[0].strip()
        if line and not line.startswith("*"):
            lines[line.split()[0].lower()] = line.split()
    return lines


def device_model(netlist, instance):
    """Model and parameters of a transistor of the vco subcircuit."""
    words = subckt_lines(netlist, "vco").get(instance)
    if not words or len(words) < 6:
        raise MeasurementError(f"no transistor {instance} in the vco subcircuit")
    return " ".join(words[5:])


def coil_values(name):
    """Series L and R of a coil of circuits/coils.lib."""
    lines = subckt_lines(os.path.join(spice.ROOT, "circuits", "coils.lib"), name)
    try:
        return float(lines["l1"][3].rstrip("n")) * 1e-9, float(lines["r1"][3])
    except (KeyError, IndexError, ValueError) as error:
        raise MeasurementError(f"coil {name} has no plain l1 and r1") from error


# ------------------------------------------------------------------------------
# Oscillator runs
# ------------------------------------------------------------------------------

def period_at(blocks, band, vctrl):
    """Simulated oscillator period of a measured band at vctrl, which places the kicks."""
    curve = blocks["curves"][band]
    simulated = np.polyfit(VCTRL_POINTS, [curve[v]["f_simulated"] for v in VCTRL_POINTS], 2)
    return 1 / float(np.polyval(simulated, vctrl))


def kick_times(period):
    return np.array([KICK_START + k * KICK_SPACING * period + k * period / KICKS
                     for k in range(KICKS)])


def kick_deck(code, vctrl, state, source, warm, period):
    start, end = SOURCES[state][source]
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for at in kick_times(period):
        points.append(f"{at - KICK_WIDTH / 2:.6e} 0 {at:.6e} {peak:.6e} {at + KICK_WIDTH / 2:.6e} 0")
    stop = kick_times(period)[-1] + (KICK_SETTLE + 6) * period
    core = oscillator_core(code)
    if state == "notraps":
        shorted = core.replace("xltp   ptrap vdd 0 coil_trap_p", "vtrapp ptrap vdd 0") \
                      .replace("xltn   ntrap tail 0 coil_trap_n", "vtrapn ntrap tail 0")
        if shorted.count("vtrap") != 2:
            raise MeasurementError("the trap coils were not found in the oscillator core")
        core = shorted
    tank = warm["tank_cm"] + 0.05, warm["tank_cm"] - 0.05
    return f"""* oscillator kicks at band {code}, vctrl {vctrl:.4f} V, {state}, {source}
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{core}
cclki  clki 0 {CLOCK_LOADS[0]}
vctl   vctrl 0 {vctrl:.4f}
ikick  {start} {end} pwl({' '.join(points)})
.ic v(tankp)={tank[0]:.4f} v(tankn)={tank[1]:.4f} v(tail)={warm['tail']:.4f} v(ip)=1.1 v(in)=0.9
{control(f'1p {stop:.4e} 0 {KICK_STEP:.0e}', WAVES)}"""


def bias_points(data):
    """Node voltages at BIAS_POINTS phases of the last whole cycle before the first kick."""
    time = data["time"]
    rises = crossings(time, data["v(tankp)"] - data["v(tankn)"], 0.0, "rise")
    rises = rises[rises < KICK_START - 10e-12]
    if len(rises) < 2:
        raise MeasurementError("no whole cycle before the first kick")
    grid = rises[-2] + np.arange(BIAS_POINTS) / BIAS_POINTS * (rises[-1] - rises[-2])
    return {name: np.interp(grid, time, data[name]) for name in WAVES}


def noise_deck(netlist, bias, state, vdd):
    lines, runs = [], []
    for device, (instance, drain, gate, source, bulk) in DEVICES.items():
        model = device_model(netlist, instance)
        for index in range(BIAS_POINTS):
            def level(node):
                if node == "0":
                    return 0.0
                if node == "vdd" or (state == "notraps" and node == "ptrap"):
                    return vdd
                if state == "notraps" and node == "ntrap":
                    return float(bias["v(tail)"][index])
                return float(bias[f"v({node})"][index])
            tag = f"{device}{index}"
            lines.append(f"vd{tag} d{tag} 0 dc {level(drain):.5f}\n"
                         f"vg{tag} g{tag} 0 dc {level(gate):.5f} ac 1\n"
                         f"vs{tag} s{tag} 0 dc {level(source):.5f}\n"
                         f"vb{tag} b{tag} 0 dc {level(bulk):.5f}\n"
                         f"x{tag} d{tag} g{tag} s{tag} b{tag} {model}\n"
                         f"h{tag} o{tag} 0 vd{tag} 1\n")
            # each noise analysis adds a spectrum plot and a total plot
            runs.append(f"noise v(o{tag}) vg{tag} {NOISE_SWEEP}\n"
                        f"wrdata noise_{tag}.txt noise{2 * len(runs) + 1}.onoise_spectrum\n")
    return f"""* drain noise of the core and tail devices at the bias points of a cycle, {state}
{''.join(lines)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{''.join(runs)}.endc
.end
"""


def spectrum_file(path):
    """Frequencies and output noise PSD (V^2/Hz) of a wrdata file of one noise analysis."""
    sweep = read_sweep(path)
    names = [name for name in sweep if name.endswith("onoise_spectrum")]
    if "frequency" not in sweep or len(names) != 1:
        raise MeasurementError(f"{path}: no frequency and output noise columns")
    frequency = sweep["frequency"]
    if np.any(np.diff(frequency) <= 0) or np.any(sweep[names[0]] <= 0):
        raise MeasurementError(f"{path}: frequencies not rising or noise not positive")
    return frequency, sweep[names[0]] ** 2


def device_noise(folder, bias, state, vdd):
    """White PSD (M) and flicker PSD (M by OFFSETS) of each device's drain current."""
    spice.run(folder, f"noise_{state}", noise_deck(os.environ["SIGNOFF_NETLIST"], bias, state, vdd),
              os.environ["SIGNOFF_HEADER"], 10, transient=False)
    found = {}
    for device in DEVICES:
        white, flicker = [], []
        for index in range(BIAS_POINTS):
            frequency, spectrum = spectrum_file(os.path.join(folder, f"noise_{device}{index}.txt"))
            if frequency[-1] < 1e9 or frequency[0] > OFFSETS[0] * 1.01:
                raise MeasurementError(f"noise sweep of {device} {index} is short")
            white.append(spectrum[-1])
            excess = np.maximum(np.interp(np.log(OFFSETS), np.log(frequency), spectrum)
                                - spectrum[-1], 0.0)
            flicker.append(excess)
        found[device] = {"white": np.array(white), "flicker": np.array(flicker)}
    return found


def kick_run(folder, code, vctrl, state, source, warm, period, vdd):
    with slots:
        name = f"kick_b{code}_{state}_{source}"
        result = spice.run(folder, name, kick_deck(code, vctrl, state, source, warm, period),
                           os.environ["SIGNOFF_HEADER"], 15)
        data = read_wrdata(os.path.join(folder, "out.txt"))
        tank = data["v(tankp)"] - data["v(tankn)"]
        phases, isf = noise.kick_isf(data["time"], tank, kick_times(period), KICK_CHARGE,
                                     KICK_SETTLE, KICK_SPACING - KICK_SETTLE - 1,
                                     KICK_WIDTH)
        rises = crossings(data["time"], tank, 0.0, "rise")
        frequency = (len(rises) - 1) / (rises[-1] - rises[0])
        say(f"  {name}: {frequency / 1e9:.4f} GHz, ISF rms "
            f"{np.sqrt(np.mean(isf ** 2)) * 1e-12:.3f} rad/pC, {result['seconds']:.1f} s")
        before = (data["time"] > KICK_START - 2e-9) & (data["time"] < KICK_START)
        found = {"phases": phases, "isf": isf, "frequency": frequency,
                 "amplitude": 0.5 * float(np.ptp(tank[before])), "seconds": result["seconds"]}
        if source == "pmos":
            found["devices"] = device_noise(folder, bias_points(data), state, vdd)
        return found


def oscillator_jobs(pool, folder, code, vctrl, states, warm, period, vdd):
    jobs = {}
    for state in states:
        for source in SOURCES[state]:
            place = spice.prepare(os.path.join(folder, f"b{code}_{state}_{source}"))
            jobs[(state, source)] = pool.submit(kick_run, place, code, vctrl, state, source,
                                                warm, period, vdd)
    return jobs


def oscillator_noise(runs, state, kelvin):
    """Free-running L(f) on OFFSETS, total and by source, from the runs of one state."""
    grid = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    isf = {source: noise.periodic(run["phases"], run["isf"], grid)
           for (kind, source), run in runs.items() if kind == state}
    devices = runs[(state, "pmos")]["devices"]
    carrier = runs[(state, "pmos")]["frequency"]
    parts = {}
    for device, values in devices.items():
        parts[device] = noise.cyclostationary_ssb(OFFSETS, isf[device], values["white"],
                                                  values["flicker"], TWINS[device])
    # tank coil current from tankn into tankp, the pMOS kick less its mirror
    differential = isf["pmos"] - np.roll(isf["pmos"], -BIAS_POINTS // 2)
    coils = {"tank": differential}
    if state == "traps":
        coils.update(ptrap=isf["ptrap"], ntrap=isf["ntrap"])
    for coil, shape in coils.items():
        inductance, resistance = coil_values(COILS[coil])
        parts[f"coil_{coil}"] = noise.stationary_ssb(OFFSETS, shape, carrier,
                                                     noise.coil_psd(resistance, inductance, kelvin))
    return sum(parts.values()), parts


# ------------------------------------------------------------------------------
# Pump noise
# ------------------------------------------------------------------------------

def pump_deck(vlock, vdd):
    return f"""* pump output noise at lock, both sides on and both off
{includes()}
{BENCH_PARTS}
{logic('enable', 1)}{logic('pump_en', 1)}{logic('hold', 0)}
xbias  enable ib_vco ib_cml ib_cp vhold vgate vdd 0 bias
{bias_loads()}
vup    up   0 {vdd}
vupb   upb  0 0
vdn    dn   0 {vdd}
vdnb   dnb  0 0
xcp    up upb dn dnb vctrl c1 vhold pump_en hold ib_cp vdd 0 cp
vctl   vctrl 0 dc {vlock:.4f} ac 1
vc1    c1    0 dc {vlock:.4f}
hout   onode 0 vctl 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(onode) vctl {NOISE_SWEEP}
wrdata pump_on.txt noise1.onoise_spectrum
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = 0
alter vdnb dc = {vdd}
noise v(onode) vctl {NOISE_SWEEP}
wrdata pump_off.txt noise3.onoise_spectrum
.endc
.end
"""


def pump_noise(folder, vlock, vdd, duty):
    """Output noise current PSD on OFFSETS, the on and off states weighted by duty."""
    with slots:
        spice.run(folder, f"pump_noise_v{int(round(vlock * 1000))}", pump_deck(vlock, vdd),
                  os.environ["SIGNOFF_HEADER"], 5, transient=False)
    spectra = []
    for state in ("on", "off"):
        frequency, spectrum = spectrum_file(os.path.join(folder, f"pump_{state}.txt"))
        spectra.append(np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(spectrum))))
    return duty * spectra[0] + (1 - duty) * spectra[1], spectra


# ------------------------------------------------------------------------------
# Budget of one lock point
# ------------------------------------------------------------------------------

def budget(params, band, vlock, vco, pump_psd):
    """L(f) at the output by source, and the jitter of each in ps."""
    point = lock_point(params, band, vlock)
    low, high = noise.transfer(point, OFFSETS)
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    sources = {
        "ref": noise.from_dbc(noise.reference_dbc(OFFSETS)) * np.abs(low) ** 2,
        "vco": vco * np.abs(high) ** 2,
        "r1": noise.r1_ssb(point, OFFSETS, kelvin),
        "pump": noise.pump_ssb(point, OFFSETS, pump_psd),
        "div": noise.from_dbc(DIVIDER_FLOOR) * np.abs(low) ** 2,
    }
    sources["total"] = sum(sources.values())
    shares = {name: noise.jitter(OFFSETS, ssb, F_TARGET, LOW_OFFSET, HIGH_OFFSET) * 1e12
              for name, ssb in sources.items()}
    return sources, shares


def at_offset(ssb, offset):
    return float(noise.dbc(np.exp(np.interp(math.log(offset), np.log(OFFSETS), np.log(ssb)))))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            say(f"budget.py: {name} is not set; run it through signoff")
            return 2
    if arguments:
        say(f"budget.py: unknown arguments {' '.join(arguments)}")
        return 2
    started = monotonic()
    header = os.environ["SIGNOFF_HEADER"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    folder = spice.prepare(os.path.join(os.environ["SIGNOFF_DIR"], "budget"))

    with slots:
        blocks = measure_oscillator(folder, header)
    code = blocks["preset"]
    _, vlock, _, _ = preset_lock(blocks)

    # The kick runs of the preset band start beside the block runs, which
    # hold one of the two slots while they run.
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    with slots:
        say(f"oscillator kicks at band {code}, {vlock:.3f} V, in the background")
        jobs = oscillator_jobs(pool, folder, code, vlock, ("traps", "notraps"), blocks["warm"],
                               period_at(blocks, code, vlock), vdd)
        measure_blocks(folder, header, vdd, blocks)
        params = complete_bands(folder, header, corner, vdd, blocks)
    params.to_json(os.path.join(os.environ["SIGNOFF_DIR"], "params.json"))

    search = search_bands(params)
    for entry in search:
        if entry.vlock is None:
            raise ModelError(f"band {entry.band} of the search has no lock voltage")

    say("pump noise")
    duty = params.reset_pulse / params.period
    pumps = {entry.band: pump_noise(spice.prepare(os.path.join(folder, f"pump_b{entry.band}")),
                                    entry.vlock, vdd, duty) for entry in search}

    # The preset band's oscillator noise stands for every band of the search,
    # which lie within a bank step or two of it.
    runs = {key: job.result() for key, job in jobs.items()}
    pool.shutdown()
    vco, vco_parts = oscillator_noise(runs, "traps", kelvin)
    notrap, notrap_parts = oscillator_noise(runs, "notraps", kelvin)
    results = {}
    for entry in search:
        sources, shares = budget(params, entry.band, entry.vlock, vco, pumps[entry.band][0])
        results[entry.band] = {"sources": sources, "shares": shares, "vlock": entry.vlock}

    worst = max(results, key=lambda band: (results[band]["shares"]["total"], band))
    chosen = results[worst]
    figures = {"jitter_ps": chosen["shares"]["total"]}
    for name in ("ref", "vco", "r1", "pump", "div"):
        figures[f"jitter_{name}_ps"] = chosen["shares"][name]
    for offset, tag in ((100e3, "100khz"), (1e6, "1mhz"), (10e6, "10mhz")):
        figures[f"vco_pn_{tag}_dbc"] = at_offset(vco, offset)
    for offset, tag in ((100e3, "100khz"), (1e6, "1mhz"), (10e6, "10mhz")):
        figures[f"vco_pn_{tag}_notrap_dbc"] = at_offset(notrap, offset)
    figures["trap_gain_db"] = figures["vco_pn_1mhz_notrap_dbc"] - figures["vco_pn_1mhz_dbc"]
    for part, ssb in vco_parts.items():
        figures[f"vco_pn_1mhz_{part}_dbc"] = at_offset(ssb, 1e6)
    for part, ssb in notrap_parts.items():
        figures[f"vco_pn_1mhz_notrap_{part}_dbc"] = at_offset(ssb, 1e6)
    for name, ssb in chosen["sources"].items():
        figures[f"pn_1mhz_{name}_dbc"] = at_offset(ssb, 1e6)
    point = lock_point(params, worst, chosen["vlock"])
    figures["band"] = worst
    figures["vlock_v"] = chosen["vlock"]
    figures["osc_band"] = code
    figures["osc_vlock_v"] = vlock
    figures["kv_mhz_per_v"] = point.kv / 1e6
    figures["icp_ua"] = point.icp * 1e6
    figures["r1_kohm"] = point.r1 / 1e3
    figures["pump_duty_pct"] = 100 * duty
    figures["pump_on_na_rthz_1mhz"] = math.sqrt(np.interp(1e6, OFFSETS, pumps[worst][1][0])) * 1e9
    figures["pump_off_na_rthz_1mhz"] = math.sqrt(np.interp(1e6, OFFSETS, pumps[worst][1][1])) * 1e9
    figures["divider_floor_dbc"] = DIVIDER_FLOOR
    figures["kick_frequency_ghz"] = runs[("traps", "pmos")]["frequency"] / 1e9
    figures["kick_frequency_notrap_ghz"] = runs[("notraps", "pmos")]["frequency"] / 1e9
    figures["tank_amplitude_v"] = runs[("traps", "pmos")]["amplitude"]
    figures["tank_amplitude_notrap_v"] = runs[("notraps", "pmos")]["amplitude"]
    for (state, source), run in runs.items():
        tag = source if state == "traps" else f"notrap_{source}"
        figures[f"isf_rms_rad_per_pc_{tag}"] = float(np.sqrt(np.mean(run["isf"] ** 2))) * 1e-12
    figures["budget_minutes"] = (monotonic() - started) / 60

    arrays = {f"{name}": ssb for name, ssb in chosen["sources"].items()}
    arrays.update({f"vco_free_{part}": ssb for part, ssb in vco_parts.items()})
    np.savez(os.path.join(os.environ["SIGNOFF_DIR"], "phase_noise.npz"), offsets=OFFSETS,
             vco_free=vco, vco_free_notrap=notrap, corner=corner, band=worst,
             vlock=chosen["vlock"], low=LOW_OFFSET, high=HIGH_OFFSET, carrier=F_TARGET,
             **arrays)
    report(figures)
    say(f"{corner}: jitter {figures['jitter_ps']:.3f} ps, oscillator "
        f"{figures['vco_pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz (estimates)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationError, MeasurementError, ModelError, ParameterError) as error:
        say(f"budget.py: {error}")
        sys.exit(1)
