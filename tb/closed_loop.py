# ==============================================================================
# closed_loop.py         pll_ctrl driven against the event-driven loop model
# ==============================================================================
import dataclasses
import heapq

from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from loop_trace import value_of

PERIOD_PS = 8000
OUTPUTS = ("enable", "amp_fast", "band", "hold", "pump_en", "div_rst", "out_sel",
           "slip_clr", "locked", "cal_fail", "reg_rdata", "frac_en", "ratio", "cp_eighth",
           "cp_offset", "lf_r1x", "lf_c1x", "lf_r3")
OUTPUT_WIDTHS = {"band": 4, "out_sel": 2, "reg_rdata": 8, "ratio": 4}
VMON_LEAD_PS = 1           # vmon changes this long before the next rising edge
SLIP_DELAY_PS = 1000       # a long pump pulse is flagged 1 ns after it starts


class UnknownOutput(Exception):
    """An output of the logic was x or z while the loop model needed it."""


def resolved(handle):
    """Integer value of a port, or None when any bit is x or z."""
    return value_of(str(handle.value))


@dataclasses.dataclass
class Cycle:
    index:     int
    time:      float
    enable:    int
    amp_fast:  int
    band:      int
    hold:      int
    pump_en:   int
    div_rst:   int
    out_sel:   int
    locked:    int
    cal_fail:  int
    slip_clr:  int
    frequency: float
    vctrl:     float
    rdata:     object
    slip:      bool
    outside:   bool
    fb_error:  float
    amplitude: float


# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

class ClosedLoop:
    """Steps the loop model once a reference cycle and drives fb, slip and vmon.

    The logic's outputs are read once the rising edge has settled, and they
    hold for the cycle. fb rises at the model's edge times, rounded to 1 ps,
    and stays high for half its period. An input change due exactly at a
    rising edge is applied 1 ps after it, because the outputs are read first.
    """

    def __init__(self, dut, loop, params):
        self.dut = dut
        self.loop = loop
        self.params = params
        self.history = []
        self.events = []
        self.serial = 0
        self.slip_latched = False
        self.writes = []
        self.bus_busy = False
        self.vmon = (None, None)
        self.observers = []
        self.released = 0
        self.slip_forced = False

    def post(self, time_ps, action):
        heapq.heappush(self.events, (time_ps, self.serial, action))
        self.serial += 1

    def drive(self, handle, value, offset_ps=PERIOD_PS // 2):
        """Drive an input at offset_ps into the next cycle."""
        start = round(self.history[-1].time * 1e12) + PERIOD_PS if self.history else 0
        self.post(start + offset_ps, (handle, value))

    def force_slip(self):
        """Flag a long pump pulse in the next cycle, whatever the model says."""
        self.slip_forced = True

    def write(self, address, data):
        """Queue a register write, one a cycle, launched mid-cycle."""
        self.writes.append((address, data))

    def read(self, address):
        """Point reg_addr at a register from the next cycle on."""
        self.writes.append((address, None))

    # --------------------------------------------------------------------------
    # One reference cycle
    # --------------------------------------------------------------------------

    async def step(self):
        dut = self.dut
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        now = round(get_sim_time("ps"))
        for observer in self.observers:
            observer()

        values = {name: resolved(getattr(dut, name)) for name in
                  ("enable", "amp_fast", "band", "hold", "pump_en", "div_rst", "out_sel",
                   "locked", "cal_fail", "slip_clr")}
        unknown = [name for name, value in values.items() if value is None]
        if unknown:
            raise UnknownOutput(f"{', '.join(unknown)} unknown at {now / 1e6:.4f} us")

        out = self.loop.cycle(enable=values["enable"], band=values["band"],
                              hold=values["hold"], pump_en=values["pump_en"],
                              div_rst=values["div_rst"], amp_fast=values["amp_fast"])

        # fb edges
        high_ps = 4000
        if out.frequency > 0:
            high_ps = min(4000, max(1000, round(0.5 * self.params.n_div / out.frequency * 1e12)))
        fb_error = None
        for edge in out.fb_edges:
            rise = now + round(edge * 1e12)
            self.post(rise, (dut.fb, 1))
            self.post(rise + high_ps, (dut.fb, 0))
            offset = edge if edge < 0.5 / self.params.f_ref else edge - 1 / self.params.f_ref
            if fb_error is None or abs(offset) < abs(fb_error):
                fb_error = offset

        # slip flag, latched until slip_clr
        slip = out.slip or self.slip_forced
        self.slip_forced = False
        if values["slip_clr"]:
            if self.slip_latched:
                self.post(now, (dut.slip, 0))
            self.slip_latched = False
        elif slip and not self.slip_latched:
            self.slip_latched = True
            self.post(now + SLIP_DELAY_PS, (dut.slip, 1))

        # window comparator at the end of the cycle
        vmon = (int(bool(out.vlow)), int(bool(out.vhigh)))
        if vmon != self.vmon:
            self.post(now + PERIOD_PS - VMON_LEAD_PS, (dut.vlow, vmon[0]))
            self.post(now + PERIOD_PS - VMON_LEAD_PS, (dut.vhigh, vmon[1]))
            self.vmon = vmon

        # register bus, launched mid-cycle
        middle = now + PERIOD_PS // 2
        if self.writes:
            address, data = self.writes.pop(0)
            self.post(middle, (dut.reg_addr, address))
            if data is not None:
                self.post(middle, (dut.reg_wdata, data))
            self.post(middle, (dut.reg_we, int(data is not None)))
            self.bus_busy = data is not None
        elif self.bus_busy:
            self.post(middle, (dut.reg_we, 0))
            self.bus_busy = False

        record = Cycle(index=len(self.history), time=now * 1e-12, enable=values["enable"],
                       amp_fast=values["amp_fast"], band=values["band"], hold=values["hold"], pump_en=values["pump_en"],
                       div_rst=values["div_rst"], out_sel=values["out_sel"],
                       locked=values["locked"], cal_fail=values["cal_fail"],
                       slip_clr=values["slip_clr"], rdata=resolved(dut.reg_rdata),
                       frequency=out.frequency, vctrl=out.vctrl,
                       slip=bool(slip), outside=bool(out.vlow or out.vhigh),
                       fb_error=fb_error, amplitude=out.amplitude)
        self.history.append(record)

        # apply everything due before the next rising edge
        current = now
        while self.events and self.events[0][0] < now + PERIOD_PS:
            due, _, action = heapq.heappop(self.events)
            due = max(due, now + 1)
            if due > current:
                await Timer(due - current, "ps")
                current = due
            if callable(action):
                action()
            else:
                handle, value = action
                handle.value = value
        return record

    async def run(self, cycles, until=None):
        """Run up to `cycles` cycles; stop early once until(record) holds."""
        record = None
        for _ in range(cycles):
            record = await self.step()
            if until is not None and until(record):
                break
        return record
