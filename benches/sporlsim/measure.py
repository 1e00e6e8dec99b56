"""Edge and frequency measurements on sampled waveforms."""

import numpy


class MeasureError(ValueError):
    pass


def _pair(first, second, what, one, unit):
    """Two finite vectors of one length and at least two entries."""
    first = numpy.asarray(first, dtype=float)
    second = numpy.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape:
        raise MeasureError(f"the {what} must be vectors of one length")
    if first.size < 2:
        raise MeasureError(f"a {one} needs at least two {unit}")
    if not (numpy.all(numpy.isfinite(first)) and numpy.all(numpy.isfinite(second))):
        raise MeasureError(f"a {one} holds a value that is not a number")
    return first, second


def _arrays(time, value):
    time, value = _pair(time, value, "waveforms", "waveform", "samples")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge '{edge}'")
    time, value = _arrays(time, value)
    above = value > level
    change = numpy.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=0.0, edge="rise"):
    """Mean frequency from the first to the last crossing after start; needs two whole periods."""
    edges = crossings(time, value, level, edge)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} {edge} crossings of {level} after {start}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def differential(time, plus, minus, start=0.0):
    """Frequency of plus - minus, from its rising zero crossings."""
    time, plus = _arrays(time, plus)
    _, minus = _arrays(time, minus)
    return frequency(time, plus - minus, 0.0, start)


def edge_offsets(reference, feedback):
    """Offset t(fb) - t(ref) for each reference edge, against the nearest feedback edge.

    Positive means the feedback edge comes after the reference edge (fb lags)."""
    reference = numpy.asarray(reference, dtype=float)
    feedback = numpy.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to pair")
    index = numpy.searchsorted(feedback, reference)
    before = feedback[numpy.clip(index - 1, 0, feedback.size - 1)]
    after = feedback[numpy.clip(index, 0, feedback.size - 1)]
    nearest = numpy.where(numpy.abs(after - reference) < numpy.abs(before - reference), after, before)
    return nearest - reference


def trajectory_error(measured, modelled):
    """Largest difference of two phase-error trajectories, cycle by cycle, as a share of the step,
    which is the model's first value. Both are taken about their settled value."""
    measured, modelled = _pair(measured, modelled, "trajectories", "trajectory", "cycles")
    if modelled[0] == 0:
        raise MeasureError("the step is zero")
    return float(numpy.max(numpy.abs(measured - modelled)) / abs(modelled[0]))


def settled(offsets, count, band):
    """True when the last count offsets lie within band of their own mean."""
    offsets = numpy.asarray(offsets, dtype=float)
    if offsets.size < count:
        raise MeasureError(f"{offsets.size} cycles, {count} needed")
    tail = offsets[-count:]
    return bool(numpy.all(numpy.abs(tail - tail.mean()) <= band))


def worst(values, key=abs):
    """The value of largest key, first of equals; fails on an empty set."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a worst from")
    best = values[0]
    for value in values[1:]:
        if key(value) > key(best):
            best = value
    return best


def mean_power(time, current, volts, start, stop):
    """Mean power of a supply drawing current (positive out of the source) at volts over [start, stop]."""
    time, current = _arrays(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start}..{stop} is outside the run {time[0]}..{time[-1]}")
    inside = (time >= start) & (time <= stop)
    t = numpy.concatenate(([start], time[inside], [stop]))
    i = numpy.interp(t, time, current)
    return volts * numpy.trapezoid(i, t) / (stop - start)


def drift(offsets, count):
    """Change of the least-squares line through the last count offsets over those cycles."""
    offsets = numpy.asarray(offsets, dtype=float)
    if count < 2 or offsets.size < count:
        raise MeasureError(f"{offsets.size} cycles, {count} needed for a drift")
    tail = offsets[-count:]
    if not numpy.all(numpy.isfinite(tail)):
        raise MeasureError("an offset is not a number")
    slope = numpy.polyfit(numpy.arange(count), tail, 1)[0]
    return float(slope * (count - 1))


def window_charges(time, current, starts, stops):
    """Integral of current over each [start, stop] window, trapezoidal on the samples."""
    time, current = _arrays(time, current)
    starts = numpy.asarray(starts, dtype=float)
    stops = numpy.asarray(stops, dtype=float)
    if starts.shape != stops.shape or numpy.any(stops <= starts):
        raise MeasureError("each window must end after it starts")
    if starts.size and (starts.min() < time[0] or stops.max() > time[-1]):
        raise MeasureError("a window lies outside the run")
    total = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (current[1:] + current[:-1]) / 2)))
    return numpy.interp(stops, time, total) - numpy.interp(starts, time, total)


def line(x, y, least_spread):
    """Least-squares slope and intercept of y against x; x must spread over least_spread at least."""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise MeasureError("a slope needs three or more pairs")
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
        raise MeasureError("a value is not a number")
    if numpy.ptp(x) < least_spread:
        raise MeasureError(f"x spreads over {numpy.ptp(x):.3g}, {least_spread:.3g} needed")
    slope, intercept = numpy.polyfit(x, y, 1)
    return float(slope), float(intercept)
