# ==============================================================================
# frac_cases.py          cocotb cases of pll_ctrl in fractional mode
# ==============================================================================
import os
import sys
import traceback
from pathlib import Path

import cocotb
from cocotb.clock import Clock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import dsm                                                 # noqa: E402
from model.frac import FracLoop as FracModel                          # noqa: E402
from model.frac import FracSettings                                   # noqa: E402
from model.params import VCTRL_RANGE, LoopParameters                  # noqa: E402
from model.sequence import search_bands                               # noqa: E402

from bench_results import CaseStopped, Outcome, write_record         # noqa: E402
from case_plan import CORNERS, RAILED                                 # noqa: E402
from closed_loop import OUTPUT_WIDTHS, OUTPUTS, resolved                 # noqa: E402
from frac_loop import (NARROW_OUTPUTS, PERIOD_PS, FracLoop, narrow_errors,  # noqa: E402
                       narrow_moves, profile_errors, profile_positions)
from frac_plan import (DRIFT_FIGURES, HALF_CORNER, NARROW_COUNT, WORDS,  # noqa: E402
                       cold_case, drift_band, drift_ratio, railed_case, relock_case,
                       scaled, ssc_case, worst_drift)
from logic_cases import (COLD_CYCLES, DRIFT_CYCLES, FALSE_LOCK_PPM,   # noqa: E402
                         HOLD_CYCLES, LOCK_CYCLES, RESET_VALUES, STABLE_CYCLES,
                         SYNC_CYCLES, ModelError)
from loop_trace import falls, relock_starts, rises, search_starts, unknown_bits  # noqa: E402

CASES   = ROOT / "tests" / "cases"
RESULTS = os.environ.get("LOGIC_RESULTS", "logic_records.jsonl")

# ------------------------------------------------------------------------------
# Registers and limits of the runs
# ------------------------------------------------------------------------------
ADDRESS_CTRL   = 0
ADDRESS_FRAC0  = 3
ADDRESS_FRAC1  = 4
ADDRESS_FRAC2  = 5
ADDRESS_NINT   = 6
ADDRESS_MODE   = 7
CTRL_OFF       = 0x30       # out_sel kept at 11
CTRL_ON        = 0x31
CTRL_RELOCK    = 0x02
MODE_FRAC      = 0x01
MODE_SSC       = 0x02

RELEASE_CYCLES = 4          # rst_n release through the reset synchroniser
SETUP_CYCLES   = 8          # register writes with the loop disabled
SWEEP_CYCLES   = dsm.SSC_PERIOD
WRITE_AFTER    = dsm.SSC_PERIOD // 8    # lock to the F write, in the sweep's descent
WRITE_RUN      = dsm.SSC_PERIOD // 4    # after the write, through the sweep's turn
WRITE_STEP     = 1 << 14    # LSB added to F by that write, 122 kHz
MIRROR_LIMIT   = 3          # mismatches listed in a failure


# ------------------------------------------------------------------------------
# Case records
# ------------------------------------------------------------------------------

PLAN = []


def register(name, body, *arguments):
    PLAN.append((name, body, arguments))


def add_test(name, body, arguments):
    """A cocotb test that runs body(dut, outcome, *arguments) and records it. An
    output that is unknown where the model needs it stops the case as an error."""

    async def case(dut):
        outcome = Outcome(name)
        error = None
        try:
            await body(dut, outcome, *arguments)
        except CaseStopped:
            pass
        except Exception:
            error = traceback.format_exc(limit=6).strip().replace("\n", " | ")
        write_record(RESULTS, name, outcome.failures, outcome.figures, error)
        assert error is None, error
        assert not outcome.failures, "; ".join(outcome.failures)

    case.__name__ = name
    globals()[name] = cocotb.test(name=name)(case)


def parameters(corner):
    return LoopParameters.from_json(CASES / f"loop_params_{corner}.json")


def frequency_of(params, word):
    ni, fraction = WORDS[word] if isinstance(word, str) else word
    return params.f_ref * dsm.join(ni, fraction) / dsm.MODULUS


def centre_of(params, word):
    """Frequency at the sweep's centre, where the search runs with the spread on."""
    ni, fraction = WORDS[word]
    top = dsm.join(ni, fraction)
    return params.f_ref * (top - int(dsm.ssc_offsets(top, False, 1)[0])) / dsm.MODULUS


# ------------------------------------------------------------------------------
# Power-up, set-up and history
# ------------------------------------------------------------------------------

def model_factory(params, fb_phase):
    def make(driver):
        return FracModel(params, FracSettings.plan(params), source=driver, fb_phase=fb_phase)
    return make


async def power_up(dut, params, fb_phase=0.0):
    Clock(dut.clk_ref, 8, unit="ns").start()
    dut.rst_n.value = 0
    for name in ("fb", "fbf", "slip", "vlow", "vhigh", "reg_addr", "reg_wdata", "reg_we"):
        getattr(dut, name).value = 0
    driver = FracLoop(dut, model_factory(params, fb_phase), params, error=ModelError)
    driver.watch()
    await driver.run(4)
    driver.drive(dut.rst_n, 1)
    driver.released = len(driver.history) + 1
    return driver


def configure(driver, word, mode=None):
    ni, fraction = WORDS[word] if isinstance(word, str) else word
    driver.write(ADDRESS_NINT, ni)
    driver.write(ADDRESS_FRAC0, fraction & 0xFF)
    driver.write(ADDRESS_FRAC1, fraction >> 8 & 0xFF)
    driver.write(ADDRESS_FRAC2, fraction >> 16 & 0xFF)
    if mode is not None:
        driver.write(ADDRESS_MODE, mode)


def is_locked(record):
    return record.locked == 1


def word_frequency(driver, record):
    return driver.params.f_ref * record.word


def ppm(driver, record):
    return (record.frequency / word_frequency(driver, record) - 1) * 1e6


def microseconds(driver, index, start):
    return (index - start) * 1e6 / driver.params.f_ref


async def frac_start(dut, params, word, mode=MODE_FRAC, ratio=None):
    """Power up, set the word and mode with the loop disabled, and enable it: a cold
    start in fractional mode. Returns the driver and the cycle of the enable write."""
    driver = await power_up(dut, params)
    if ratio is not None:
        driver.model.disturb(ratio)
    await driver.run(RELEASE_CYCLES)
    driver.write(ADDRESS_CTRL, CTRL_OFF)
    configure(driver, word, mode)
    await driver.run(SETUP_CYCLES)
    mark = len(driver.history)
    driver.write(ADDRESS_CTRL, CTRL_ON)
    await driver.run(COLD_CYCLES, until=lambda record: record.locked or record.cal_fail)
    return driver, mark


async def frac_locked(dut, outcome, params, word, mode=MODE_FRAC, hold=HOLD_CYCLES):
    driver, mark = await frac_start(dut, params, word, mode)
    outcome.require(driver.history[-1].locked, "no lock in fractional mode")
    await driver.run(hold)
    outcome.require(driver.history[-1].locked, "lock not held in fractional mode")
    return driver, mark


# ------------------------------------------------------------------------------
# Checks that every case makes
# ------------------------------------------------------------------------------

def check_mirror(outcome, driver):
    mirror = driver.mirror
    outcome.figure("ratio_checks", mirror.checked)
    outcome.figure("fbf_edges", mirror.edges)
    outcome.figure("ratio_mismatches", len(mirror.mismatches))
    if mirror.mismatches:
        listed = "; ".join(f"{word} instead of {expected} at {time_ps / 1e6:.4f} us"
                           for time_ps, word, expected in mirror.mismatches[:MIRROR_LIMIT])
        outcome.check(False, f"ratio disagreed with the modulator mirror in "
                             f"{len(mirror.mismatches)} cycles: {listed}")


def check_narrow(outcome, driver):
    start_ps = round(driver.history[driver.released].time * 1e12)
    for problem in narrow_errors(driver.history, driver.changes, NARROW_OUTPUTS, NARROW_COUNT,
                                 start_ps):
        outcome.check(False, problem)
    offsets = [r.index for r in driver.history[driver.released:] if r.cp_offset != r.frac_en]
    outcome.check(not offsets, f"cp_offset differs from frac_en in {len(offsets)} cycles")


def check_lock_quality(outcome, driver, start):
    history = driver.history
    for index in rises(history, "locked", start):
        error = ppm(driver, history[index])
        outcome.check(abs(error) < FALSE_LOCK_PPM,
                      f"lock declared {error:.0f} ppm off the word at "
                      f"{microseconds(driver, index, driver.released):.2f} us")


def check_no_slip_in_lock(outcome, driver, start):
    slips = [r.index for r in driver.history[start:] if r.locked and r.slip]
    outcome.check(not slips, f"slip flagged in {len(slips)} locked cycles")
    widths = [r.up_width for r in driver.history[start:] if r.locked]
    if widths:
        outcome.figure("widest_up_ns", max(widths) * 1e9)


def finish(outcome, driver):
    check_mirror(outcome, driver)
    check_narrow(outcome, driver)
    outcome.figure("cycles", len(driver.history))


# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

def unknown_outputs(dut):
    return unknown_bits({name: str(getattr(dut, name).value) for name in OUTPUTS},
                        OUTPUT_WIDTHS)


async def reset_case(dut, outcome):
    params = parameters("typ")
    seen = set()
    driver = await power_up(dut, params)
    driver.closed.observers.insert(0, lambda: seen.update(unknown_outputs(dut)))
    for record in driver.history:
        outcome.check(record.frac_en == 0 and record.narrow == 0 and record.ratio == 4,
                      f"new outputs not at reset values in cycle {record.index}")

    # a locked fractional loop with the spread on
    await driver.run(RELEASE_CYCLES)
    driver.write(ADDRESS_CTRL, CTRL_OFF)
    configure(driver, "third", MODE_FRAC | MODE_SSC)
    await driver.run(SETUP_CYCLES)
    driver.write(ADDRESS_CTRL, CTRL_ON)
    record = await driver.run(COLD_CYCLES, until=is_locked)
    outcome.require(record.locked, "no lock before the reset")
    await driver.run(NARROW_COUNT)
    outcome.require(driver.history[-1].narrow == 1, "narrow settings not in before the reset")

    # asynchronous reset half a cycle off any edge
    values = {}

    def sample():
        seen.update(unknown_outputs(dut))
        for name in RESET_VALUES:
            values[name] = resolved(getattr(dut, name))

    asserted = driver.next_edge() + 2000
    driver.reset(asserted, asserted + PERIOD_PS)
    driver.post(asserted + 100, sample)
    await driver.run(3)
    for name, expected in RESET_VALUES.items():
        outcome.check(values.get(name) == expected,
                      f"{name} = {values.get(name)} 100 ps into a reset, not {expected}")
    mark = len(driver.history)
    await driver.run(200)
    outcome.check(all(r.frac_en == 0 and r.cp_offset == 0 for r in driver.history[mark:]),
                  "fractional mode survived the reset")

    outcome.figure("unknown_outputs", len(seen))
    outcome.check(not seen, f"unknown outputs after reset: {', '.join(sorted(seen))}")
    check_mirror(outcome, driver)
    outcome.figure("cycles", len(driver.history))


register("frac_reset", reset_case)


# ------------------------------------------------------------------------------
# Cold start and relock
# ------------------------------------------------------------------------------

def check_cold_start(outcome, driver, mark, frequency):
    """Lock after the enable write at mark, on a band the search can choose."""
    history = driver.history
    params = driver.params
    locks = rises(history, "locked", mark)
    closure = rises(history, "pump_en", mark)
    searches = search_starts(history, mark)
    outcome.check(locks, "locked never rose")
    outcome.check(not any(r.cal_fail for r in history[mark:]), "cal_fail was set")
    outcome.check(len(searches) == 1, f"{len(searches)} searches instead of one")
    outcome.check(all(r.frac_en for r in history[mark:]), "frac_en fell")
    if locks:
        outcome.check(all(r.locked for r in history[locks[0]:]),
                      "lock was lost after it was declared")
        outcome.figure("lock_us", microseconds(driver, locks[0], mark))
        outcome.figure("lock_ppm", ppm(driver, history[locks[0]]))
        outcome.figure("lock_vctrl", history[locks[0]].vctrl)
    if closure:
        band = history[closure[0]].band
        allowed = [entry.band for entry in search_bands(scaled(params, frequency))]
        outcome.figure("band", band)
        outcome.check(band in allowed, f"search chose band {band}, the model allows {allowed}")
        outcome.figure("closure_us", microseconds(driver, closure[0], mark))
    check_lock_quality(outcome, driver, mark)
    check_no_slip_in_lock(outcome, driver, mark)


async def cold_case_body(dut, outcome, word, corner):
    params = parameters(corner)
    driver, mark = await frac_start(dut, params, word)
    await driver.run(HOLD_CYCLES)
    check_cold_start(outcome, driver, mark, frequency_of(params, word))
    finish(outcome, driver)


async def relock_case_body(dut, outcome, word, corner):
    params = parameters(corner)
    driver, _ = await frac_locked(dut, outcome, params, word)
    history = driver.history
    band = history[-1].band
    mark = len(history)
    driver.write(ADDRESS_CTRL, CTRL_ON | CTRL_RELOCK)
    await driver.run(4)
    record = await driver.run(LOCK_CYCLES, until=is_locked)
    await driver.run(HOLD_CYCLES)
    outcome.check(relock_starts(history, mark), "a relock request started no relock")
    outcome.check(not search_starts(history, mark), "a relock request started a search")
    outcome.check(all(r.band == band for r in history[mark:]), "the band changed")
    outcome.check(record.locked, "no lock after the relock")
    outcome.check(history[-1].locked, "relock did not hold")
    if record.locked:
        outcome.figure("relock_us", microseconds(driver, record.index, mark))
    check_lock_quality(outcome, driver, mark)
    check_no_slip_in_lock(outcome, driver, mark)
    finish(outcome, driver)


for word in ("third", "edge"):
    for corner in CORNERS:
        register(cold_case(word, corner), cold_case_body, word, corner)
for word in ("third", "edge"):
    for corner in CORNERS:
        register(relock_case(word, corner), relock_case_body, word, corner)


# ------------------------------------------------------------------------------
# F near one half
# ------------------------------------------------------------------------------

async def half_slip_case(dut, outcome):
    params = parameters(HALF_CORNER)
    driver, mark = await frac_start(dut, params, "half")
    await driver.run(STABLE_CYCLES)
    check_cold_start(outcome, driver, mark, frequency_of(params, "half"))
    locks = rises(driver.history, "locked", mark)
    if locks:
        outcome.figure("locked_cycles", len(driver.history) - locks[0])
    finish(outcome, driver)


register("frac_half_slip", half_slip_case)


# ------------------------------------------------------------------------------
# Integer to fractional and back
# ------------------------------------------------------------------------------

async def mode_switch_case(dut, outcome):
    params = parameters("typ")
    driver = await power_up(dut, params)
    history = driver.history
    record = await driver.run(COLD_CYCLES, until=is_locked)
    outcome.require(record.locked, "no lock in integer mode")
    await driver.run(HOLD_CYCLES)
    band = history[-1].band

    for mode, name in ((MODE_FRAC, "to_frac"), (0, "to_integer")):
        mark = len(history)
        edges = driver.mirror.edges
        if mode:
            configure(driver, "edge", mode)
        else:
            driver.write(ADDRESS_MODE, mode)
        await driver.run(SETUP_CYCLES)
        record = await driver.run(LOCK_CYCLES, until=is_locked)
        await driver.run(HOLD_CYCLES)
        switched = [r.index for r in history[mark:] if r.frac_en == mode]
        relocks = relock_starts(history, mark)
        outcome.check(len(relocks) == 1, f"{len(relocks)} relocks {name} instead of one")
        outcome.check(not search_starts(history, mark), f"a search ran {name}")
        outcome.check(record.locked, f"no lock {name}")
        outcome.check(history[-1].locked, f"lock not held {name}")
        outcome.check(all(r.band == band for r in history[mark:]), f"the band changed {name}")
        if outcome.check(switched and relocks and switched[0] == relocks[0],
                         f"frac_en did not move with the relock {name}"):
            outcome.check(all(r.frac_en == mode for r in history[switched[0]:]),
                          f"frac_en moved again {name}")
        if record.locked and relocks:
            outcome.figure(f"relock_{name}_us", microseconds(driver, record.index, relocks[0]))
        if mode:
            outcome.check(driver.mirror.edges > edges, "fbf never ran in fractional mode")
        else:
            # the fractional divider's last edges may still land after the switch
            late = driver.mirror.edges - edges
            outcome.check(late <= 2, f"fbf ran for {late} edges in integer mode")
            if switched:
                outcome.check(not any(r.narrow for r in history[switched[0] + 1:]),
                              "narrow settings in integer mode")
        check_lock_quality(outcome, driver, mark)
        check_no_slip_in_lock(outcome, driver, mark)
    finish(outcome, driver)


register("frac_mode_switch", mode_switch_case)


# ------------------------------------------------------------------------------
# Narrow settings at their count
# ------------------------------------------------------------------------------

async def narrow_switch_case(dut, outcome):
    params = parameters("typ")
    driver, _ = await frac_locked(dut, outcome, params, "third")
    history = driver.history
    driver.write(ADDRESS_CTRL, CTRL_ON | CTRL_RELOCK)
    await driver.run(4)
    record = await driver.run(LOCK_CYCLES, until=is_locked)
    outcome.check(record.locked, "no lock after the relock")
    await driver.run(HOLD_CYCLES)

    start_ps = round(history[driver.released].time * 1e12)
    moves, _ = narrow_moves(driver.changes, NARROW_OUTPUTS, start_ps)
    closures = [round(history[index].time * 1e12)
                for index in rises(history, "pump_en", driver.released)]
    opens = [round(history[index].time * 1e12)
             for index in falls(history, "pump_en", driver.released)]
    outcome.check([level for _, level in moves] == [1, 0, 1],
                  f"narrow moves {[level for _, level in moves]}, not rise, fall, rise")
    rising = [time for time, level in moves if level]
    for number, (rise, closure) in enumerate(zip(rising, closures), 1):
        cycles = (rise - closure) / PERIOD_PS
        outcome.figure(f"rise_{number}_cycles", cycles)
        outcome.check(cycles == NARROW_COUNT + 0.5,
                      f"narrow rise {number} {cycles} cycles after closure, "
                      f"not {NARROW_COUNT + 0.5}")
    falling = [time for time, level in moves if not level]
    if falling and opens:
        cycles = (falling[0] - opens[0]) / PERIOD_PS
        outcome.figure("fall_cycles", cycles)
        outcome.check(cycles == 0.5, f"narrow fall {cycles} cycles after the loop opened, "
                                     f"not 0.5")
    finish(outcome, driver)


register("frac_narrow_switch", narrow_switch_case)


# ------------------------------------------------------------------------------
# Spread sweep after a calibration at the other temperature end
# ------------------------------------------------------------------------------

def loaded_words(driver, since):
    """(time ps, NI.F) of the words the modulator loaded from cycle since on."""
    since_ps = round(driver.history[since].time * 1e12)
    return [(time_ps, dsm.join(ni, fraction)) for time_ps, ni, fraction in driver.mirror.loads
            if time_ps >= since_ps]


async def ssc_case_body(dut, outcome, end):
    corner, voltage = worst_drift(DRIFT_FIGURES[end])
    params = parameters(corner)
    frequency = centre_of(params, "edge")
    band = drift_band(params, frequency, voltage)
    ratio = drift_ratio(params, frequency, band)
    outcome.figure("drift_ratio", ratio)
    outcome.figure("drift_band", band)
    outcome.figure("drift_vlock", scaled(params, frequency).lock_voltage(band))
    chosen = [entry.band for entry in search_bands(scaled(params.shifted(ratio), frequency))]
    outcome.require(chosen == [band], f"the calibration end's search can end on {chosen}, "
                                      f"not on band {band} alone")

    # calibration at the other end, then the drift back
    driver, mark = await frac_start(dut, params, "edge", MODE_FRAC | MODE_SSC,
                                    ratio=ratio)
    history = driver.history
    outcome.require(history[-1].locked, "no lock at the calibration end")
    outcome.check(history[-1].band == band, f"calibrated on band {history[-1].band}, "
                                            f"not {band}")
    lock = len(history) - 1
    for step in range(1, DRIFT_CYCLES + 1):
        driver.model.disturb(ratio + (1 - ratio) * step / DRIFT_CYCLES)
        await driver.step()

    # one whole period of the sweep at the run end
    sweep = len(history)
    await driver.run(SWEEP_CYCLES)
    outside = [r.index for r in history[sweep:] if r.outside]
    margins = [min(r.vctrl - params.vmon_low, params.vmon_high - r.vctrl)
               for r in history[sweep:]]
    outcome.check(all(r.locked for r in history[lock:]), "lock was lost in the drift or sweep")
    outcome.check(not outside, f"vctrl outside vmon's thresholds in {len(outside)} cycles")
    outcome.figure("margin_mv", min(margins) * 1e3)
    outcome.figure("vctrl_low", min(r.vctrl for r in history[sweep:]))
    outcome.figure("vctrl_high", max(r.vctrl for r in history[sweep:]))

    committed = dsm.join(*WORDS["edge"])
    closure = rises(history, "pump_en", mark)[0]
    positions = profile_positions([word for _, word in loaded_words(driver, closure)],
                                  committed)
    steps = len(loaded_words(driver, sweep))
    outcome.figure("profile_steps", steps)
    for problem in profile_errors(positions):
        outcome.check(False, problem)
    outcome.check(steps >= SWEEP_CYCLES // dsm.SSC_STEP_CYCLES - 1,
                  f"{steps} profile steps in a whole period")
    check_no_slip_in_lock(outcome, driver, mark)
    finish(outcome, driver)


for end in DRIFT_FIGURES:
    register(ssc_case(end), ssc_case_body, end)


# ------------------------------------------------------------------------------
# Loops railed off the word by a stale code
# ------------------------------------------------------------------------------

async def railed_case_body(dut, outcome, offset):
    params = parameters("typ")
    driver, _ = await frac_locked(dut, outcome, params, "edge", hold=STABLE_CYCLES)
    history = driver.history
    band = history[-1].band

    # stale code: a slow drift leaves the band's end of range offset from the word
    rail = VCTRL_RANGE[1] if offset < 0 else VCTRL_RANGE[0]
    ratio = frequency_of(params, "edge") * (1 + offset) / params.frequency(band, rail)
    mark = len(history)
    for step in range(1, DRIFT_CYCLES + 1):
        driver.model.disturb(1 + (ratio - 1) * step / DRIFT_CYCLES)
        await driver.step()
    await driver.run(COLD_CYCLES, until=lambda r: r.div_rst == 1 and r.band == 0b1000)

    outside = next((r.index for r in history[mark:] if r.outside), None)
    searches = search_starts(history, mark)
    losses = falls(history, "locked", mark)
    outcome.check(outside is not None, "vctrl never left the vmon window")
    outcome.check(losses, "lock was never lost")
    outcome.check(searches, "no full search followed")
    if outside is not None and searches:
        late = [r.index for r in history[outside + SYNC_CYCLES:searches[0]] if r.locked]
        outcome.check(not late, f"locked high {len(late)} cycles with the loop outside the "
                                f"window or railed")
        outcome.figure("search_after_outside_us",
                       microseconds(driver, searches[0], outside))
        record = await driver.run(LOCK_CYCLES, until=is_locked)
        outcome.check(record.locked, "no lock after the full search")
        outcome.figure("new_band", record.band)
    finish(outcome, driver)


for name, offset in RAILED:
    register(railed_case(name), railed_case_body, offset)


# ------------------------------------------------------------------------------
# F written in the middle of a sweep
# ------------------------------------------------------------------------------

async def write_in_sweep_case(dut, outcome):
    params = parameters("typ")
    ni, fraction = WORDS["third"]
    driver, mark = await frac_locked(dut, outcome, params, "third", MODE_FRAC | MODE_SSC,
                                     hold=WRITE_AFTER)
    history = driver.history
    lock = rises(history, "locked", mark)[0]
    closure = rises(history, "pump_en", mark)[0]

    written = len(history)
    new = (ni, fraction + WRITE_STEP)
    configure(driver, new)
    await driver.run(WRITE_RUN)
    outcome.check(all(r.locked for r in history[lock:]), "lock was lost around the write")
    outcome.check(not relock_starts(history, written) and not search_starts(history, written),
                  "the write started a relock or a search")

    # positions below the old word, then below the new one, along one profile
    old, fresh = dsm.join(ni, fraction), dsm.join(*new)
    written_ps = round(history[written].time * 1e12)
    positions, moved = [], None
    for time_ps, word in loaded_words(driver, closure):
        below_new = profile_positions([word], fresh)[0]
        below_old = profile_positions([word], old)[0]
        if time_ps > written_ps and below_new is not None:
            moved = time_ps if moved is None else moved
            positions.append(below_new)
        else:
            positions.append(below_old if moved is None else None)
    outcome.check(moved is not None, "no word below the new F reached the modulator")
    for problem in profile_errors(positions):
        outcome.check(False, problem)
    if moved is not None:
        outcome.figure("new_word_after_cycles", (moved - written_ps) / PERIOD_PS)
    check_no_slip_in_lock(outcome, driver, mark)
    finish(outcome, driver)


register("frac_write_in_sweep", write_in_sweep_case)


for name, body, arguments in PLAN:
    add_test(name, body, arguments)
