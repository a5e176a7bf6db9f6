# ==============================================================================
# logic_cases.py         cocotb cases of pll_ctrl around the loop model
# ==============================================================================
import os
import sys
import traceback
from pathlib import Path

import cocotb
from cocotb.clock import Clock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.event import EventLoop                                    # noqa: E402
from model.params import VCTRL_RANGE, LoopParameters                  # noqa: E402

from bench_results import CaseStopped, Outcome, write_record         # noqa: E402
from case_plan import (APERTURE_RELOCKS, APERTURE_SEEDS, CORNERS,     # noqa: E402
                       PHASES_NS, RAILED, SELECT_CODES, phase_case, select_case)
from closed_loop import (OUTPUT_WIDTHS, OUTPUTS, PERIOD_PS, ClosedLoop,  # noqa: E402
                         UnknownOutput, resolved)
from postdiv_view import faster_codes                                # noqa: E402
from loop_trace import (boost_misses, falls, relock_starts, rises, search_starts,  # noqa: E402
                        unknown_bits)

CASES   = ROOT / "tests" / "cases"
RESULTS = os.environ.get("LOGIC_RESULTS", "logic_records.jsonl")

# ------------------------------------------------------------------------------
# Limits of the runs
# ------------------------------------------------------------------------------
COLD_CYCLES    = 2500       # 20 us: bias, search, settling and eight windows
LOCK_CYCLES    = 1500       # 12 us: relock, or lock after a search
HOLD_CYCLES    = 160        # five windows that lock must hold
STABLE_CYCLES  = 640        # twenty windows, past the early-loss span
EARLY_CYCLES   = 128        # four windows, inside the early-loss span
STEP_RATIO     = 1.03       # frequency step that makes a locked loop slip
STEP_CYCLES    = 16         # cycles the step lasts
OVERRIDE_MARGIN = 0.03      # V inside the vmon window for an override band
FALSE_LOCK_PPM = 1000       # lock flag this far off 4.0 GHz is a false lock
DRIFT_CYCLES   = 1500       # 12 us drift from lock to a railed stale code
SYNC_CYCLES    = 4          # vmon synchroniser and detector latency
SLIP_LATENCY   = 5          # slip set 1 ns into a cycle to locked low
WINDOW_CYCLES  = 32
LOCK_WINDOWS   = 8

RESET_VALUES = {"enable": 0, "amp_fast": 0, "band": 8, "hold": 1, "pump_en": 0, "div_rst": 0,
                "out_sel": 3, "slip_clr": 1, "locked": 0, "cal_fail": 0, "frac_en": 0,
                "ratio": 4, "cp_eighth": 0, "cp_offset": 0, "lf_r1x": 0, "lf_c1x": 0, "lf_r3": 0}

ADDRESS_CTRL, ADDRESS_STATUS, ADDRESS_BAND = 0, 1, 2
CTRL_ENABLE, CTRL_RELOCK, CTRL_SEARCH = 0x01, 0x02, 0x04


class ModelError(Exception):
    """The loop model raised, so the case could not run."""


PLAN = {"main": [], "aperture": []}


def register(name, body, *arguments, build="main"):
    """Plan a cocotb test that runs body(dut, outcome, *arguments) and records it."""
    PLAN[build].append((name, body, arguments))


def add_test(name, body, arguments):
    async def case(dut):
        outcome = Outcome(name)
        error = None
        try:
            await body(dut, outcome, *arguments)
        except CaseStopped:
            pass
        except UnknownOutput as unknown:
            outcome.failures.append(str(unknown))
        except Exception:
            error = traceback.format_exc(limit=6).strip().replace("\n", " | ")
        write_record(RESULTS, name, outcome.failures, outcome.figures, error)
        assert error is None, error
        assert not outcome.failures, "; ".join(outcome.failures)

    case.__name__ = name
    globals()[name] = cocotb.test(name=name)(case)


def parameters(corner):
    return LoopParameters.from_json(CASES / f"loop_params_{corner}.json")


def target(params):
    return params.n_div * params.f_ref


# ------------------------------------------------------------------------------
# Power-up and history
# ------------------------------------------------------------------------------

class Loop(EventLoop):
    """The model with its exceptions marked as model failures."""

    def cycle(self, **inputs):
        try:
            return super().cycle(**inputs)
        except Exception as error:
            raise ModelError(f"{type(error).__name__}: {error}") from error


async def power_up(dut, params, fb_phase=0.0, observer=None):
    Clock(dut.clk_ref, 8, unit="ns").start()
    dut.rst_n.value = 0
    for name in ("fb", "fbf", "slip", "vlow", "vhigh", "reg_addr", "reg_wdata", "reg_we"):
        getattr(dut, name).value = 0
    driver = ClosedLoop(dut, Loop(params, fb_phase=fb_phase), params)
    if observer is not None:
        driver.observers.append(observer)
    await driver.run(4)
    driver.drive(dut.rst_n, 1)
    driver.released = len(driver.history) + 1
    return driver


def microseconds(driver, index):
    return (index - driver.released) * 1e6 / driver.params.f_ref


def duration_us(params, cycles):
    return cycles / params.f_ref * 1e6


def ppm(params, frequency):
    return (frequency / target(params) - 1) * 1e6


def is_locked(record):
    return record.locked == 1


def starts_search(record):
    return record.div_rst == 1 and record.band == 0b1000


def first_low(history, field, start):
    """First cycle from start with field low, or None."""
    return next((index for index in range(start, len(history))
                 if not getattr(history[index], field)), None)


async def settle_lock(driver, limit=COLD_CYCLES):
    return await driver.run(limit, until=lambda record: record.locked or record.cal_fail)


async def request_lock(driver, control):
    """Write CTRL, then run until lock; returns the last record."""
    driver.write(ADDRESS_CTRL, control)
    await driver.run(4)
    return await driver.run(LOCK_CYCLES, until=is_locked)


def check_lock_quality(outcome, driver, start=0):
    """Every lock flag must rise with the loop near 4.0 GHz."""
    history = driver.history
    for index in rises(history, "locked", start):
        error = ppm(driver.params, history[index].frequency)
        outcome.check(abs(error) < FALSE_LOCK_PPM,
                      f"lock declared {error:.0f} ppm off at {microseconds(driver, index):.2f} us")


def model_search(params, fb_phase):
    from model import sequence
    return sequence.search(params, fb_phase=fb_phase).code


def allowed_bands(params):
    from model import sequence
    return {entry.band for entry in sequence.search_bands(params)}


# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

def unknown_outputs(dut):
    return unknown_bits({name: str(getattr(dut, name).value) for name in OUTPUTS},
                        OUTPUT_WIDTHS)


async def reset_case(dut, outcome):
    seen = set()
    params = parameters("typ")

    def observe():
        seen.update(unknown_outputs(dut))

    # reset from power-up, inputs driven low
    driver = await power_up(dut, params, observer=observe)
    for record in driver.history:
        outcome.check(record.enable == 0 and record.hold == 1 and record.locked == 0,
                      f"outputs not at reset values in cycle {record.index}")

    # released, through start-up and the first search steps
    await driver.run(400)
    first = driver.history[driver.released:driver.released + 4]
    outcome.check(any(record.enable for record in first),
                  "enable did not rise within four cycles of reset release")
    outcome.check(all(record.hold for record in first), "hold fell after reset release")

    # asynchronous reset in mid-search, half a cycle away from any edge
    values = {}

    def assert_reset():
        dut.rst_n.value = 0

    def sample():
        observe()
        for name in RESET_VALUES:
            values[name] = resolved(getattr(dut, name))

    next_edge = round(driver.history[-1].time * 1e12) + PERIOD_PS
    driver.post(next_edge + 2000, assert_reset)
    driver.post(next_edge + 2100, sample)
    await driver.run(3)
    for name, expected in RESET_VALUES.items():
        outcome.check(values.get(name) == expected,
                      f"{name} = {values.get(name)} 100 ps into a reset, not {expected}")
    driver.drive(dut.rst_n, 1)
    await driver.run(200)

    outcome.figure("unknown_outputs", len(seen))
    outcome.check(not seen, f"unknown outputs after reset: {', '.join(sorted(seen))}")


register("reset", reset_case)


# ------------------------------------------------------------------------------
# Cold start and fb phase at closure
# ------------------------------------------------------------------------------

async def cold_start(dut, outcome, params, fb_phase=0.0):
    driver = await power_up(dut, params, fb_phase)
    await settle_lock(driver)
    await driver.run(HOLD_CYCLES)
    history = driver.history
    start = driver.released

    locks = rises(history, "locked", start)
    closure = rises(history, "pump_en", start)
    searches = search_starts(history, start)

    outcome.check(locks, "locked never rose")
    outcome.check(not any(record.cal_fail for record in history), "cal_fail was set")
    outcome.check(len(searches) == 1, f"{len(searches)} searches instead of one")
    if locks:
        outcome.check(all(record.locked for record in history[locks[0]:]),
                      "lock was lost after it was declared")
        outcome.figure("lock_us", microseconds(driver, locks[0]))
        outcome.figure("lock_ppm", ppm(params, history[locks[0]].frequency))
        outcome.figure("lock_vctrl", history[locks[0]].vctrl)
        errors = [abs(record.fb_error) for record in history[locks[0]:]
                  if record.fb_error is not None]
        outcome.figure("locked_fb_error_ps", max(errors) * 1e12 if errors else None)
    if closure:
        outcome.figure("closure_us", microseconds(driver, closure[0]))
        outcome.figure("closure_fb_error_ns", (history[closure[0]].fb_error or 0) * 1e9)
        band = history[closure[0]].band
        outcome.figure("band", band)
        allowed = allowed_bands(params)
        outcome.check(band in allowed,
                      f"search chose band {band}, the model allows {sorted(allowed)}")
        expected = model_search(params, fb_phase)
        outcome.check(band == expected,
                      f"search chose band {band}, the model's search {expected}")
    check_lock_quality(outcome, driver, start)
    return driver


async def cold_case(dut, outcome, corner, phase_ns=0.0):
    await cold_start(dut, outcome, parameters(corner), phase_ns * 1e-9)


for corner in CORNERS:
    register(f"cold_{corner}", cold_case, corner)

for corner in CORNERS:
    for phase in PHASES_NS:
        register(phase_case(corner, phase), cold_case, corner, phase)


# ------------------------------------------------------------------------------
# Loops railed off 4.0 GHz by a stale code
# ------------------------------------------------------------------------------

async def locked_loop(dut, outcome, params, fb_phase=0.0):
    """A loop that has locked and held lock for STABLE_CYCLES."""
    driver = await power_up(dut, params, fb_phase)
    record = await settle_lock(driver)
    outcome.require(record.locked, "no lock before the disturbance")
    await driver.run(STABLE_CYCLES)
    outcome.require(driver.history[-1].locked, "lock not held before the disturbance")
    return driver


async def railed_case(dut, outcome, offset):
    params = parameters("typ")
    driver = await locked_loop(dut, outcome, params)
    history = driver.history
    band = history[-1].band

    # stale code: a slow drift leaves the band's end of range offset from 4.0 GHz
    rail = VCTRL_RANGE[1] if offset < 0 else VCTRL_RANGE[0]
    ratio = target(params) * (1 + offset) / params.frequency(band, rail)
    mark = len(history)
    for step in range(1, DRIFT_CYCLES + 1):
        driver.loop.disturb(1 + (ratio - 1) * step / DRIFT_CYCLES)
        await driver.step()
    await driver.run(COLD_CYCLES, until=starts_search)

    outside = next((r.index for r in history[mark:] if r.outside), None)
    searches = search_starts(history, mark)
    losses = falls(history, "locked", mark)
    outcome.check(outside is not None, "vctrl never left the vmon window")
    outcome.check(losses, "lock was never lost")
    outcome.check(searches, "no full search followed")
    if outside is None or not searches:
        return
    search = searches[0]
    late = [r.index for r in history[outside + SYNC_CYCLES:search] if r.locked]
    outcome.check(not late, f"locked high {len(late)} cycles with the loop outside the window "
                            f"or railed")
    outcome.figure("outside_us", duration_us(params, outside - mark))
    if losses:
        outcome.figure("loss_after_outside_cycles", losses[0] - outside)
    outcome.figure("search_after_outside_us", duration_us(params, search - outside))
    outcome.figure("relocks", len([i for i in relock_starts(history, outside) if i < search]))

    record = await driver.run(LOCK_CYCLES, until=is_locked)
    outcome.check(record.locked, "no lock after the full search")
    outcome.figure("new_band", record.band)


for name, offset in RAILED:
    register(name, railed_case, offset)


# ------------------------------------------------------------------------------
# Calibration at the ends of the range
# ------------------------------------------------------------------------------

async def out_of_reach_case(dut, outcome, side):
    base = parameters("typ")
    if side < 0:
        top = max(base.frequency(band, VCTRL_RANGE[1]) for band in range(16))
        params = base.shifted(0.99 * target(base) / top)
        end_code = 0
    else:
        bottom = min(base.frequency(band, VCTRL_RANGE[0]) for band in range(16))
        params = base.shifted(1.01 * target(base) / bottom)
        end_code = 15
    driver = await power_up(dut, params)
    record = await driver.run(COLD_CYCLES, until=lambda record: record.cal_fail)
    history = driver.history
    outcome.check(record.cal_fail, "cal_fail was never set")
    outcome.check(not any(record.locked for record in history), "locked rose")
    closure = rises(history, "pump_en", driver.released)
    if outcome.check(closure, "the loop never closed"):
        outcome.check(history[closure[0]].band == end_code,
                      f"search ended at {history[closure[0]].band}, not {end_code}")
    if record.cal_fail:
        outcome.figure("cal_fail_us", microseconds(driver, record.index))


register("range_below_reach", out_of_reach_case, -1)
register("range_above_reach", out_of_reach_case, +1)


async def code_zero_case(dut, outcome):
    base = parameters("typ")
    params = base.shifted(target(base) / base.frequency(0, base.vhold))
    outcome.check(0 in allowed_bands(params), "the model does not expect code 0 here")
    driver = await cold_start(dut, outcome, params)
    closure = rises(driver.history, "pump_en", driver.released)
    if closure:
        outcome.check(driver.history[closure[0]].band == 0,
                      f"search ended at {driver.history[closure[0]].band}, not 0")


register("search_code_0", code_zero_case)


# ------------------------------------------------------------------------------
# Loss of lock and relock
# ------------------------------------------------------------------------------

async def frequency_step(driver):
    """Step every band frequency for STEP_CYCLES cycles, then restore it.

    A step that leaves the lock point inside the vmon window is tracked with
    pump pulses under the slip threshold, so the step must be large and
    short to lose lock and still allow a relock from the stored code.
    """
    driver.loop.disturb(STEP_RATIO)
    await driver.run(STEP_CYCLES)
    driver.loop.disturb(1.0)


async def relock_step_case(dut, outcome):
    params = parameters("typ")
    driver = await locked_loop(dut, outcome, params)
    history = driver.history
    band = history[-1].band
    mark = len(history)
    await frequency_step(driver)

    await driver.run(LOCK_CYCLES, until=lambda record: not record.locked)
    record = await driver.run(LOCK_CYCLES, until=is_locked)
    await driver.run(HOLD_CYCLES)
    losses = falls(history, "locked", mark)
    outcome.require(losses, "the frequency step did not lose lock")
    relocks = relock_starts(history, mark)
    outcome.check(relocks, "no relock from the stored code")
    outcome.check(not search_starts(history, mark), "a full search ran")
    outcome.check(record.locked, "no lock after the relock")
    outcome.check(all(r.band == band for r in history[mark:]), "the band changed")
    outcome.check(history[-1].locked, "relock did not hold")
    outcome.figure("loss_us", duration_us(params, losses[0] - mark))
    if record.locked:
        outcome.figure("relock_us", duration_us(params, record.index - losses[0]))
        outcome.figure("relock_vctrl", record.vctrl)
    check_lock_quality(outcome, driver, mark)
    return driver


register("relock_step", relock_step_case)


async def relock_failures_case(dut, outcome):
    params = parameters("typ")
    driver = await locked_loop(dut, outcome, params)
    history = driver.history
    mark = len(history)

    # three steps, the last two within four windows of a lock
    steps = []
    for _ in range(3):
        if steps:
            record = await driver.run(LOCK_CYCLES, until=is_locked)
            outcome.require(record.locked, f"no lock before step {len(steps) + 1}")
            await driver.run(EARLY_CYCLES)
        steps.append(len(history))
        await frequency_step(driver)
        await driver.run(LOCK_CYCLES, until=lambda record: not record.locked)

    await driver.run(LOCK_CYCLES, until=starts_search)
    losses = falls(history, "locked", mark)
    outcome.check(len(losses) == 3, f"{len(losses)} losses of lock instead of three")
    searches = search_starts(history, mark)
    relocks = relock_starts(history, mark)
    outcome.check(len(relocks) >= 2 and (not searches or relocks[1] < searches[0]),
                  "the first two losses did not relock")
    if outcome.check(searches, "no full search after two failed relocks"):
        outcome.check(len(losses) == 3 and searches[0] > losses[2],
                      "the full search began before the third loss")
        outcome.figure("search_us", duration_us(params, searches[0] - steps[-1]))
    return driver


register("relock_failures", relock_failures_case)


async def slip_flag_case(dut, outcome):
    params = parameters("typ")
    driver = await locked_loop(dut, outcome, params)
    history = driver.history

    # a flag in lock is a loss of lock
    first = len(history)
    driver.force_slip()
    await driver.run(SLIP_LATENCY + 4)
    losses = falls(history, "locked", first)
    outcome.check(losses and losses[0] <= first + SLIP_LATENCY,
                  f"lock not lost within {SLIP_LATENCY} cycles of a slip flag")
    outcome.check(any(r.slip_clr for r in history[first:]), "slip_clr did not clear the flag")

    # a flag before lock restarts the eight windows
    record = await driver.run(LOCK_CYCLES, until=lambda record: not record.hold)
    await driver.run(2 * WINDOW_CYCLES)
    second = len(history)
    driver.force_slip()
    record = await driver.run(LOCK_CYCLES, until=is_locked)
    outcome.check(relock_starts(history, first), "no relock after the slip flag")
    if outcome.check(record.locked, "no lock after the slip flags"):
        outcome.check(record.index - second >= LOCK_WINDOWS * WINDOW_CYCLES,
                      f"lock {record.index - second} cycles after a slip flag, before "
                      f"eight clean windows")
        outcome.figure("lock_after_flag_cycles", record.index - second)


register("slip_flag", slip_flag_case)


# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------

async def band_override_case(dut, outcome):
    params = parameters("typ")
    driver = await locked_loop(dut, outcome, params)
    history = driver.history
    band = history[-1].band
    low, high = params.vmon_low + OVERRIDE_MARGIN, params.vmon_high - OVERRIDE_MARGIN
    inside = [code for code in range(16) if code != band and
              (voltage := params.lock_voltage(code)) is not None and low < voltage < high]
    outcome.require(inside, f"no band but {band} locks inside the window")
    code = min(inside, key=lambda code: abs(code - band))
    mark = len(history)
    driver.write(ADDRESS_BAND, code)
    await driver.run(3)
    record = await driver.run(LOCK_CYCLES, until=is_locked)
    driver.read(ADDRESS_BAND)
    await driver.run(HOLD_CYCLES)
    outcome.check(history[mark + 2].band == code,
                  f"band {history[mark + 2].band} two cycles after the write, not {code}")
    outcome.check(relock_starts(history, mark), "no relock from the written code")
    outcome.check(not search_starts(history, mark), "a full search ran")
    outcome.check(record.locked, "no lock on the written code")
    outcome.check(all(r.band == code for r in history[mark + 2:]), "the band left the written code")
    outcome.check(history[-1].rdata == code, f"BAND reads {history[-1].rdata}, not {code}")
    if record.locked:
        outcome.figure("lock_us", duration_us(params, record.index - mark))
    outcome.figure("band", code)


register("band_override", band_override_case)


async def register_requests_case(dut, outcome):
    params = parameters("typ")
    driver = await locked_loop(dut, outcome, params)
    history = driver.history
    keep = 0x30 | CTRL_ENABLE

    # search request
    mark = len(history)
    driver.write(ADDRESS_CTRL, keep | CTRL_SEARCH)
    driver.read(ADDRESS_STATUS)
    await driver.run(4)
    outcome.check(search_starts(history, mark), "a search request started no search")
    outcome.check(any(r.rdata is not None and r.rdata & 0x04 for r in history[mark:]),
                  "STATUS never showed searching")
    record = await driver.run(LOCK_CYCLES, until=is_locked)
    outcome.check(record.locked, "no lock after the requested search")

    # relock request
    mark = len(history)
    record = await request_lock(driver, keep | CTRL_RELOCK)
    outcome.check(relock_starts(history, mark), "a relock request started no relock")
    outcome.check(record.locked, "no lock after the requested relock")
    outcome.check(not search_starts(history, mark), "a relock request started a search")

    # disable and enable
    mark = len(history)
    driver.write(ADDRESS_CTRL, 0x30)
    await driver.run(4)
    record = history[-1]
    outcome.check(not record.enable and record.hold and not record.pump_en and not record.locked,
                  "disable left the loop running")
    driver.write(ADDRESS_CTRL, keep)
    await driver.run(200, until=starts_search)
    outcome.check(search_starts(history, mark), "enable started no search")


register("register_requests", register_requests_case)


# ------------------------------------------------------------------------------
# Amplitude loop boost
# ------------------------------------------------------------------------------

def check_boost(outcome, driver, start):
    """amp_fast in every cycle from start, and the boosts it gave as (rise, fall)."""
    history = driver.history
    misses = boost_misses(history, start)
    if misses:
        first = misses[0]
        outcome.check(False, f"amp_fast wrong in {len(misses)} cycles, first "
                             f"{history[first].amp_fast} at {microseconds(driver, first):.3f} us")
    boosts = [(rise, first_low(history, "amp_fast", rise))
              for rise in rises(history, "amp_fast", start)]
    if boosts and boosts[-1][1] is not None:
        longest = max(fall - rise for rise, fall in boosts)
        outcome.figure("longest_boost_us", duration_us(driver.params, longest))
    return boosts


def boosted(history, begin, end):
    return [index for index in range(begin, end) if history[index].amp_fast]


def check_search_boost(outcome, driver, boosts, search):
    """One boost that begins with the search and ends as hold falls after it."""
    history = driver.history
    around = [(rise, fall) for rise, fall in boosts if search - 1 <= rise <= search]
    if not outcome.check(around, "amp_fast did not rise with the search"):
        return
    rise, fall = around[0]
    closure = first_low(history, "hold", search)
    outcome.check(fall is not None and fall == closure,
                  "amp_fast did not fall as hold fell after the search")
    if fall is not None:
        outcome.figure("search_boost_us", duration_us(driver.params, fall - rise))


def first_lock(history, start):
    locks = rises(history, "locked", start)
    return locks[0] if locks else len(history)


async def boost_cold_case(dut, outcome):
    params = parameters("fast")
    driver = await cold_start(dut, outcome, params)
    history = driver.history
    start = driver.released
    boosts = check_boost(outcome, driver, start)
    enables = rises(history, "enable", start)
    closures = falls(history, "hold", start)
    outcome.require(enables and closures, "enable never rose or hold never fell")
    outcome.check(len(boosts) == 1, f"{len(boosts)} boosts instead of one")
    if boosts:
        rise, fall = boosts[0]
        outcome.check(rise == enables[0], "amp_fast did not rise with enable")
        outcome.check(fall == closures[0], "amp_fast did not fall with hold")
    outcome.figure("closure_amplitude", history[closures[0]].amplitude)


async def boost_failures_case(dut, outcome):
    driver = await relock_failures_case(dut, outcome)
    history = driver.history
    await driver.run(LOCK_CYCLES, until=is_locked)
    await driver.run(HOLD_CYCLES)
    locked = first_lock(history, driver.released)
    boosts = check_boost(outcome, driver, driver.released)
    searches = search_starts(history, locked)
    relocks = relock_starts(history, locked)
    outcome.check(history[-1].locked, "no lock after the full search")
    outcome.require(searches, "no full search after two failed relocks")
    for relock in [index for index in relocks if index < searches[0]]:
        end = first_low(history, "hold", relock)
        outcome.check(not boosted(history, relock, end),
                      f"amp_fast high in the relock at {microseconds(driver, relock):.2f} us")
    check_search_boost(outcome, driver, boosts, searches[0])
    later = [rise for rise, _ in boosts if rise > locked]
    outcome.check(len(later) == 1, f"{len(later)} boosts after the first lock instead of one")


async def boost_search_case(dut, outcome):
    params = parameters("typ")
    driver = await locked_loop(dut, outcome, params)
    history = driver.history
    mark = len(history)
    record = await request_lock(driver, 0x30 | CTRL_ENABLE | CTRL_SEARCH)
    await driver.run(HOLD_CYCLES)
    boosts = check_boost(outcome, driver, driver.released)
    searches = search_starts(history, mark)
    outcome.check(record.locked, "no lock after the requested search")
    if outcome.check(len(searches) == 1, f"{len(searches)} searches after the request"):
        check_search_boost(outcome, driver, boosts, searches[0])
    outcome.check(len([rise for rise, _ in boosts if rise >= mark]) == 1,
                  "amp_fast rose other than for the requested search")


async def boost_relock_case(dut, outcome):
    driver = await relock_step_case(dut, outcome)
    history = driver.history
    check_boost(outcome, driver, driver.released)
    locked = first_lock(history, driver.released)
    outcome.check(relock_starts(history, locked), "no relock to check")
    high = boosted(history, locked, len(history))
    outcome.check(not high, f"amp_fast high in {len(high)} cycles of relock and track")


async def boost_enable_case(dut, outcome):
    params = parameters("fast")
    driver = await locked_loop(dut, outcome, params)
    history = driver.history
    keep = 0x30 | CTRL_ENABLE
    mark = len(history)
    driver.write(ADDRESS_CTRL, 0x30)
    await driver.run(4)
    driver.write(ADDRESS_CTRL, keep)
    await driver.run(4)
    record = await settle_lock(driver)
    await driver.run(HOLD_CYCLES)

    boosts = check_boost(outcome, driver, driver.released)
    enables = rises(history, "enable", mark)
    outcome.check(falls(history, "enable", mark), "the CTRL write did not lower enable")
    outcome.check(record.locked, "no lock after enable rose again")
    outcome.check(not record.cal_fail, "cal_fail was set")
    outcome.require(enables, "enable did not rise again")
    again = [(rise, fall) for rise, fall in boosts if rise >= mark]
    closure = first_low(history, "hold", enables[0])
    if outcome.check(len(again) == 1, f"{len(again)} boosts after the write instead of one"):
        rise, fall = again[0]
        outcome.check(rise == enables[0], "amp_fast did not rise with enable")
        outcome.check(fall is not None and fall == closure, "amp_fast did not fall with hold")
        outcome.check(search_starts(history, rise), "no search after enable rose")
    if record.locked:
        outcome.figure("lock_us", duration_us(params, record.index - enables[0]))
    check_lock_quality(outcome, driver, mark)


register("amp_fast_cold", boost_cold_case)
register("amp_fast_failures", boost_failures_case)
register("amp_fast_search", boost_search_case)
register("amp_fast_relock", boost_relock_case)
register("amp_fast_enable", boost_enable_case)


# ------------------------------------------------------------------------------
# out_sel writes
# ------------------------------------------------------------------------------

def stored_select(code):
    return 0b11 if code == 0b10 else code


async def select_case_body(dut, outcome, old, new):
    driver = await power_up(dut, parameters("typ"))
    history = driver.history
    await driver.run(8)
    driver.write(ADDRESS_CTRL, CTRL_ENABLE | old << 4)
    await driver.run(16)
    outcome.check(history[-1].out_sel == stored_select(old),
                  f"out_sel settled at {history[-1].out_sel:02b} after writing {old:02b}")

    mark = len(history)
    driver.write(ADDRESS_CTRL, CTRL_ENABLE | new << 4)
    await driver.run(16)
    trace = [(record.index, record.out_sel) for record in history[mark:]]
    faster = faster_codes(history[mark - 1].out_sel, new, trace)
    outcome.check(not faster, "the postdiv can see " + ", ".join(f"{code:02b}" for code in faster))
    outcome.check(history[-1].out_sel == stored_select(new),
                  f"out_sel settled at {history[-1].out_sel:02b}, not {stored_select(new):02b}")
    control = history[-1].rdata
    outcome.check(control is not None and control >> 4 & 3 == stored_select(new),
                  f"CTRL reads {control}, its out_sel field is not {stored_select(new):02b}")

    steps = [index for index, _ in trace if history[index].out_sel != history[index - 1].out_sel]
    gaps = [b - a for a, b in zip(steps, steps[1:])]
    outcome.figure("steps", len(steps))
    outcome.figure("shortest_gap", min(gaps) if gaps else None)


for old in SELECT_CODES:
    for new in SELECT_CODES:
        register(select_case(old, new), select_case_body, old, new)


# ------------------------------------------------------------------------------
# Capture aperture (aperture build only)
# ------------------------------------------------------------------------------

CAPTURES = (("u_sync", "u_capture"), ("u_fbcount", "u_sample"),
            ("u_fbcount", "u_sync", "u_capture"))


def capture(dut, path):
    handle = dut
    for name in path:
        handle = getattr(handle, name)
    return handle


def reseed(dut, seed):
    for number, path in enumerate(CAPTURES):
        capture(dut, path).seed.value = seed * 100 + number
        capture(dut, path).hits.value = 0


def aperture_hits(dut):
    return sum(int(capture(dut, path).hits.value) for path in CAPTURES)


def check_aligned(outcome, history, start, end=None):
    """The DR-4 condition: in lock, fb within 50 ps of the rising clk_ref edge."""
    errors = [abs(r.fb_error) for r in history[start:end] if r.locked and r.fb_error is not None]
    outcome.check(errors and max(errors) < 50e-12, "fb was not within 50 ps of clk_ref in lock")
    return max(errors) if errors else None


async def aperture_case(dut, outcome, seed):
    reseed(dut, seed)
    driver = await cold_start(dut, outcome, parameters("typ"))
    outcome.figure("aperture_hits", aperture_hits(dut))
    check_aligned(outcome, driver.history, driver.released)


async def aperture_relocks_case(dut, outcome):
    reseed(dut, 1)
    params = parameters("typ")
    driver = await locked_loop(dut, outcome, params)
    history = driver.history
    hits, locked, slowest = 0, 0, 0
    for seed in range(2, APERTURE_RELOCKS + 2):
        reseed(dut, seed)
        mark = len(history)
        record = await request_lock(driver, 0x30 | CTRL_ENABLE | CTRL_RELOCK)
        await driver.run(8)
        hits += aperture_hits(dut)
        if record.locked and not search_starts(history, mark):
            locked += 1
            slowest = max(slowest, record.index - mark)
    outcome.check(locked == APERTURE_RELOCKS,
                  f"{APERTURE_RELOCKS - locked} of {APERTURE_RELOCKS} relocks did not lock")
    worst = check_aligned(outcome, history, driver.released)
    outcome.figure("relocks", APERTURE_RELOCKS)
    outcome.figure("relocks_locked", locked)
    outcome.figure("slowest_relock_us", duration_us(params, slowest))
    outcome.figure("aperture_hits", hits)
    outcome.figure("locked_fb_error_ps", worst * 1e12 if worst is not None else None)


for seed in APERTURE_SEEDS:
    register(f"aperture_seed_{seed}", aperture_case, seed, build="aperture")
register("aperture_relocks", aperture_relocks_case, build="aperture")

for name, body, arguments in PLAN[os.environ.get("LOGIC_BUILD", "main")]:
    add_test(name, body, arguments)
