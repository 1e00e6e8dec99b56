import math

import numpy

from . import decks  # noqa: F401  (puts sporlsim on the path)
from sporlsim import measure  # noqa: E402

HARMONICS = 6


class NoiseError(ValueError):
    pass


# IMPULSE SENSITIVITY
def kick_schedule(first, period, phases, spacing):
    """Kick times and signs: each phase in turn kicked with +q and then -q, spacing periods apart.

    A pair at one phase cancels any error in the period that the shifts are read against."""
    if phases < 1 or spacing < 2 or spacing != int(spacing):
        raise NoiseError("need at least one phase and a whole number of periods, two or more, between kicks")
    times, signs = [], []
    for index in range(2 * phases):
        slot = index // 2
        times.append(first + (index * spacing + slot / phases) * period)
        signs.append(1 if index % 2 == 0 else -1)
    return numpy.array(times), numpy.array(signs)


def _offset(edges, period, anchor):
    """Mean of each edge's distance from the grid anchor + n * period."""
    n = numpy.round((edges - anchor) / period)
    return float(numpy.mean(edges - anchor - n * period))


def kick_shifts(rising, falling, kicks, period, settle):
    """Phase (0..1 from the last rising edge) and timing shift of every kick.

    The shift of kick k is the offset of the edges from settle after kick k up to kick k + 1,
    against the offset of those before kick k, each read on a grid of the given period. Rising and
    falling edges are read apart, so that an unequal duty cycle does not bias the shift."""
    rising = numpy.asarray(rising, dtype=float)
    falling = numpy.asarray(falling, dtype=float)
    kicks = numpy.asarray(kicks, dtype=float)
    if kicks.size < 2 or numpy.any(numpy.diff(kicks) <= 0):
        raise NoiseError("kicks must be at least two, in rising order")
    if period <= 0 or settle <= 0:
        raise NoiseError("period and settle must be positive")
    length = float(numpy.min(numpy.diff(kicks))) - settle
    if length <= 0:
        raise NoiseError("the kicks are closer than the settling time")

    def window(edges, index):
        start = kicks[index - 1] + settle if index > 0 else kicks[0] - length
        stop = kicks[index] if index < kicks.size else start + length
        chosen = edges[(edges >= start) & (edges < stop)]
        if chosen.size == 0:
            raise NoiseError(f"no edge in the window after kick {index}")
        return chosen

    phases, shifts = [], []
    for index, kick in enumerate(kicks):
        shift = []
        for edges in (rising, falling):
            before = window(edges, index)
            anchor = before[-1]
            shift.append(_offset(window(edges, index + 1), period, anchor) - _offset(before, period, anchor))
        shifts.append(numpy.mean(shift))
        last = rising[rising <= kick]
        if last.size == 0:
            raise NoiseError(f"kick {index} comes before the first rising edge")
        phases.append(((kick - last[-1]) / period) % 1.0)
    return numpy.array(phases), numpy.array(shifts)


def pair_isf(phases, shifts, signs, charge):
    """h(phase) in s/C from +q/-q pairs, and the mean of each pair (bias and second order)."""
    phases, shifts, signs = (numpy.asarray(array, dtype=float) for array in (phases, shifts, signs))
    if not (phases.size == shifts.size == signs.size) or phases.size % 2:
        raise NoiseError("kicks must come in +q/-q pairs")
    if charge <= 0:
        raise NoiseError("the kick charge must be positive")
    plus, minus = slice(0, None, 2), slice(1, None, 2)
    if not (numpy.all(signs[plus] > 0) and numpy.all(signs[minus] < 0)):
        raise NoiseError("each pair must be +q then -q")
    centre = numpy.angle(numpy.exp(2j * math.pi * phases[plus]) + numpy.exp(2j * math.pi * phases[minus]))
    centre = (centre / (2 * math.pi)) % 1.0
    isf = (shifts[plus] - shifts[minus]) / (2 * charge)
    bias = (shifts[plus] + shifts[minus]) / 2
    order = numpy.argsort(centre)
    return centre[order], isf[order], bias[order]


def fourier(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier coefficients (c0, a1, b1, ...) of a periodic function of phase."""
    phases = numpy.asarray(phases, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if phases.size < 2 * harmonics + 1:
        raise NoiseError(f"{phases.size} points cannot carry {harmonics} harmonics")
    columns = [numpy.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [numpy.cos(2 * math.pi * k * phases), numpy.sin(2 * math.pi * k * phases)]
    coefficients, *_ = numpy.linalg.lstsq(numpy.array(columns).T, values, rcond=None)
    return coefficients


def evaluate(coefficients, phases):
    phases = numpy.asarray(phases, dtype=float)
    total = numpy.full_like(phases, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        total += coefficients[2 * k - 1] * numpy.cos(2 * math.pi * k * phases)
        total += coefficients[2 * k] * numpy.sin(2 * math.pi * k * phases)
    return total


def delay(reference, other, period, time):
    """Delay d (0..period) for which other(t) best matches reference(t - d), on a fine grid."""
    time = numpy.asarray(time, dtype=float)
    grid = numpy.linspace(time[0] + period, time[-1], 400)
    candidates = numpy.linspace(0, period, 721)[:-1]
    target = numpy.interp(grid, time, other)
    errors = [numpy.mean((numpy.interp(grid - d, time, reference) - target) ** 2) for d in candidates]
    return float(candidates[int(numpy.argmin(errors))])


def ring_isf(time, waves, kicks, signs, charge, period, settle):
    """Fourier coefficients of op0's impulse sensitivity (s/C) against the phase of op0 - on0,
    with the measured points and each output's delay behind op0."""
    diff = waves["op0"] - waves["on0"]
    rising = measure.crossings(time, diff, 0.0, "rise")
    falling = measure.crossings(time, diff, 0.0, "fall")
    before = rising[(rising < kicks[0]) & (rising > kicks[0] - 4.5 * period)]
    if before.size < 3:
        raise NoiseError("fewer than three periods before the first kick")
    measured = float(numpy.mean(numpy.diff(before)))
    phases, shifts = kick_shifts(rising, falling, kicks, measured, settle * measured)
    centre, isf, bias = pair_isf(phases, shifts, signs, charge)
    harmonics = min(HARMONICS, (centre.size - 1) // 2)
    quiet = (time > kicks[0] - 4 * measured) & (time < kicks[0])
    delays = {node: delay(waves["op0"][quiet], waves[node][quiet], measured, time[quiet])
              for node in waves if node.startswith(("op", "on"))}
    anchor = before[-1]
    return {"coefficients": fourier(centre, isf, harmonics), "phases": centre, "isf": isf,
            "bias": bias, "delays": delays, "period": measured, "anchor": anchor}


def bias_points(time, waves, isf, count, nodes):
    """Node voltages and each node's weight (s/C) at count phases of one cycle before the kicks."""
    period, anchor = isf["period"], isf["anchor"]
    points, weights = [], []
    for index in range(count):
        phase = index / count
        at = anchor + phase * period
        points.append({node: float(numpy.interp(at, time, waves[node])) for node in nodes})
        # A kick into a node that runs d behind op0 acts as a kick into op0 d earlier, so its
        # sensitivity at this phase is op0's at the phase less d. on0 runs half a period behind
        # op0 and carries the opposite swing, which delay() finds as d = T/2 with the same sign.
        weights.append({node: float(evaluate(isf["coefficients"], [phase - isf["delays"][node] / period])[0])
                        for node in nodes})
    return points, weights


# PHASE NOISE IN THE LOOP
# The reference is not part of the IP and the specification gives none. We assume a 100 MHz
# crystal oscillator with a flat -150 dBc/Hz from 10 kHz up, a common figure for such parts.
REFERENCE_HZ = 100e6
REFERENCE_DBC_HZ = -150.0
JITTER_START, JITTER_STOP = 1e4, 5e7


def timing_psd_from_phase(dbc_hz, carrier_hz):
    """Timing-error PSD (s²/Hz) of an oscillator with single-sideband phase noise dbc_hz."""
    return 2 * 10 ** (dbc_hz / 10) / (2 * math.pi * carrier_hz) ** 2


def sources(f_hz, loop, noise, reference=True):
    """Output timing-error PSD (s²/Hz) of each source in the closed loop.

    noise holds, on the grid f_hz: ring_rate (1/Hz, the ISF-weighted spectrum averaged over the
    cycle), ring_bias (A²/Hz into the ring's bias input) with bias_hz_a (the ring's Hz per A of
    bias), and lines_idle and lines_on (V²/Hz of vd, pump idle and closed) with duty, the share of
    a cycle for which the pump is closed."""
    from . import linear

    f_hz = numpy.asarray(f_hz, dtype=float)
    h = linear.closed_loop(f_hz, loop)
    high = numpy.abs(1 - h) ** 2
    w2 = (2 * math.pi * f_hz) ** 2
    f0 = loop["f0_hz"]
    lines = (1 - noise["duty"]) * numpy.asarray(noise["lines_idle"]) + noise["duty"] * numpy.asarray(noise["lines_on"])
    found = {
        "ring": numpy.asarray(noise["ring_rate"]) / w2 * high,
        "bgr (ring bias)": numpy.asarray(noise["ring_bias"]) * (noise["bias_hz_a"] / f0) ** 2 / w2 * high,
        "pump and filter": lines * (loop["kvco_hz_v"] / f0) ** 2 / w2 * high,
    }
    if reference:
        found["reference"] = numpy.full_like(f_hz, timing_psd_from_phase(REFERENCE_DBC_HZ, REFERENCE_HZ)) * numpy.abs(h) ** 2
    return found


def integrate(f_hz, psd, start=JITTER_START, stop=JITTER_STOP):
    """rms of a PSD integrated from start to stop, interpolated on a log grid."""
    f_hz = numpy.asarray(f_hz, dtype=float)
    psd = numpy.asarray(psd, dtype=float)
    if f_hz[0] > start * (1 + 1e-9) or f_hz[-1] < stop * (1 - 1e-9):
        raise NoiseError(f"the spectrum covers {f_hz[0]:.3g} to {f_hz[-1]:.3g} Hz, not {start:g} to {stop:g}")
    if numpy.any(psd < 0) or not numpy.all(numpy.isfinite(psd)):
        raise NoiseError("a noise density is negative or not a number")
    grid = numpy.geomspace(start, stop, 2000)
    values = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(f_hz), numpy.log(numpy.maximum(psd, 1e-300))))
    return math.sqrt(numpy.trapezoid(values, grid))


def phase_noise_dbc(psd, carrier_hz):
    return 10 * numpy.log10(numpy.maximum((2 * math.pi * carrier_hz) ** 2 * numpy.asarray(psd) / 2, 1e-300))
