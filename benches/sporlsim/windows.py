"""Runs that hold one setting in each of a row of time windows, and the frequency in each."""

import numpy

from . import measure

# SETTLE lets the control lines and the ring follow a change, then MEASURE is read.
START = 2e-9
SETTLE = 1e-9
MEASURE = 2e-9
WINDOW = SETTLE + MEASURE
EDGE = 50e-12  # about 10 to 90 %


def level(values, scale=1.0):
    """B-source expression for a level held through each window and moved at the window's start.

    The moves are tanh edges of about EDGE, not PWL corners: a breakpoint cuts the time step to
    almost nothing, and an HBT's thermal node then turns to NaN (seen in outbuf at tt)."""
    if not values:
        raise measure.MeasureError("no window to hold a level in")
    terms = [f"{values[0] * scale:.6g}"]
    for index in range(1, len(values)):
        change = (values[index] - values[index - 1]) * scale
        if change:
            middle = START + index * WINDOW + EDGE / 2
            terms.append(f"{change:.6g}*0.5*(1+tanh((time-{middle:.5e})/{EDGE / 3:.3e}))")
    return "V = " + " + ".join(terms)


def offset(values, amount, delay):
    """B-source terms adding amount while a window's value is set, from delay into the window.

    A supply step laid on the band inputs this way leaves the band edges themselves alone, so the
    charge that a switch leaves on its capacitor's floating plate is the same in the runs compared."""
    terms = []
    for index, value in enumerate(values):
        if not value:
            continue
        if index:
            rise = START + index * WINDOW + delay
            terms.append(f"{value * amount:.6g}*0.5*(1+tanh((time-{rise:.5e})/{EDGE / 3:.3e}))")
        else:
            terms.append(f"{value * amount:.6g}")
        if index + 1 < len(values):
            fall = START + (index + 1) * WINDOW - EDGE
            terms.append(f"{-value * amount:.6g}*0.5*(1+tanh((time-{fall:.5e})/{EDGE / 3:.3e}))")
    return " + ".join(terms) if terms else "0"


def stop_time(count):
    """End of a run of count windows, a little past the last so ngspice does not stop on a breakpoint."""
    return START + count * WINDOW + 23e-12


def span(index):
    """Interval read in window index; the first window has no change to settle from."""
    if index < 0:
        raise measure.MeasureError(f"window {index} does not exist")
    start = START + index * WINDOW + (SETTLE if index else 0.0)
    return start, START + (index + 1) * WINDOW


def frequencies(time, plus, minus, count):
    """Frequency of plus - minus in each of count windows."""
    time = numpy.asarray(time, dtype=float)
    if time.size == 0 or time[-1] < START + count * WINDOW:
        raise measure.MeasureError(f"the run stops before the end of window {count - 1}")
    found = []
    for index in range(count):
        start, stop = span(index)
        inside = (time >= start - 10e-12) & (time <= stop + 10e-12)
        try:
            found.append(measure.differential(time[inside], numpy.asarray(plus)[inside],
                                              numpy.asarray(minus)[inside], start=start))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"window {index}: {error}") from error
    return found
