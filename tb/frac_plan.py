# ==============================================================================
# frac_plan.py           names and settings of the fractional cases
# ==============================================================================
import math

from model.sequence import COUNT_CYCLES, THRESHOLD

from case_plan import CORNERS, RAILED

# fractional words: name, NI, F (targets inside 3.9 to 4.1 GHz)
WORDS = {
    "third": (31, 0x555555),            # 3.9167 GHz
    "edge":  (32, 3),                   # 3 LSB above 4.0 GHz
    "half":  (31, (1 << 23) + 7),       # 3.9375 GHz, widest modulator excursion
}
HALF_CORNER = "slow"                    # widest pfd reset pulse

# lock voltage after calibration at the other temperature end, rows
# lock_cold_calibration and lock_hot_calibration of the oscillator bench
# (schematic with the extracted bank, clean-clone CI run of de68fc0)
DRIFT_FIGURES = {
    "cold": {"typ": 0.4469, "slow": 0.5613, "fast": 0.7652},
    "hot":  {"typ": 0.6047, "slow": 0.5522, "fast": 0.6573},
}
DRIFT_WINDOW = (0.35, 0.85)             # V, limits of the drift rows

NARROW_COUNT = 250                      # reference cycles from closure to the narrow switch


# ------------------------------------------------------------------------------
# Case names
# ------------------------------------------------------------------------------

def cold_case(word, corner):
    return f"frac_cold_{word}_{corner}"


def relock_case(word, corner):
    return f"frac_relock_{word}_{corner}"


def railed_case(name):
    return f"frac_{name}"


def ssc_case(end):
    return f"frac_ssc_{end}_cal"


# Cases that fail and stay in, each with its reason. They are run and printed
# but not counted in the failures figure.
LISTED_MISSES = {
    "frac_railed_150ppm": (
        "the narrow loop lags the case's drift ramp (about 2.5 % in 12 us, far faster than "
        "a thermal drift) by about 0.5 ns, slips at 0.82 V and relocks; the relock settles "
        "at 0.899 V, 12 mV inside vmon's high threshold, and holds lock for 47 cycles before "
        "the ramp takes vctrl out. The case wants locked low from the first excursion until "
        "the full search, so it counts a miss, while the detector's own rule (lock only with "
        "vctrl inside the window) holds throughout"),
}


def frac_cases():
    """Cases of the fractional build, in the order they run."""
    cases = ["frac_reset"]
    cases += [cold_case(word, corner) for word in ("third", "edge") for corner in CORNERS]
    cases += [relock_case(word, corner) for word in ("third", "edge") for corner in CORNERS]
    cases += ["frac_half_slip", "frac_mode_switch", "frac_narrow_switch"]
    cases += [ssc_case(end) for end in DRIFT_FIGURES]
    cases += [railed_case(name) for name, _ in RAILED]
    cases += ["frac_write_in_sweep"]
    return cases


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def worst_drift(figures, window=DRIFT_WINDOW):
    """(corner, voltage) of the drift figure with the least margin to either end of
    the window, by ratio as the model's pickers take it."""
    if not figures:
        raise ValueError("no drift figures")
    low, high = window

    def margin(item):
        corner, voltage = item
        if isinstance(voltage, bool) or not isinstance(voltage, (int, float)) \
                or not math.isfinite(voltage) or voltage <= 0:
            raise ValueError(f"drift figure {voltage!r} at {corner} is not a voltage")
        return min(math.log(voltage / low), math.log(high / voltage))

    return min(sorted(figures.items()), key=margin)


def scaled(params, frequency):
    """Parameters whose bands stand to f_target as the given bands stand to frequency,
    so that lock voltages and search bands at frequency can be read off them."""
    return params.shifted(params.f_target / frequency)


def drift_band(params, frequency, voltage):
    """Band whose lock voltage at frequency lies nearest the drift figure."""
    at = scaled(params, frequency)
    bands = [(abs(at.lock_voltage(band) - voltage), band) for band in range(len(params.bands))
             if at.lock_voltage(band) is not None]
    if not bands:
        raise ValueError(f"no band of {params.corner} reaches {frequency:g} Hz")
    return min(bands)[1]


def drift_ratio(params, frequency, band):
    """Frequency ratio of the calibration end against params that puts band at vhold
    surely fast and the next slower band surely slow for the search at frequency,
    midway by ratio between the two limits, so that the search ends on band."""
    if not 0 <= band < len(params.bands) - 1:
        raise ValueError(f"band {band} has no slower neighbour")
    fast = frequency / params.frequency(band, params.vhold)
    slow = frequency * (THRESHOLD - 1) / COUNT_CYCLES / params.frequency(band + 1, params.vhold)
    if slow <= fast:
        raise ValueError(f"no ratio makes the search end surely on band {band}")
    return math.sqrt(fast * slow)
