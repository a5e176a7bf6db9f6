# ==============================================================================
# waveform.py            edge, frequency and settling measurements
# ==============================================================================
"""Measurements on sampled waveforms from ngspice transient runs."""

import math

import numpy as np


class MeasurementError(RuntimeError):
    """A measurement found nothing, or its input is unusable."""


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_columns(path):
    """Columns by name of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, at least two rows of finite values."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not header or rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise MeasurementError(f"{path}: {rows.shape[1] if rows.size else 0} columns "
                               f"for {len(header)} names, or fewer than two rows")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: a value is not finite")
    return {name: rows[:, index] for index, name in enumerate(header)}


def read_wrdata(path):
    """Read an ngspice wrdata file of a transient, time first and never running back."""
    data = read_columns(path)
    if next(iter(data)) != "time":
        raise MeasurementError(f"{path}: no 'time' column in the header")
    if np.any(np.diff(data["time"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return data


def window(time, values, start, stop):
    """The samples of values with start <= time <= stop."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"fewer than two samples between {start:g} and {stop:g} s")
    return time[keep], values[keep]


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, values, level, direction="rise"):
    """Times at which values cross level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    below = values < 0
    if direction == "rise":
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    start, stop = values[index], values[index + 1]
    fraction = start / (start - stop)
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, values, level, start=None, stop=None):
    """Mean frequency from the rising crossings inside [start, stop]."""
    edges = crossings(time, values, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 3:
        raise MeasurementError(f"{len(edges)} rising edges found, at least 3 needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty_cycle(time, values, level, start=None, stop=None):
    """Share of whole periods spent above level, from rising edge to rising edge."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
    if stop is not None:
        rises = rises[rises <= stop]
    if len(rises) < 2:
        raise MeasurementError("fewer than two rising edges for a duty cycle")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if len(fall) != 1:
            raise MeasurementError(f"{len(fall)} falling edges in one period at {first:g} s")
        high.append((fall[0] - first) / (second - first))
    return float(np.mean(high))


def pair_edges(reference, feedback):
    """Offset of each feedback edge from the nearest reference edge (positive: feedback lags).

    Each reference edge is paired with the nearest feedback edge within half
    a reference period; an unpaired reference edge is an error.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if len(reference) < 2 or len(feedback) < 1:
        raise MeasurementError("too few edges to pair")
    half = 0.5 * float(np.median(np.diff(reference)))
    offsets = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) > half:
            raise MeasurementError(f"no feedback edge within half a period of {edge:g} s")
        offsets.append(nearest - edge)
    return np.asarray(offsets)


def trace_back(chain):
    """Delays along a chain of stages, traced from each output edge to its cause.

    chain lists edge times from the output back to the input, one array a
    node. Each output edge is followed back through the latest edge of the
    next node before it. Returns one array of delays a stage, in the order of
    chain, for the output edges that could be traced to the input.
    """
    if len(chain) < 2:
        raise MeasurementError("a chain needs at least two nodes")
    chain = [np.sort(np.asarray(edges, dtype=float)) for edges in chain]
    traces = []
    for edge in chain[0]:
        trace = [edge]
        for earlier in chain[1:]:
            before = earlier[earlier < trace[-1]]
            if len(before) == 0:
                break
            trace.append(before[-1])
        if len(trace) == len(chain):
            traces.append(trace)
    if len(traces) < 2:
        raise MeasurementError(f"{len(traces)} output edges traced back to the input")
    traces = np.asarray(traces)
    return [traces[:, index] - traces[:, index + 1] for index in range(len(chain) - 1)]


def kick_shares(lag, count):
    """Share of the R1 kick that lands in each of count reference periods after its pulse,
    where the filter's pole has time constant lag, in reference periods."""
    if not lag > 0:
        raise MeasurementError(f"the filter's time constant must be positive, not {lag!r}")
    edges = np.exp(-np.arange(count + 1) / lag)
    return edges[:-1] - edges[1:]


def proportional_gain(offsets, lag, ki):
    """Proportional gain and oscillator drift of a sampled loop, fitted to its edge offsets
    with the integral gain ki given.

    offsets are fb - ref edge offsets, one a reference cycle. The pump
    pulse at offset o(i) shortens every later fb period by ki o(i) (charge on
    C1) and moves the fb edges by kp o(i) in all, through the kick over R1,
    which reaches the oscillator through the filter's pole and so spreads
    over the next periods by kick_shares(lag). A free-running frequency that
    moves steadily changes each period by the same drift, so the period
    change d(k) = o(k+1) - o(k) is

        d0 + drift k - ki sum(o(i)) - kp sum(w(k - i) o(i)),  i = 0 .. k

    and d0, drift and kp are fitted. Over ten cycles ki can't be told from
    the drift, so it is taken from the charge that C1 gathers. Returns
    (kp, drift), drift in the units of offsets.
    """
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < 6 or not np.all(np.isfinite(offsets)):
        raise MeasurementError(f"{len(offsets)} offsets, at least six finite ones needed "
                               "for the gain and the drift")
    count = len(offsets) - 1
    shares = kick_shares(lag, count)
    steps = np.arange(count)
    kicked = np.array([np.dot(shares[:k + 1][::-1], offsets[:k + 1]) for k in steps])
    charged = np.cumsum(offsets[:count])
    change = np.diff(offsets) + ki * charged
    causes = np.column_stack([np.ones(count), steps, -kicked])
    if np.linalg.matrix_rank(causes) < 3:
        raise MeasurementError("the offsets do not vary enough to separate the gain "
                               "from the drift")
    (_, drift, kp), *_ = np.linalg.lstsq(causes, change, rcond=None)
    return float(kp), float(drift)


# ------------------------------------------------------------------------------
# Deviation
# ------------------------------------------------------------------------------

def worst_deviation(values, centre=0.0):
    """Largest magnitude of values - centre, whichever its sign or position."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to take a worst deviation of")
    return float(np.max(np.abs(values - centre)))


# ------------------------------------------------------------------------------
# Tuning curve
# ------------------------------------------------------------------------------

def fit_quadratic(points, centre):
    """f(v) = f0 + kv (v - centre) + k2 (v - centre)^2 through exactly three (v, f) points."""
    if len(points) != 3:
        raise MeasurementError(f"{len(points)} tuning points, three needed")
    volts = np.array([p[0] for p in points], dtype=float)
    freqs = np.array([p[1] for p in points], dtype=float)
    if len(set(volts)) != 3 or not np.all(np.isfinite(freqs)):
        raise MeasurementError("tuning points repeat a voltage or hold a non-finite frequency")
    k2, kv, f0 = np.polyfit(volts - centre, freqs, 2)
    return float(f0), float(kv), float(k2)


def solve_quadratic(f0, kv, k2, centre, target, low, high):
    """The control voltage in [low, high] at which the fitted curve reaches target."""
    roots = np.roots([k2, kv, f0 - target]) if abs(k2) > 0 else np.array([(target - f0) / kv])
    inside = [r.real + centre for r in np.atleast_1d(roots)
              if abs(r.imag) < 1e-12 and low <= r.real + centre <= high]
    if len(inside) != 1:
        raise MeasurementError(f"{len(inside)} control voltages reach {target:g} Hz in [{low}, {high}] V")
    return inside[0]


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def average(time, values, start, stop):
    """Time-weighted mean of values over the samples inside [start, stop]."""
    time, values = window(time, values, start, stop)
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def mean_power(time, current, volts, start, stop):
    """Mean power (W) drawn by a supply of volts whose source current is current (ngspice sign)."""
    return -volts * average(time, current, start, stop)


# ------------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------------

def run_statistics(log_text):
    """Accepted time points and analysis seconds from 'rusage all' in an ngspice log."""
    points = seconds = None
    for line in log_text.splitlines():
        if line.strip().startswith("Accepted timepoints"):
            points = int(line.split("=")[1])
        elif line.strip().startswith("Transient analysis time"):
            seconds = float(line.split("=")[1])
    if points is None or seconds is None or not math.isfinite(seconds):
        raise MeasurementError("no transient statistics in the ngspice log")
    return points, seconds
