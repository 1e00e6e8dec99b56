"""Charge, ripple and spur figures of the pump pulsing in lock."""

import math

import numpy

from .measure import MeasureError, _arrays


def window_charge(time, current, start, stop):
    """Charge of current over [start, stop], trapezoidal, with the ends interpolated."""
    time, current = _arrays(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start}..{stop} is outside the run {time[0]}..{time[-1]}")
    inside = (time > start) & (time < stop)
    t = numpy.concatenate(([start], time[inside], [stop]))
    i = numpy.interp(t, time, current)
    return float(numpy.trapezoid(i, t))


def zero_offset(offsets, charges):
    """Offset at which the fitted line through (offset, charge) crosses zero, and its slope.

    The slope is the pump current and must be positive: a later fb edge leaves up on longer."""
    offsets = numpy.asarray(offsets, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape:
        raise MeasureError("offsets and charges must be vectors of one length")
    if numpy.unique(offsets).size < 2:
        raise MeasureError("a line needs two distinct offsets")
    if not (numpy.all(numpy.isfinite(offsets)) and numpy.all(numpy.isfinite(charges))):
        raise MeasureError("an offset or charge is not a number")
    slope, intercept = numpy.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasureError(f"charge falls as fb comes later (slope {slope:.3g} A)")
    return float(-intercept / slope), float(slope)


def fundamental(time, value, start, period, cycles=1):
    """Amplitude of the component at 1/period over whole cycles from start, after the straight
    line through the window's ends is taken out, so that a steady drift adds nothing."""
    time, value = _arrays(time, value)
    if period <= 0 or cycles < 1:
        raise MeasureError("period and cycle count must be positive")
    stop = start + cycles * period
    if not (time[0] <= start and stop <= time[-1]):
        raise MeasureError(f"window {start}..{stop} is outside the run {time[0]}..{time[-1]}")
    grid = numpy.linspace(start, stop, 64 * 1024 * cycles + 1)
    wave = numpy.interp(grid, time, value)
    wave = wave - (wave[0] + (wave[-1] - wave[0]) * (grid - start) / (stop - start))
    phase = 2 * math.pi * (grid - start) / period
    span = stop - start
    real = 2 / span * numpy.trapezoid(wave * numpy.cos(phase), grid)
    imag = 2 / span * numpy.trapezoid(wave * numpy.sin(phase), grid)
    return float(math.hypot(real, imag))


def spur_dbc(kvco, ripple, reference):
    """Reference spur of a sinusoidal control ripple of amplitude ripple (V) on a gain kvco (Hz/V):
    beta = kvco * ripple / reference, and the sideband is 20 log10(beta / 2)."""
    if kvco <= 0 or reference <= 0:
        raise MeasureError("Kvco and the reference frequency must be positive")
    if not ripple > 0:
        raise MeasureError(f"ripple {ripple} V is not positive")
    return 20 * math.log10(kvco * ripple / reference / 2)
