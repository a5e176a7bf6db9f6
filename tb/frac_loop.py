# ==============================================================================
# frac_loop.py           pll_ctrl in fractional mode around the loop model
# ==============================================================================
import collections
import dataclasses

import cocotb
from cocotb.triggers import ValueChange
from cocotb.utils import get_sim_time

from closed_loop import ClosedLoop, Cycle, UnknownOutput, resolved
from model.dsm import (RATIO_BASE, SSC_STEP_CYCLES, SSC_STEPS, WIDTH, Mash111, ssc_offsets,
                       ssc_step)

PERIOD_PS   = 8000
RESET_EDGES = 2             # fbf edges that release the fbf-domain reset


def effective_ps(posted):
    """Time at which the driver applies an fb edge posted at posted (ps).

    An input due exactly at a rising clk_ref edge is applied 1 ps after it,
    because the outputs are read at the edge first.
    """
    return posted + 1 if posted % PERIOD_PS == 0 else posted


def split_held(held):
    """(NI, F) of the 25-bit word held for the fbf side: NI 32 flag and F."""
    return 31 + (held >> WIDTH & 1), held & ((1 << WIDTH) - 1)


# ------------------------------------------------------------------------------
# Modulator mirror
# ------------------------------------------------------------------------------

class RatioMirror:
    """A Python Mash111 stepped at every fbf edge, loading words as pll_dsm does.

    reference() gives the clk_ref side's request bit and held word once a
    cycle, read just after the rising edge; they hold until the next one.
    The fbf side shifts request through three flops at each edge and loads
    the held word at the edge where the last two differ (values before the
    edge), for use from the next edge on. The first RESET_EDGES edges after
    reset only release the fbf-domain reset.

    An edge's own request and word are only needed at the next edge, so an
    edge that lands 1 ps after a rising edge, in a cycle whose values are not
    known yet, is finished there.
    """

    def __init__(self, dither=True):
        self.dither = dither
        self.requests = {}
        self.resets = []
        self.launches = collections.deque()
        self.loads = []
        self.edges = 0
        self.checked = 0
        self.mismatches = []
        self.holding = False
        self._restart(0)

    def _restart(self, time_ps):
        self.modulator = Mash111(0, 32, dither=self.dither)
        self.sync = [0, 0, 0]
        self.pending = None
        self.active = 0
        self.launches.append((time_ps, self.modulator.ratio))

    # --------------------------------------------------------------------------
    # Inputs
    # --------------------------------------------------------------------------

    def reference(self, cycle_ps, request, held):
        if cycle_ps % PERIOD_PS:
            raise ValueError(f"{cycle_ps} ps is not a rising clk_ref edge")
        self.requests[cycle_ps] = (request, held)
        for old in [key for key in self.requests if key < cycle_ps - 4 * PERIOD_PS]:
            del self.requests[old]

    def reset(self, asserted_ps, released_ps):
        """rst_n low from asserted_ps to released_ps."""
        if released_ps <= asserted_ps:
            raise ValueError("a reset must be released after it is asserted")
        self.resets.append((asserted_ps, released_ps))
        self.resets.sort()

    def _held_at(self, time_ps):
        cycle = (time_ps - 1) // PERIOD_PS * PERIOD_PS
        if cycle not in self.requests:
            raise ValueError(f"no clk_ref values for the cycle at {cycle} ps")
        return self.requests[cycle]

    def _apply_resets(self, time_ps):
        """Resets asserted before time_ps; True while one still holds at time_ps."""
        while self.resets and self.resets[0][0] < time_ps:
            asserted, released = self.resets[0]
            if not self.holding:
                if self.pending is not None and self.pending[0] < asserted:
                    self._finish()
                self._restart(asserted)
                self.holding = True
            if released >= time_ps:
                return True
            self.resets.pop(0)
            self.holding = False
        return False

    # --------------------------------------------------------------------------
    # fbf edges
    # --------------------------------------------------------------------------

    def _finish(self):
        time_ps, load = self.pending
        request, held = self._held_at(time_ps)
        if load:
            ni, fraction = split_held(held)
            self.modulator.fraction, self.modulator.ni = fraction, ni
            self.loads.append((time_ps, ni, fraction))
        self.sync = [request, self.sync[0], self.sync[1]]
        self.pending = None

    def register(self, time_ps):
        """The ratio register just before an fbf edge at time_ps."""
        self._apply_resets(time_ps)
        return self.modulator.ratio

    def edge(self, time_ps):
        """One fbf edge applied at time_ps; returns the ratio launched there."""
        self.edges += 1
        if self._apply_resets(time_ps):
            return self.modulator.ratio
        if self.active < RESET_EDGES:
            self.active += 1
            return self.modulator.ratio
        if self.pending is not None:
            self._finish()
        load = self.sync[2] != self.sync[1]
        ratio = self.modulator.step()
        self.pending = (time_ps, load)
        self.launches.append((time_ps, ratio))
        return ratio

    # --------------------------------------------------------------------------
    # Check against the RTL
    # --------------------------------------------------------------------------

    def expected(self, time_ps):
        """The ratio word (ratio - 28) that the RTL must show at time_ps."""
        self._apply_resets(time_ps)
        while len(self.launches) > 1 and self.launches[1][0] < time_ps:
            self.launches.popleft()
        return self.launches[0][1] - RATIO_BASE

    def check(self, time_ps, word):
        """Compare the RTL's ratio word (None when unknown) at a rising edge."""
        expected = self.expected(time_ps)
        self.checked += 1
        if word != expected:
            self.mismatches.append((time_ps, word, expected))
        return word == expected


# ------------------------------------------------------------------------------
# Narrow switch
# ------------------------------------------------------------------------------

def narrow_expected(history, count):
    """Moves (time ps, level) of the narrow outputs that the records imply.

    The count runs at each rising edge while the loop runs closed (pump_en
    after the edge) with frac_en high before it, and the outputs follow the
    counter's flag at the falling edge after it.
    """
    moves, closed, level = [], 0, 0
    for index in range(1, len(history)):
        record, before = history[index], history[index - 1]
        if not record.pump_en or not before.frac_en:
            closed, new = 0, 0
        elif closed == count:
            new = 1
        else:
            closed, new = closed + 1, level
        if new != level:
            moves.append((round(record.time * 1e12) + PERIOD_PS // 2, new))
            level = new
    return moves


def narrow_moves(changes, names, start_ps=0):
    """Moves (time ps, level) of a group of outputs from their logged changes, and
    the messages of changes that split the group or land off a falling edge."""
    by_time = {}
    for time_ps, name, level in changes:
        if time_ps >= start_ps:
            by_time.setdefault(time_ps, {})[name] = level
    moves, problems, level = [], [], 0
    for time_ps in sorted(by_time):
        levels = by_time[time_ps]
        values = {levels.get(name) for name in names}
        if set(levels) != set(names) or len(values) != 1 or None in values:
            problems.append(f"narrow outputs apart at {time_ps / 1e6:.4f} us: "
                            + ", ".join(f"{name} {levels.get(name, '-')}" for name in names))
            continue
        if time_ps % PERIOD_PS != PERIOD_PS // 2:
            problems.append(f"narrow outputs moved at {time_ps / 1e6:.4f} us, "
                            f"off the falling clk_ref edge")
        new = values.pop()
        if new != level:
            moves.append((time_ps, new))
            level = new
    return moves, problems


def narrow_errors(history, changes, names, count, start_ps=0):
    """Messages for narrow outputs that do not move exactly as the records imply."""
    moves, problems = narrow_moves(changes, names, start_ps)
    expected = [move for move in narrow_expected(history, count) if move[0] >= start_ps]
    last = round(history[-1].time * 1e12) if history else 0
    moves = [move for move in moves if move[0] < last]
    if moves != expected:
        wrong = next((index for index, (seen, wanted) in enumerate(zip(moves, expected))
                      if seen != wanted), min(len(moves), len(expected)))
        seen = moves[wrong] if wrong < len(moves) else None
        wanted = expected[wrong] if wrong < len(expected) else None
        problems.append(f"narrow move {wrong + 1}: {describe(seen)} instead of "
                        f"{describe(wanted)}")
    return problems


def describe(move):
    if move is None:
        return "none"
    return f"{'rise' if move[1] else 'fall'} at {move[0] / 1e6:.4f} us"


# ------------------------------------------------------------------------------
# Spread profile
# ------------------------------------------------------------------------------

def profile_positions(words, committed, wide=False):
    """Profile position of each NI.F word below committed, or None where a word is
    no whole number of steps from 0 to SSC_STEPS below it."""
    step = ssc_step(committed, wide)
    positions = []
    for word in words:
        below = committed - word
        if step <= 0 or below < 0 or below % step or below // step > SSC_STEPS:
            positions.append(None)
        else:
            positions.append(below // step)
    return positions


def profile_errors(positions, start=SSC_STEPS // 2):
    """Messages where the positions of successive words leave the profile of
    ssc_offsets, which starts at start and moves one step at a time."""
    word = 32 << WIDTH
    step = ssc_step(word)
    per_cycle = ssc_offsets(word, False, (len(positions) + 2) * SSC_STEP_CYCLES, start) // step
    expected = [int(value) for index, value in enumerate(per_cycle)
                if index == 0 or value != per_cycle[index - 1]][1:]
    for index, (seen, wanted) in enumerate(zip(positions, expected)):
        if seen != wanted:
            return [f"profile step {index + 1} at position {seen}, not {wanted}"]
    return []


# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------
NARROW_OUTPUTS = ("cp_eighth", "lf_r1x", "lf_c1x", "lf_r3")
FRAC_OUTPUTS   = ("frac_en", "ratio", "cp_offset") + NARROW_OUTPUTS


@dataclasses.dataclass
class FracRecord(Cycle):
    frac_en:    int = 0
    ratio:      int = 0
    cp_offset:  int = 0
    narrow:     object = 0      # the four narrow outputs when they agree, else None
    up_width:   float = 0.0
    dn_width:   float = 0.0
    node:       float = 0.0
    word:       float = 0.0     # NI.F held for the fbf side


class _Feedback:
    """fb, with fbf driven alongside it on the edges of the fractional divider."""

    def __init__(self, loop):
        self.loop = loop

    @property
    def value(self):
        return self.loop.dut.fb.value

    @value.setter
    def value(self, level):
        loop = self.loop
        loop.dut.fb.value = level
        now = round(get_sim_time("ps"))
        if level and now in loop.fbf_edges:
            loop.fbf_edges.discard(now)
            loop.dut.fbf.value = 1
            loop.fbf_high = True
        elif not level and loop.fbf_high:
            loop.dut.fbf.value = 0
            loop.fbf_high = False


class _DutView:
    def __init__(self, loop):
        self._loop = loop
        self.fb = _Feedback(loop)

    def __getattr__(self, name):
        return getattr(self._loop.dut, name)


class _ModelView:
    """The model as ClosedLoop calls it, with frac_en and narrow from the RTL."""

    def __init__(self, loop, error):
        self._loop = loop
        self._error = error

    def cycle(self, **inputs):
        loop = self._loop
        state = loop.state
        loop.cycle_start = loop.model.time
        try:
            out = loop.model.cycle(**inputs, frac_en=state["frac_en"],
                                   narrow=int(state["narrow"] == 1))
        except Exception as error:
            raise self._error(f"{type(error).__name__}: {error}") from error
        loop.last = out
        return out

    def __getattr__(self, name):
        return getattr(self._loop.model, name)


class FracLoop:
    """ClosedLoop around the fractional loop model, with the modulator mirror as its
    ratio source and a check of the RTL's ratio at every rising edge.

    Times in the records, the mirror and the logged changes count from the first
    rising edge of the case, because a cocotb case starts where the last one
    ended. post() and reset() take simulator times.

    The model takes the narrow outputs as read at a rising edge, half a cycle
    after the RTL moves them at the falling edge. No pump current flows in
    that half cycle, so the pulses of every cycle meet the same setting.
    """

    def __init__(self, dut, model_factory, params, error=RuntimeError, dither=True):
        self.dut = dut
        self.params = params
        self.mirror = RatioMirror(dither)
        self.model = model_factory(self)
        self.closed = ClosedLoop(_DutView(self), _ModelView(self, error), params)
        self.closed.observers.append(self._observe)
        self.history = []
        self.changes = []
        self.fbf_edges = set()
        self.fbf_high = False
        self.state = None
        self.now = 0
        self.origin = None
        self.cycle_start = 0.0
        self.last = None
        self.released = 0

    # --------------------------------------------------------------------------
    # ClosedLoop pass-through
    # --------------------------------------------------------------------------

    def post(self, time_ps, action):
        self.closed.post(time_ps, action)

    def drive(self, handle, value, offset_ps=PERIOD_PS // 2):
        self.closed.drive(handle, value, offset_ps)

    def write(self, address, data):
        self.closed.write(address, data)

    def next_edge(self):
        """Time (ps) of the next rising clk_ref edge."""
        return self.now + PERIOD_PS

    def reset(self, asserted_ps, released_ps):
        """rst_n low from asserted_ps to released_ps, at times off any edge."""
        self.mirror.reset(asserted_ps - self.origin, released_ps - self.origin)
        self.post(asserted_ps, (self.dut.rst_n, 0))
        self.post(released_ps, (self.dut.rst_n, 1))

    # --------------------------------------------------------------------------
    # Ratio source of the model
    # --------------------------------------------------------------------------

    def next_ratio(self, time):
        """Ratio for the division that starts with the fb edge at time (s): the ratio
        register before the edge, at which the mirror then steps."""
        start, posted, period = self.cycle_start, self.now - self.origin, self.params.period
        while time >= start + period:
            start += period
            posted += PERIOD_PS
        posted += round((time - start) * 1e12)
        applied = effective_ps(posted)
        self.fbf_edges.add(applied + self.origin)
        ratio = self.mirror.register(applied)
        self.mirror.edge(applied)
        return ratio

    # --------------------------------------------------------------------------
    # Cycles
    # --------------------------------------------------------------------------

    def _observe(self):
        dut = self.dut
        self.now = round(get_sim_time("ps"))
        if self.origin is None:
            self.origin = self.now
        local = self.now - self.origin
        values = {name: resolved(getattr(dut, name)) for name in FRAC_OUTPUTS}
        request, held = resolved(dut.u_dsm.request), resolved(dut.u_dsm.held)
        unknown = [name for name, value in values.items() if value is None]
        unknown += [name for name, value in (("u_dsm.request", request),
                                             ("u_dsm.held", held)) if value is None]
        if unknown:
            raise UnknownOutput(f"{', '.join(unknown)} unknown at {self.now / 1e6:.4f} us")
        self.mirror.reference(local, request, held)
        ni, fraction = split_held(held)
        values["word"] = ni + fraction / (1 << WIDTH)
        self.mirror.check(local, values["ratio"])
        narrow = {values[name] for name in NARROW_OUTPUTS}
        values["narrow"] = narrow.pop() if len(narrow) == 1 else None
        self.state = values

    def watch(self, names=NARROW_OUTPUTS):
        """Log every change of the named outputs as (time ps, name, value)."""
        for name in names:
            cocotb.start_soon(self._watch(name))

    async def _watch(self, name):
        handle = getattr(self.dut, name)
        while True:
            await ValueChange(handle)
            if self.origin is None:
                continue
            self.changes.append((round(get_sim_time("ps")) - self.origin, name,
                                 resolved(handle)))

    async def step(self):
        record = await self.closed.step()
        state, out = self.state, self.last
        extra = dict(frac_en=state["frac_en"], ratio=state["ratio"],
                     cp_offset=state["cp_offset"], narrow=state["narrow"],
                     up_width=out.up_width, dn_width=out.dn_width, node=out.node,
                     word=state["word"])
        fields = dict(vars(record), time=(self.now - self.origin) * 1e-12)
        self.history.append(FracRecord(**fields, **extra))
        return self.history[-1]

    run = ClosedLoop.run
