# ==============================================================================
# dsm.py                 MASH 1-1-1 modulator and spread profile, bit for bit
# ==============================================================================
"""The fractional divider's modulator and the spread-spectrum profile, as rtl/pll_dsm.sv
and the register block compute them."""

import numpy as np

# ------------------------------------------------------------------------------
# Word formats
# ------------------------------------------------------------------------------
WIDTH       = 24                    # accumulator and fraction bits
MODULUS     = 1 << WIDTH
MASK        = MODULUS - 1
NI_RANGE    = (31, 32)              # integer parts the register block stores
RATIO_BASE  = 28                    # mmd word = ratio - 28
RATIO_RANGE = (28, 36)
SEED        = 0x5D2B1               # dither register after reset
LFSR_BITS   = 23                    # x^23 + x^18 + 1
WORD_LOW    = NI_RANGE[0] << WIDTH  # NI.F words outside these are clamped
WORD_HIGH   = ((NI_RANGE[1] + 1) << WIDTH) - 1

# ------------------------------------------------------------------------------
# Spread profile
# ------------------------------------------------------------------------------
SSC_STEP_CYCLES = 16                # reference cycles between steps
SSC_STEPS       = 128               # steps from the top of the sweep to its bottom
SSC_PERIOD      = 2 * SSC_STEPS * SSC_STEP_CYCLES     # 4096 cycles, 30.5 kHz


class DsmError(ValueError):
    """A word or setting the modulator cannot take."""


def split(word):
    """(NI, F) of a 29-bit NI.F word."""
    return word >> WIDTH, word & MASK


def join(ni, fraction):
    return (ni << WIDTH) | (fraction & MASK)


def clamp(word):
    return min(max(word, WORD_LOW), WORD_HIGH)


def stored_ni(value):
    """NINT as the register block stores a write of value (0 to 255)."""
    return min(max(value, NI_RANGE[0]), NI_RANGE[1])


# ------------------------------------------------------------------------------
# Modulator
# ------------------------------------------------------------------------------

class Mash111:
    """Three first-order stages in cascade, each adding the previous stage's residue of
    the cycle before, and the cancellation

        y[n] = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2],

    which gives Y = z^-3 F / 2^24 - (1 - z^-1)^3 E3 and lies in -3 to +4.

    step() is one rising fbf edge. Every right-hand value is the one before the edge:
    the ratio register takes NI + y, the accumulators add, the carry lines shift, the
    dither register advances, and a word loaded by the handshake at this edge (load)
    is used from the next edge on. NI passes three delay registers, because a loaded
    F reaches y three edges after NI would, and a word crossing an integer would
    otherwise put a cycle of phase into three divisions in a row.
    """

    def __init__(self, fraction=0, ni=32, seed=SEED, dither=True):
        if not 0 <= fraction <= MASK:
            raise DsmError(f"fraction {fraction!r} is not a {WIDTH}-bit word")
        if ni not in range(NI_RANGE[0], NI_RANGE[1] + 1):
            raise DsmError(f"NI {ni!r} lies outside {NI_RANGE}")
        if not 0 < seed < (1 << LFSR_BITS):
            raise DsmError(f"seed {seed!r} must be a nonzero {LFSR_BITS}-bit word")
        self.fraction = fraction
        self.ni = ni
        self.dither = bool(dither)
        self.lfsr = seed
        self.acc = [0, 0, 0]
        self.carry = [0, 0, 0]
        self.line1 = [0, 0]         # c1[n-1], c1[n-2]
        self.line2 = [0, 0]
        self.line3 = [0, 0]
        self.ni_line = [ni, ni, ni]     # NI delayed by one, two and three edges
        self.ratio = ni             # the ratio register after reset holds NI

    def output(self):
        """y of the present state, -3 to +4."""
        return (self.line1[1] + self.line2[0] - self.line2[1]
                + self.carry[2] - 2 * self.line3[0] + self.line3[1])

    def step(self, load=None):
        """One fbf edge; returns the ratio launched at it. load is (fraction, ni) or None."""
        launched = self.ni_line[2] + self.output()
        bit = self.lfsr & 1 if self.dither else 0

        first = self.acc[0] + self.fraction + bit
        second = self.acc[1] + self.acc[0]
        third = self.acc[2] + self.acc[1]
        carries = [first >> WIDTH, second >> WIDTH, third >> WIDTH]
        self.acc = [first & MASK, second & MASK, third & MASK]

        self.line1 = [self.carry[0], self.line1[0]]
        self.line2 = [self.carry[1], self.line2[0]]
        self.line3 = [self.carry[2], self.line3[0]]
        self.carry = carries

        self.ni_line = [self.ni, self.ni_line[0], self.ni_line[1]]

        feedback = ((self.lfsr >> 22) ^ (self.lfsr >> 17)) & 1
        self.lfsr = ((self.lfsr << 1) | feedback) & ((1 << LFSR_BITS) - 1)

        if load is not None:
            fraction, ni = load
            if not 0 <= fraction <= MASK or ni not in range(NI_RANGE[0], NI_RANGE[1] + 1):
                raise DsmError(f"cannot load fraction {fraction!r} with NI {ni!r}")
            self.fraction, self.ni = fraction, ni
        self.ratio = launched
        return launched

    @property
    def word(self):
        """The 4-bit word of the ratio register, as mmd sees it."""
        return self.ratio - RATIO_BASE


def ratios(fraction, ni, count, seed=SEED, dither=True):
    """The first count ratios that a modulator launches after reset with (fraction, ni)."""
    modulator = Mash111(fraction, ni, seed, dither)
    return np.array([modulator.step() for _ in range(count)], dtype=int)


def accumulated_phase(sequence, mean):
    """Divider phase error after each division, in oscillator cycles: the running sum of
    the ratio less its mean."""
    return np.cumsum(np.asarray(sequence, dtype=float) - mean)


# ------------------------------------------------------------------------------
# Spread profile
# ------------------------------------------------------------------------------

def ssc_step(word, wide=False):
    """NI.F decrement of one profile step: (W >> 16) + (W >> 18) + (W >> 21), doubled for
    the 0.5 % setting, so that 128 steps take about 0.25 % (0.5 %) off the word."""
    step = (word >> 16) + (word >> 18) + (word >> 21)
    return step << 1 if wide else step


def ssc_offsets(word, wide, cycles, start_step=SSC_STEPS // 2, falling=True):
    """The profile's offset below word at each reference cycle: a triangle of SSC_STEPS
    steps of SSC_STEP_CYCLES cycles each way, from start_step steps down."""
    step = ssc_step(word, wide)
    offsets = np.empty(cycles, dtype=np.int64)
    position, down = start_step, falling
    for cycle in range(cycles):
        offsets[cycle] = position * step
        if (cycle + 1) % SSC_STEP_CYCLES == 0:
            if down and position == SSC_STEPS:
                down = False
            elif not down and position == 0:
                down = True
            position += 1 if down else -1
    return offsets
