# ==============================================================================
# dsm_cases.py           cocotb cases of pll_dsm against the modulator model
# ==============================================================================
import os
import shutil
import sys
import traceback
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TB   = ROOT / "tb"
sys.path.insert(0, str(TB))
sys.path.insert(0, str(ROOT))

from model import dsm                                                 # noqa: E402

from bench_results import (Outcome, ResultError, read_records, read_verdicts,  # noqa: E402
                           write_record)
from loop_trace import value_of                                      # noqa: E402

TIMESCALE = ("1ns", "1ps")
TOP       = "pll_dsm"
SEED      = 1
BUILDS    = {"dither": 1, "plain": 0}       # build name, DITHER

# ------------------------------------------------------------------------------
# Clocks and run lengths
# ------------------------------------------------------------------------------
REF_PERIOD_PS   = 8000
VCO_PERIOD_PS   = 250          # one oscillator cycle at 4.0 GHz
RELEASE_PS      = 20_100       # reset release, between clk_ref edges
FBF_DELAY_PS    = 1300         # first fbf edge after release, never on a clk_ref edge
SAMPLE_PS       = 1000         # ratio read this long after each fbf edge
WORD_DELAY_PS   = 4100         # word changes this long after a clk_ref edge
RESET_EDGES     = 2            # fbf edges that release the fbf domain's reset
RESET_WORD      = 4            # ratio 32

EXACT_CYCLES    = 10_000
RELOAD_CYCLES   = 4000
MEAN_PERIODS    = 4            # windows of one period each, at different starts
SLOPE_CYCLES    = 1 << 15
SLOPE_SEGMENT   = 4096
SLOPE_BAND      = (0.003, 0.03)     # cycles per division
SLOPE_TARGET    = 40.0              # dB/decade, (1 - z^-1)^2 on the phase
SLOPE_TOLERANCE = 3.0

# words: name, NI, F
EXACT_WORDS = (
    ("third", 31, 0x555555),
    ("half",  31, (1 << 23) + 7),
    ("edge",  32, 3),
    ("top",   32, 0xFFFFFD),
)
PLAIN_WORDS = (("third", 31, 0x555555),)
MEAN_WORDS = (
    ("five_sixteenths",     31, 0x500000),
    ("three_sixty_fourths", 32, 0x0C0000),
)
SLOPE_WORD = ("third", 31, 0x555555)

# reload schedule: clk_ref cycle after release, NI, F
RELOADS = (
    (40,  31, 0x555555),
    (300, 31, 0x555555),        # the same word again, no transfer
    (600, 32, 0x0000FF),
    (601, 31, 0x123456),        # sent while the last is in flight, so newest wins
    (602, 32, 0x7FFFFF),
    (900, 31, 0xFFFFFF),
    (1400, 32, 0),
)


class DsmBenchError(Exception):
    """A tool or build that could not run the modulator's cases."""


def word_of(ni, fraction):
    return dsm.join(ni, fraction)


def exact_case(name):
    return f"dsm_exact_{name}"


def dsm_cases():
    """Cases of both builds, in the order they run."""
    cases = ["dsm_reset"]
    cases += [exact_case(name) for name, _, _ in EXACT_WORDS]
    cases += ["dsm_reload", "dsm_slope"]
    cases += [f"dsm_exact_plain_{name}" for name, _, _ in PLAIN_WORDS]
    cases += [f"dsm_mean_{name}" for name, _, _ in MEAN_WORDS]
    return cases


# ------------------------------------------------------------------------------
# Reference: the handshake and model/dsm.py, edge by edge
# ------------------------------------------------------------------------------

def transferred(word):
    """(fraction, NI) that the modulator loads for an NI.F word."""
    ni, fraction = dsm.split(word)
    if ni not in range(dsm.NI_RANGE[0], dsm.NI_RANGE[1] + 1):
        raise ValueError(f"word {word:#x} has NI {ni}")
    return fraction, ni


def expected_words(ref_edges, fbf_edges, schedule, release, dither):
    """The ratio word after each fbf edge, from the handshake and Mash111, and the
    (fraction, NI) words loaded, in order.

    ref_edges and fbf_edges are rising-edge times, schedule is (time, word) in time
    order with the first entry at or before release. No two edges may coincide.
    """
    events = sorted([(time, "ref") for time in ref_edges if time > release]
                    + [(time, "fbf") for time in fbf_edges if time > release])
    times = [time for time, _ in events]
    if len(set(times)) != len(times):
        raise ValueError("a clk_ref and an fbf edge coincide")

    held = transferred(word_of(32, 0))
    request = acknowledge = acknowledge_meta = 0
    request_meta, line = 0, [0, 0]
    modulator = dsm.Mash111(0, 32, dsm.SEED, dither)
    fbf_count, position, words, loads = 0, 0, [], []

    for time, clock in events:
        while position + 1 < len(schedule) and schedule[position + 1][0] <= time:
            position += 1
        if clock == "ref":
            wanted = transferred(schedule[position][1])
            free = acknowledge == request
            acknowledge, acknowledge_meta = acknowledge_meta, line[1]
            if free and wanted != held:
                held, request = wanted, request ^ 1
        else:
            fbf_count += 1
            if fbf_count <= RESET_EDGES:
                words.append(RESET_WORD)
                continue
            load = held if line[1] != line[0] else None
            words.append(modulator.step(load=load) - dsm.RATIO_BASE)
            if load is not None:
                loads.append(load)
            line = [request_meta, line[0]]
            request_meta = request
    return words, loads


def period_of(fraction, ni):
    """(transient, period) of the undithered modulator's state from reset."""
    modulator = dsm.Mash111(fraction, ni, dither=False)
    seen = {}
    for step in range(1 << 20):
        state = (tuple(modulator.acc), tuple(modulator.carry), tuple(modulator.line1),
                 tuple(modulator.line2), tuple(modulator.line3))
        if state in seen:
            return seen[state], step - seen[state]
        seen[state] = step
        modulator.step()
    raise ValueError(f"no period within 2^20 steps at F {fraction:#x}")


def window_mean(words, start, length):
    """Exact mean ratio of length words from start."""
    window = list(words[start:start + length])
    if length <= 0 or len(window) != length:
        raise ValueError(f"{len(window)} words from {start}, not {length}")
    return Fraction(sum(window), length) + dsm.RATIO_BASE


def phase_slope(words, band=SLOPE_BAND, segment=SLOPE_SEGMENT):
    """Slope in dB/decade of the accumulated phase spectrum over band (cycles per
    division), from Welch's estimate with a Hann window and a linear detrend."""
    from scipy import signal

    sequence = np.asarray(words, dtype=float)
    if sequence.ndim != 1 or len(sequence) < 4 * segment:
        raise ValueError(f"{sequence.size} words, at least {4 * segment} needed")
    if not np.all(np.isfinite(sequence)):
        raise ValueError("the words are not all finite")
    phase = dsm.accumulated_phase(sequence, sequence.mean())
    frequency, density = signal.welch(phase, fs=1.0, window="hann", nperseg=segment,
                                      detrend="linear")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 8 or np.any(density[inside] <= 0):
        raise ValueError("too few positive spectrum bins inside the band")
    return float(np.polyfit(np.log10(frequency[inside]), 10 * np.log10(density[inside]), 1)[0])


# ------------------------------------------------------------------------------
# Simulation side
# ------------------------------------------------------------------------------

class Run:
    """pll_dsm from reset with clk_ref at 125 MHz and fbf from a divider model.

    fbf's next period is the ratio read after each of its edges, in oscillator
    cycles of 250 ps, as the multi-modulus divider takes it.
    """

    def __init__(self, dut, word):
        self.dut = dut
        self.origin = None
        self.release = None
        self.schedule = [(0, word)]
        self.fbf_edges = []
        self.observed = []

    def now(self):
        from cocotb.utils import get_sim_time
        return round(get_sim_time("ps"))

    async def start(self):
        from cocotb.clock import Clock
        from cocotb.triggers import Timer

        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_rst_n.value = 0
        dut.fbf.value = 0
        dut.word.value = self.schedule[0][1]
        await Timer(REF_PERIOD_PS // 2, "ps")
        self.origin = self.now()
        self.schedule[0] = (self.origin, self.schedule[0][1])
        Clock(dut.clk_ref, REF_PERIOD_PS, unit="ps").start()
        await Timer(RELEASE_PS, "ps")
        dut.rst_n.value = 1
        dut.ref_rst_n.value = 1
        self.release = self.now()

    async def divide(self, count):
        from cocotb.triggers import Timer

        dut = self.dut
        await Timer(FBF_DELAY_PS, "ps")
        for _ in range(count):
            dut.fbf.value = 1
            self.fbf_edges.append(self.now())
            await Timer(SAMPLE_PS, "ps")
            word = value_of(str(dut.ratio.value))
            self.observed.append(word)
            period = (RESET_WORD if word is None else word) + dsm.RATIO_BASE
            period *= VCO_PERIOD_PS
            await Timer(period // 2 - SAMPLE_PS, "ps")
            dut.fbf.value = 0
            await Timer(period - period // 2, "ps")

    async def write(self, cycle, word):
        """Drive word after clk_ref edge number cycle from the release."""
        from cocotb.triggers import Timer

        first = self.origin + ((self.release - self.origin) // REF_PERIOD_PS + 1) * REF_PERIOD_PS
        due = first + cycle * REF_PERIOD_PS + WORD_DELAY_PS
        if due <= self.now():
            raise ValueError(f"word change at cycle {cycle} is already past")
        await Timer(due - self.now(), "ps")
        self.dut.word.value = word
        self.schedule.append((due, word))

    def ref_edges(self):
        last = self.fbf_edges[-1] if self.fbf_edges else self.now()
        return range(self.origin, last + REF_PERIOD_PS, REF_PERIOD_PS)

    def expected(self, dither):
        return expected_words(self.ref_edges(), self.fbf_edges, self.schedule,
                              self.release, dither)


def compare(outcome, observed, expected):
    """Every observed word against the reference, with the first miss named."""
    outcome.check(len(observed) == len(expected),
                  f"{len(observed)} words observed, {len(expected)} expected")
    misses = [index for index, (seen, wanted) in enumerate(zip(observed, expected))
              if seen != wanted]
    outcome.figure("edges", len(observed))
    outcome.figure("mismatches", len(misses))
    if misses:
        first = misses[0]
        outcome.check(False, f"{len(misses)} words differ from the model, first at fbf edge "
                             f"{first + 1}: {observed[first]} instead of {expected[first]}")


def dithered():
    return os.environ.get("DSM_BUILD", "dither") == "dither"


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

async def reset_case(dut, outcome):
    from cocotb.triggers import Timer

    run = Run(dut, word_of(31, 0x555555))
    dut.rst_n.value = 0
    dut.ref_rst_n.value = 0
    await Timer(100, "ps")
    seen = [str(dut.ratio.value)]

    # fbf idle through reset and release, as in integer mode
    await run.start()
    await Timer(20 * REF_PERIOD_PS, "ps")
    seen.append(str(dut.ratio.value))

    # fbf running, then stopped, then reset with fbf stopped
    await run.divide(64)
    await Timer(5 * REF_PERIOD_PS, "ps")
    dut.rst_n.value = 0
    dut.ref_rst_n.value = 0
    await Timer(100, "ps")
    seen.append(str(dut.ratio.value))

    unknown = ([text for text in seen if value_of(text) is None]
               + [word for word in run.observed if word is None])
    outcome.figure("unknown_words", len(unknown))
    outcome.check(not unknown, f"ratio unknown in {len(unknown)} samples")
    outcome.check([value_of(text) for text in seen] == [RESET_WORD] * 3,
                  f"ratio {[value_of(text) for text in seen]} in reset and idle, "
                  f"not {RESET_WORD}")
    outcome.check(run.observed[:RESET_EDGES] == [RESET_WORD] * RESET_EDGES,
                  f"ratio moved within {RESET_EDGES} fbf edges of release")
    outcome.check(any(word != RESET_WORD for word in run.observed),
                  "the modulator never left the reset word")


async def exact_case_body(dut, outcome, ni, fraction, cycles):
    run = Run(dut, word_of(ni, fraction))
    await run.start()
    await run.divide(cycles)
    compare(outcome, run.observed, run.expected(dithered())[0])


async def reload_case(dut, outcome):
    import cocotb

    run = Run(dut, word_of(32, 0))
    await run.start()
    divider = cocotb.start_soon(run.divide(RELOAD_CYCLES))
    for cycle, ni, fraction in RELOADS:
        await run.write(cycle, word_of(ni, fraction))
    await divider
    expected, loads = run.expected(dithered())
    compare(outcome, run.observed, expected)

    # the schedule must have left a word behind and ended on the last one
    written = [(fraction, ni) for _, ni, fraction in RELOADS]
    skipped = [word for word in written if word not in loads]
    outcome.figure("loads", len(loads))
    outcome.check(skipped == [written[3]], f"words never loaded {skipped}, not the one "
                                           f"overtaken while a transfer was in flight")
    outcome.check(loads and loads[-1] == written[-1], "the last word written was not loaded")


async def mean_case(dut, outcome, ni, fraction):
    transient, period = period_of(fraction, ni)
    run = Run(dut, word_of(ni, fraction))
    await run.start()
    await run.divide(RESET_EDGES + 16 + MEAN_PERIODS * period + 64)
    target = ni + Fraction(fraction, dsm.MODULUS)
    start = RESET_EDGES + 16 + transient
    means = [window_mean(run.observed, start + index * (period + 3), period)
             for index in range(MEAN_PERIODS)]
    outcome.figure("period", period)
    outcome.figure("mean_ratio", float(means[0]))
    wrong = [mean for mean in means if mean != target]
    outcome.check(not wrong, f"mean ratio {wrong[0] if wrong else ''} over a period of "
                             f"{period}, not {target}")


async def slope_case(dut, outcome):
    _, ni, fraction = SLOPE_WORD
    run = Run(dut, word_of(ni, fraction))
    await run.start()
    await run.divide(SLOPE_CYCLES + 64)
    words = [word + dsm.RATIO_BASE for word in run.observed[64:]]
    slope = phase_slope(words)
    outcome.figure("slope_db_per_decade", slope)
    outcome.check(abs(slope - SLOPE_TARGET) <= SLOPE_TOLERANCE,
                  f"accumulated phase spectrum rises {slope:.1f} dB/decade, not "
                  f"{SLOPE_TARGET:.0f} +/- {SLOPE_TOLERANCE:.0f}")


PLAN = {"dither": [], "plain": []}


def register(name, body, *arguments, build="dither"):
    PLAN[build].append((name, body, arguments))


register("dsm_reset", reset_case)
for name, ni, fraction in EXACT_WORDS:
    register(exact_case(name), exact_case_body, ni, fraction, EXACT_CYCLES)
register("dsm_reload", reload_case)
register("dsm_slope", slope_case)
for name, ni, fraction in PLAIN_WORDS:
    register(f"dsm_exact_plain_{name}", exact_case_body, ni, fraction, EXACT_CYCLES,
             build="plain")
for name, ni, fraction in MEAN_WORDS:
    register(f"dsm_mean_{name}", mean_case, ni, fraction, build="plain")


def add_test(name, body, arguments):
    import cocotb

    async def case(dut):
        outcome = Outcome(name)
        error = None
        try:
            await body(dut, outcome, *arguments)
        except Exception:
            error = traceback.format_exc(limit=6).strip().replace("\n", " | ")
        write_record(os.environ.get("DSM_RESULTS", "dsm_records.jsonl"), name,
                     outcome.failures, outcome.figures, error)
        assert error is None, error
        assert not outcome.failures, "; ".join(outcome.failures)

    case.__name__ = name
    globals()[name] = cocotb.test(name=name)(case)


if os.environ.get("DSM_BUILD") in PLAN:
    for name, body, arguments in PLAN[os.environ["DSM_BUILD"]]:
        add_test(name, body, arguments)


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def run_cases(folder):
    """Build pll_dsm in Icarus with and without dither and run its cases.

    Returns (case, passed, message) for every case of dsm_cases(). A case that
    recorded no result or raised is failed with the reason. DsmBenchError is
    raised when Icarus or cocotb cannot run or a results file cannot be read.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise DsmBenchError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise DsmBenchError(f"cocotb is not installed: {error}") from error

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    records_path = folder / "dsm_records.jsonl"
    records_path.unlink(missing_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise DsmBenchError("no SystemVerilog sources in rtl/")
    path = os.pathsep.join([str(TB), str(ROOT), os.environ.get("PYTHONPATH", "")])

    verdicts = {}
    for build, dither in BUILDS.items():
        build_dir = folder / f"dsm_{build}"
        runner = get_runner("icarus")
        try:
            runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir,
                         parameters={"DITHER": dither}, timescale=TIMESCALE, always=True,
                         clean=True, log_file=folder / f"dsm_build_{build}.log")
            results = runner.test(test_module="dsm_cases", hdl_toplevel=TOP,
                                  build_dir=build_dir, test_dir=build_dir, seed=SEED,
                                  timescale=TIMESCALE,
                                  extra_env={"PYTHONPATH": path, "DSM_BUILD": build,
                                             "DSM_RESULTS": str(records_path),
                                             "COCOTB_REWRITE_ASSERTION_FILES": "dsm_cases.py"},
                                  log_file=folder / f"dsm_sim_{build}.log")
        except (RuntimeError, SystemExit, OSError) as error:
            raise DsmBenchError(f"{build} build: Icarus or cocotb failed ({error}); see "
                                f"{folder / f'dsm_sim_{build}.log'}") from error
        try:
            verdicts.update(read_verdicts(results))
        except ResultError as error:
            raise DsmBenchError(str(error)) from error

    try:
        records = read_records(records_path)
    except ResultError as error:
        raise DsmBenchError(str(error)) from error

    outcomes = []
    for case in dsm_cases():
        record, verdict = records.get(case), verdicts.get(case)
        if record is None or verdict is None:
            outcomes.append((case, False, "not run"))
        elif record["error"] is not None:
            outcomes.append((case, False, f"error: {record['error']}"))
        else:
            passed = record["passed"] and verdict
            figures = ", ".join(f"{name} = {value:g}" for name, value in record["figures"].items())
            message = "; ".join(record["failures"]) if record["failures"] else figures
            if record["passed"] and not verdict:
                message = "cocotb reports a failure that the record does not"
            outcomes.append((case, passed, message))
    return outcomes
