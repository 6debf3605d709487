import numpy as np

EDGES = ("rise", "fall")


# INPUT CHECKS

def _series(name, values, minimum=1):
    """Return values as a finite 1-D float array of at least minimum points."""
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name}: expected real numbers, got dtype {array.dtype}")
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} points, at least {minimum} needed")
    array = array.astype(float)
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name}: non-finite value at index {bad[0]}")
    return array


def _scalar(name, value, positive=False):
    """Return value as a finite float, optionally above zero."""
    array = np.asarray(value)
    if array.ndim != 0 or array.dtype.kind not in "iuf":
        raise ValueError(f"{name}: expected a real scalar, got {value!r}")
    number = float(array)
    if not np.isfinite(number):
        raise ValueError(f"{name}: non-finite value {number}")
    if positive and number <= 0:
        raise ValueError(f"{name}: must be above zero, got {number:g}")
    return number


def _time(time):
    """Return time as a checked array that never steps back and has a nonzero span."""
    time = _series("time", time, minimum=2)
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise ValueError(f"time: steps back at index {backwards[0] + 1}")
    if not time[-1] > time[0]:
        raise ValueError("time: zero span")
    return time


def _waveform(time, values):
    """Return checked time and values arrays of one shape."""
    time = _time(time)
    values = _series("values", values)
    if values.shape != time.shape:
        raise ValueError(f"values: shape {values.shape} differs from time {time.shape}")
    return time, values


def _edges(name, edges, minimum):
    """Return edge times as a checked, strictly increasing array."""
    edges = _series(name, edges, minimum)
    repeated = np.flatnonzero(np.diff(edges) <= 0)
    if repeated.size:
        raise ValueError(f"{name}: not increasing at index {repeated[0] + 1}")
    return edges


# WRAPPING

def _wrap_half(delta, period):
    """Return delta wrapped into (-period/2, period/2]."""
    offset = np.mod(period / 2 - delta, period)
    # np.mod rounds a tiny negative argument up to the period itself, which
    # would land on -period/2, so fold that case back to zero.
    offset = np.where(offset >= period, 0.0, offset)
    return period / 2 - offset


def _wrap_full(delta, period):
    """Return delta wrapped into [0, period)."""
    offset = np.mod(delta, period)
    return np.where(offset >= period, 0.0, offset)


# CROSSINGS

def _crossing(time, values, level, edge):
    """Return the sample index before each crossing and the interpolated crossing times."""
    if not isinstance(edge, str) or edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, values = _waveform(time, values)
    level = _scalar("level", level)

    # A sample exactly on the level counts as high.
    high = values >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    if index.size == 0:
        raise ValueError(f"no {edge} crossing of level {level:g}")

    before = values[index]
    fraction = (level - before) / (values[index + 1] - before)
    return index, time[index] + fraction * (time[index + 1] - time[index])


def crossings(time, values, level, edge):
    """Return the times at which values crosses level on edge ("rise" or "fall"), by linear interpolation."""
    return _crossing(time, values, level, edge)[1]


# PERIOD AND JITTER

def periods(edge_times):
    """Return the differences between successive edge times."""
    return np.diff(_edges("edge_times", edge_times, minimum=2))


def period_jitter_pp(edge_times):
    """Return the peak-to-peak period jitter, the longest period less the shortest."""
    spans = np.diff(_edges("edge_times", edge_times, minimum=3))
    return float(spans.max() - spans.min())


def edge_errors(edge_times, period, start, stop):
    """Return the count of missing and extra edges against a clock of the given period over [start, stop].

    Each gap between edges counts |round(gap / period) - 1|, so a gap of two periods is one missing
    edge and a runt half a period after an edge is one extra. The gaps from start to the first edge
    and from the last edge to stop count the edges missing at either end.
    """
    period = _scalar("period", period, positive=True)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if not start < stop:
        raise ValueError(f"edge_errors: window [{start:g}, {stop:g}] is empty")
    edges = np.asarray(edge_times, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        return int(round((stop - start) / period))
    gaps = np.diff(edges)
    inside = int(np.sum(np.abs(np.round(gaps / period) - 1)))
    ends = int(np.floor((edges[0] - start) / period) + np.floor((stop - edges[-1]) / period))
    return inside + ends


# DUTY

def duty(time, values, level):
    """Return the mean over whole cycles (rise to next rise) of high time divided by period."""
    rise_index, rises = _crossing(time, values, level, "rise")
    if rises.size < 3:
        raise ValueError(f"duty: {rises.size} rising edges, two whole cycles need 3")
    fall_index, falls = _crossing(time, values, level, "fall")

    falls = falls[fall_index > rise_index[0]][: rises.size - 1]
    return float(np.mean((falls - rises[:-1]) / np.diff(rises)))


def pulse_widths(time, values, level, start, stop):
    """Return the high times and the low times lying wholly inside [start, stop], as two arrays.

    A glitch that never crosses level is no pulse here, since no edge reaches the load.
    """
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if not start < stop:
        raise ValueError(f"pulse_widths: window [{start:g}, {stop:g}] is empty")
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")

    edges = np.concatenate((rises, falls))
    rising = np.concatenate((np.ones(rises.size, bool), np.zeros(falls.size, bool)))
    order = np.argsort(edges, kind="stable")
    edges, rising = edges[order], rising[order]
    inside = (edges >= start) & (edges <= stop)
    edges, rising = edges[inside], rising[inside]
    widths = np.diff(edges)
    return widths[rising[:-1]], widths[~rising[:-1]]


def least_pulse(time, values, level, period, start, stop):
    """Return the shortest high or low time lying wholly inside [start, stop], as a share of the period."""
    period = _scalar("period", period, positive=True)
    high, low = pulse_widths(time, values, level, start, stop)
    if not high.size or not low.size:
        raise ValueError(f"least_pulse: {high.size} high and {low.size} low pulses inside the window, one of each needed")
    return float(min(high.min(), low.min()) / period)


# SKEW AND PHASE

def skew(times_a, times_b, period):
    """Return, for each edge of a, the time to the nearest edge of b (positive when b is later), wrapped to (-period/2, period/2]."""
    a = _edges("times_a", times_a, minimum=1)
    b = _edges("times_b", times_b, minimum=1)
    period = _scalar("period", period, positive=True)

    after = np.searchsorted(b, a)
    later = b[np.minimum(after, b.size - 1)]
    earlier = b[np.maximum(after - 1, 0)]
    nearest = np.where(np.abs(later - a) <= np.abs(a - earlier), later, earlier)
    return _wrap_half(nearest - a, period)


def phase_shift(ref_edges, out_edges, period):
    """Return the mean delay of out edges after ref edges, wrapped to [0, period)."""
    delays = skew(ref_edges, out_edges, period)
    period = float(period)

    # Average about the first delay rather than the wrapped values, so that
    # delays on both sides of a period boundary do not average to half a period.
    deviation = _wrap_half(delays - delays[0], period)
    spread = np.ptp(deviation)
    if spread > period / 4:
        raise ValueError(f"phase_shift: delays spread over {spread:g}, more than a quarter period, so out is not at a fixed phase")
    return float(_wrap_full(delays[0] + np.mean(deviation), period))


def shift_error(shift0, shift1, period, fraction):
    """Return |((shift1 - shift0) mod period) - fraction * period|."""
    shift0 = _scalar("shift0", shift0)
    shift1 = _scalar("shift1", shift1)
    period = _scalar("period", period, positive=True)
    fraction = _scalar("fraction", fraction)
    if not 0 <= fraction < 1:
        raise ValueError(f"fraction: must be in [0, 1), got {fraction:g}")
    step = float(_wrap_full(shift1 - shift0, period))
    return abs(step - fraction * period)


# POWER

def _value_at(time, values, instant, side):
    """Return the linear interpolation at instant, taking the left or right limit at a repeated time."""
    end = np.searchsorted(time, instant, side=side)
    start = end - 1
    slope = (values[end] - values[start]) / (time[end] - time[start])
    return values[start] + slope * (instant - time[start])


def average_power(time, current, vdd, t0, t1):
    """Return vdd times the time average of -current over [t0, t1], by trapezoids on the given time points."""
    time, current = _waveform(time, current)
    vdd = _scalar("vdd", vdd, positive=True)
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if not time[0] <= t0 < t1 <= time[-1]:
        raise ValueError(f"window [{t0:g}, {t1:g}] is empty or outside the data [{time[0]:g}, {time[-1]:g}]")

    inside = (time > t0) & (time < t1)
    points = np.concatenate(([t0], time[inside], [t1]))
    samples = np.concatenate(([_value_at(time, current, t0, "right")], current[inside], [_value_at(time, current, t1, "left")]))
    charge = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return float(-vdd * charge / (t1 - t0))


# WORST CASE

def worst(values, key=abs):
    """Return the element of values with the largest key, taking the larger value on a tie so order never matters."""
    array = _series("values", values)
    scores = np.array([key(value) for value in array], dtype=float)
    bad = np.flatnonzero(~np.isfinite(scores))
    if bad.size:
        raise ValueError(f"worst: key gives a non-finite score at index {bad[0]}")
    return float(array[scores == scores.max()].max())


# DELAY LINES

def path_delay(source_edges, path_edges):
    """Return a path's delay from its source, pairing its n-th edge with the source's n-th edge.

    The path must start at rest, so that its first edge comes from the source's first one. The
    delay is taken on the last pair, and may be longer than a period.
    """
    source = _edges("source_edges", source_edges, minimum=1)
    path = _edges("path_edges", path_edges, minimum=1)
    if path.size > source.size:
        raise ValueError(f"path_edges: {path.size} edges from {source.size} source edges")
    delays = path - source[:path.size]
    if np.any(delays <= 0):
        raise ValueError(f"path_edges: edge {int(np.argmax(delays <= 0))} comes before its source edge")
    return float(delays[-1])


def chain_delays(reference_edges, tap_edges):
    """Return the delay of each tap of a chain from the reference, timing each cell on its last edge."""
    previous = _edges("reference_edges", reference_edges, minimum=1)
    delays = [0.0]
    for index, edges in enumerate(tap_edges, 1):
        current = _edges(f"tap_edges[{index}]", edges, minimum=1)
        cause = previous[previous < current[-1]]
        if not cause.size:
            raise ValueError(f"tap {index}: its last edge comes before any edge of the tap before it")
        delays.append(delays[-1] + float(current[-1] - cause[-1]))
        previous = current
    return np.array(delays)
