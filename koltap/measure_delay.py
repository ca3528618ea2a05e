import numpy


def sweep(x, y, name, least=3):
    """A rising one-dimensional x with a finite y of the same length, both as arrays."""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y)
    if x.ndim != 1 or y.ndim != 1 or len(x) != len(y):
        raise ValueError(f"{name}: the sweep and its values must be one-dimensional and of equal length")
    if len(x) < least:
        raise ValueError(f"{name}: fewer than {least} samples")
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
        raise ValueError(f"{name}: holds a value that is not finite")
    if numpy.any(numpy.diff(x) <= 0):
        raise ValueError(f"{name}: the sweep does not increase")
    return x, y


def _waveform(t, v, name):
    return sweep(t, numpy.asarray(v, dtype=float), name)


def crossings(t, v, level=0.0):
    """Rising and falling crossing times of a level, linearly interpolated."""
    t, v = _waveform(t, v, "crossings")
    above = v > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = v[index], v[index + 1]
    times = t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def _match(first, second, max_delay):
    # Pair every edge of the first tap with the next edge of the same direction at the second.
    # An isolated bit can close at the later tap, and its edges are then left out, so a few
    # missing edges are tolerated.
    after = numpy.searchsorted(second, first, side="right")
    found = after < len(second)
    lag = numpy.full(len(first), numpy.inf)
    lag[found] = second[after[found]] - first[found]
    kept = lag <= max_delay
    if numpy.count_nonzero(kept) < 0.9 * len(first):
        raise ValueError(f"more than a tenth of the edges reach the next tap later than {max_delay:.3g} s")
    if len(numpy.unique(after[kept])) != numpy.count_nonzero(kept):
        raise ValueError("two edges map onto one edge at the next tap")
    return lag[kept]


def tap_spacing(t, first, second, start, stop, max_delay):
    """Mean delay of the same data edges from one tap to the next.

    Edges of the first tap between start and stop are paired with the next edge of the same
    direction at the second tap. Returns (mean, rising mean, falling mean, edges)."""
    t, first = _waveform(t, first, "first tap")
    _, second = _waveform(t, second, "second tap")
    if not start < stop:
        raise ValueError("the window is empty")
    rise_a, fall_a = crossings(t, first)
    rise_b, fall_b = crossings(t, second)
    rise_a = rise_a[(rise_a >= start) & (rise_a <= stop)]
    fall_a = fall_a[(fall_a >= start) & (fall_a <= stop)]
    if len(rise_a) < 2 or len(fall_a) < 2:
        raise ValueError("fewer than two rising and two falling edges in the window")
    rise = _match(rise_a, rise_b, max_delay)
    fall = _match(fall_a, fall_b, max_delay)

    # An inverted second tap pairs each edge with the opposite data edge, which the
    # polarity check below catches before the spacing is trusted.
    lag = float(numpy.mean(numpy.concatenate([rise, fall])))
    window = (t >= start) & (t <= stop)
    shifted = numpy.interp(t[window] + lag, t, second)
    if numpy.dot(first[window] - first[window].mean(), shifted - shifted.mean()) <= 0:
        raise ValueError("the second tap does not follow the first with the same sign")
    return lag, float(rise.mean()), float(fall.mean()), len(rise) + len(fall)


def settle_time(t, v, band, final_window):
    """Last time at which v is outside final value +- band, the final value being the mean
    over the last final_window seconds."""
    t, v = _waveform(t, v, "settle")
    if band <= 0 or final_window <= 0:
        raise ValueError("band and window must be positive")
    tail = t >= t[-1] - final_window
    if numpy.count_nonzero(tail) < 3 or t[-1] - t[0] <= final_window:
        raise ValueError("the run is shorter than the final window")
    final = float(v[tail].mean())
    outside = numpy.nonzero(numpy.abs(v - final) > band)[0]
    if len(outside) == 0:
        return float(t[0]), final
    last = outside[-1]
    if t[last] >= t[-1] - final_window:
        raise ValueError("the value is still outside its band in the final window")
    return float(t[last + 1]), final


def ripple_pp(t, v, start, stop):
    """Peak-to-peak of v over a window after removing a straight-line drift."""
    t, v = _waveform(t, v, "ripple")
    window = (t >= start) & (t <= stop)
    if numpy.count_nonzero(window) < 3:
        raise ValueError("fewer than three samples in the ripple window")
    slope, offset = numpy.polyfit(t[window], v[window], 1)
    rest = v[window] - (slope * t[window] + offset)
    return float(rest.max() - rest.min())
