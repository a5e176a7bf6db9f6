# ==============================================================================
# event.py               event-driven loop, one reference cycle a step
# ==============================================================================
"""The loop with exact edge times, stepped once every reference cycle."""

import dataclasses
import math

from model.params import BAND_COUNT, VCTRL_CENTRE, VCTRL_RANGE

# ------------------------------------------------------------------------------
# Integration settings
# ------------------------------------------------------------------------------
STEP_VOLTS       = 0.02     # V, largest vctrl move with one pump current and cvar
PHASE_TOLERANCE  = 1e-9     # tank cycles, edge solver
CLIPPED_PIECES   = 16       # quadrature pieces where the tuning curve is held flat
QUADRATURE       = ((-0.8611363115940526, 0.3478548451374538),    # Gauss-Legendre, 4 points
                    (-0.3399810435848563, 0.6521451548625461),
                    ( 0.3399810435848563, 0.6521451548625461),
                    ( 0.8611363115940526, 0.3478548451374538))


@dataclasses.dataclass
class Cycle:
    """What one reference cycle produced; times are relative to its clk_ref edge."""

    fb_edges:   list
    up_width:   float
    dn_width:   float
    slip:       bool
    vctrl:      float
    c1:         float
    vlow:       bool
    vhigh:      bool
    frequency:  float
    amplitude:  float


# ------------------------------------------------------------------------------
# Filter and oscillator over one stretch of constant pump current
# ------------------------------------------------------------------------------

class _Stretch:
    """R1 series C1, with C2 and cvar shunt on vctrl, driven by a constant current.

    With d = vctrl - v(c1), the total charge grows as I t and d relaxes to
    I R1 C1 / (C1 + C2) with tau = R1 C1 C2 / (C1 + C2), so
    vctrl(s) = v0 + alpha s + beta (1 - exp(-s / tau)). The amplitude
    deviation relaxes to target as target + (amplitude - target) exp(-s / amp_tau)
    and adds pushing times it to the frequency.
    """

    __slots__ = ("v0", "c0", "alpha", "beta", "tau", "share", "a0", "a1", "a2", "x0", "c",
                 "amplitude", "amp_tau", "pushing", "target")

    def __init__(self, vctrl, c1, current, c2, r1, c1_cap, tuning, ratio,
                 amplitude, amp_tau, pushing, target=0.0):
        total = c1_cap + c2
        self.v0, self.c0 = vctrl, c1
        self.tau = r1 * c1_cap * c2 / total
        self.alpha = current / total
        self.beta = c1_cap * (current * r1 * c1_cap / total - (vctrl - c1)) / total
        self.share = c2 / c1_cap
        self.a0, self.a1, self.a2 = (ratio * a for a in tuning)
        self.x0 = vctrl - VCTRL_CENTRE
        self.c = self.x0 + self.beta
        self.amplitude, self.amp_tau, self.pushing = amplitude, amp_tau, pushing
        self.target = target

    def rate(self):
        """Bound on |d vctrl / dt| over the stretch."""
        return abs(self.alpha) + abs(self.beta) / self.tau

    def voltages(self, s):
        rise = -math.expm1(-s / self.tau)
        return (self.v0 + self.alpha * s + self.beta * rise,
                self.c0 + self.alpha * s - self.share * self.beta * rise)

    def _x(self, s):
        return self.c + self.alpha * s - self.beta * math.exp(-s / self.tau)

    def amplitude_at(self, s):
        return self.target + (self.amplitude - self.target) * math.exp(-s / self.amp_tau)

    def _tuned(self, s):
        x = min(max(self._x(s), VCTRL_RANGE[0] - VCTRL_CENTRE), VCTRL_RANGE[1] - VCTRL_CENTRE)
        return self.a0 + x * (self.a1 + self.a2 * x)

    def frequency(self, s):
        return self._tuned(s) + self.pushing * self.amplitude_at(s)

    def _pushed_phase(self, s):
        if self.pushing == 0:
            return 0.0
        return self.pushing * (self.target * s + (self.amplitude - self.target) * self.amp_tau
                               * -math.expm1(-s / self.amp_tau))

    def _inside(self, s):
        low, high = VCTRL_RANGE[0] - VCTRL_CENTRE, VCTRL_RANGE[1] - VCTRL_CENTRE
        values = [self.x0, self._x(s)]
        if self.beta != 0 and self.alpha != 0:
            turn = -self.alpha * self.tau / self.beta
            if 0 < turn < 1 and -self.tau * math.log(turn) < s:
                values.append(self._x(-self.tau * math.log(turn)))
        return low <= min(values) and max(values) <= high

    def phase(self, s):
        """Tank cycles from the start of the stretch to s."""
        if s <= 0:
            return 0.0
        if not self._inside(s):
            return self._phase_clipped(s) + self._pushed_phase(s)
        tau, alpha, beta, c = self.tau, self.alpha, self.beta, self.c
        rise = -math.expm1(-s / tau)
        fall = 1 - rise
        first = c * s + 0.5 * alpha * s * s - beta * tau * rise
        second = (c * c * s + c * alpha * s * s + alpha * alpha * s ** 3 / 3
                  - 2 * c * beta * tau * rise
                  - 2 * alpha * beta * (tau * tau * rise - tau * s * fall)
                  + 0.5 * beta * beta * tau * rise * (2 - rise))
        return self.a0 * s + self.a1 * first + self.a2 * second + self._pushed_phase(s)

    def _phase_clipped(self, s):
        piece = s / CLIPPED_PIECES
        total = 0.0
        for index in range(CLIPPED_PIECES):
            middle = (index + 0.5) * piece
            total += sum(weight * self._tuned(middle + 0.5 * piece * node)
                         for node, weight in QUADRATURE)
        return 0.5 * piece * total

    def solve(self, target, span):
        """Time in [0, span] at which the phase reaches target (phase(span) >= target)."""
        low, high = 0.0, span
        s = min(span, max(0.0, target / max(self.frequency(0.0), 1.0)))
        for _ in range(60):
            error = self.phase(s) - target
            if abs(error) < PHASE_TOLERANCE:
                return s
            if error > 0:
                high = s
            else:
                low = s
            step = s - error / self.frequency(s)
            s = step if low < step < high else 0.5 * (low + high)
            if high - low < 1e-21:
                return s
        return s


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

class EventLoop:
    """Pfd, pump, filter, oscillator and divider, solved edge by edge.

    Call cycle() once at every rising clk_ref edge, t_k = k / f_ref. fb_phase
    delays the divider's start after a restart release or after the bias
    comes up, standing for the phase of the 1 GHz clock, so that a sweep of
    fb_phase over one reference period sweeps the fb phase at loop closure.

    With running=True the bias and oscillator are already up in the given
    band at t = 0, and fb_phase is the phase error of the first fb edge
    (positive when fb lags clk_ref; a negative value is an edge that came
    before t = 0 and left DN high). amplitude is then the relative amplitude
    deviation at t = 0, otherwise it is set to amp_start when the oscillator
    starts.
    """

    def __init__(self, params, fb_phase=0.0, vctrl=None, *, c1=None, running=False,
                 band=None, amplitude=0.0):
        self.params = params
        self.fb_phase = float(fb_phase)
        self.vctrl = params.vhold if vctrl is None else float(vctrl)
        self.c1 = self.vctrl if c1 is None else float(c1)
        self.ratio = 1.0
        self.time = 0.0
        self.now = 0.0
        self.band = 0
        self.hold = False
        self.pump_on = False

        # amplitude loop
        self.amplitude = float(amplitude)
        self.amp_tau = params.amp_tau_narrow if params.has_startup else math.inf
        self.amp_target = 0.0
        if not params.has_startup and self.amplitude != 0:
            raise ValueError("the swing can't be moved without the start-up parameters")

        # bias and divider
        self.enabled = False
        self.bias_at = None
        self.running = False
        self.restart = False
        self.release_at = None
        self.counting = False
        self.remaining = 0.0
        self.pending = []

        # pfd
        self.up_since = None
        self.dn_since = None
        self.reset_at = None
        self._ended = [0.0, 0.0]
        self._slip = False
        self._edges = []

        if running:
            self._start_running(band)
        elif self.fb_phase < 0:
            raise ValueError("fb_phase must not be negative unless the loop starts running")

    def _start_running(self, band):
        params = self.params
        if band is None or not 0 <= band < BAND_COUNT:
            raise ValueError("a running start needs a band code")
        self.band = band
        self.enabled = self.running = self.counting = True
        tank = params.frequency(band, self.vctrl)
        delay, phase = params.divider_delay, self.fb_phase
        if not delay - params.period < phase < params.period:
            raise ValueError(f"fb_phase {phase:g} s lies outside one reference period")
        if phase >= delay:
            self.remaining = tank * (phase - delay)
        else:
            self.remaining = self._division(phase) - tank * (delay - phase)
            if phase >= 0:
                self.pending.append(phase)
            else:
                self.dn_since = phase
        if self.remaining <= 0:
            raise ValueError(f"fb_phase {phase:g} s leaves no room for the divider delay")

    def disturb(self, frequency_ratio):
        """Multiply every band frequency by frequency_ratio from now on."""
        self.ratio = float(frequency_ratio)

    # --------------------------------------------------------------------------
    # One reference cycle
    # --------------------------------------------------------------------------

    def cycle(self, enable=1, band=8, hold=1, pump_en=0, div_rst=0, amp_fast=0):
        params = self.params
        if not 0 <= band < BAND_COUNT:
            raise ValueError(f"band code {band} is out of range")
        start = self.time
        stop = start + params.period
        self.band = band
        self._hold_input, self._pump_input = bool(hold), bool(pump_en)
        if not params.has_startup:
            if amp_fast or (enable and not self.enabled):
                raise ValueError("a start from enable or with amp_fast needs the start-up "
                                 "parameters")
        elif amp_fast:
            self.amp_tau, self.amp_target = params.amp_tau_fast, params.amp_start
        else:
            self.amp_tau, self.amp_target = params.amp_tau_narrow, 0.0
        self._ended = [0.0, 0.0]
        self._slip = False
        self._edges = []

        # bias
        if enable and not self.enabled:
            self.enabled = True
            self.bias_at = start + params.bias_start
        elif not enable:
            self.enabled = self.running = self.counting = False
            self.bias_at = self.release_at = None
            self.pending = []

        # divider restart
        if div_rst:
            self.counting = False
            self.release_at = None
        elif self.restart and self.running:
            self.release_at = start + self.fb_phase
        self.restart = bool(div_rst)
        self._update_switches()

        # clk_ref edge, then every event up to the next one
        self.now = start
        self._pfd(0, start)
        while True:
            when, event = self._next_event(stop)
            if self._advance(when) < when:
                continue
            if event is None:
                break
            event(when)

        for since in (self.up_since, self.dn_since):
            if since is not None and stop - since > self._slip_threshold():
                self._slip = True
        self.time = stop
        frequency = 0.0
        if self.running:
            frequency = (params.frequency(band, self.vctrl) * self.ratio
                         + self._pushing() * self.amplitude)
        return Cycle(fb_edges=[edge - start for edge in self._edges],
                     up_width=self._ended[0], dn_width=self._ended[1], slip=self._slip,
                     vctrl=self.vctrl, c1=self.c1,
                     vlow=self.vctrl < params.vmon_low, vhigh=self.vctrl > params.vmon_high,
                     frequency=frequency, amplitude=self.amplitude)

    def _update_switches(self):
        self.hold = self.running and self._hold_input
        self.pump_on = self.running and self._pump_input and not self._hold_input
        if self.hold:
            self.vctrl = self.c1 = self.params.vhold

    def _next_event(self, stop):
        when, event = stop, None
        if self.pending and self.pending[0] < when:
            when, event = self.pending[0], self._fb_edge
        if self.reset_at is not None and self.reset_at < when:
            when, event = self.reset_at, self._reset
        if self.enabled and not self.running and self.bias_at < when:
            when, event = self.bias_at, self._bias_up
        if self.release_at is not None and self.release_at < when:
            when, event = self.release_at, self._release
        return when, event

    # --------------------------------------------------------------------------
    # Events
    # --------------------------------------------------------------------------

    def _pfd(self, side, when):
        # An edge while both outputs wait for the reset meets a flip-flop
        # that is already set, so it is lost.
        if self.reset_at is not None:
            return
        if side == 0 and self.up_since is None:
            self.up_since = when
        elif side == 1 and self.dn_since is None:
            self.dn_since = when
        if self.up_since is not None and self.dn_since is not None:
            self.reset_at = when + self.params.reset_pulse

    def _fb_edge(self, when):
        self.pending.pop(0)
        self._edges.append(when)
        self._pfd(1, when)

    def _reset(self, when):
        for side, since in enumerate((self.up_since, self.dn_since)):
            width = when - since
            self._ended[side] += width
            if width > self._slip_threshold():
                self._slip = True
        self.up_since = self.dn_since = self.reset_at = None

    def _slip_threshold(self):
        return self.params.slip_threshold

    def _pushing(self):
        return self.params.amp_pushing if self.params.has_startup else 0.0

    def _bias_up(self, when):
        self.running = True
        self.amplitude = self.params.amp_start
        self._update_switches()
        if not self.restart:
            self.release_at = when + self.fb_phase

    def _release(self, when):
        self.release_at = None
        self.counting = True
        self.remaining = 4.0 * self.params.restart_edges

    # --------------------------------------------------------------------------
    # Filter and oscillator between events
    # --------------------------------------------------------------------------

    def _advance(self, stop):
        """Integrate up to stop; returns an earlier time where a stretch had to end."""
        span = stop - self.now
        if span <= 0:
            return stop
        params = self.params
        stretch = self._stretch()
        end = stop
        if not self.hold:
            rate = stretch.rate()
            if rate * span > STEP_VOLTS:
                span = STEP_VOLTS / rate
                end = self.now + span
        if self.running and self.counting:
            cycles = stretch.phase(span)
            if cycles >= self.remaining:
                span = stretch.solve(self.remaining, span)
                self._move(stretch, span, self.now + span)
                edge = self.now + params.divider_delay
                self.pending.append(edge)
                self.remaining = self._division(edge)
                return self.now
            self.remaining -= cycles
        self._move(stretch, span, end)
        return end

    def _stretch(self):
        """Filter and tank from now on, with the pump current that flows now."""
        params = self.params
        vctrl = self.vctrl
        current = 0.0
        if self.pump_on:
            if self.up_since is not None:
                current += params.icp_up(vctrl)
            if self.dn_since is not None:
                current -= params.icp_dn(vctrl)
        return _Stretch(vctrl, self.c1, current, params.c2 + params.cvar(self.band, vctrl),
                        params.r1, params.c1, params.tuning(self.band), self.ratio,
                        self.amplitude, self.amp_tau, self._pushing(), self.amp_target)

    def _division(self, edge):
        """Tank cycles of the division that starts with the fb edge at edge."""
        return float(self.params.n_div)

    def _move(self, stretch, span, end):
        if not self.hold:
            self.vctrl, self.c1 = stretch.voltages(span)
        self.amplitude = stretch.amplitude_at(span)
        self.now = end
