import math

import numpy

RATIOS = {0: 24, 1: 28, 2: 32}
COUNT_CYCLES = 128
COUNT_ERRORS = ((0, 0), (1, -1), (-1, 1))
GAIN_EDGES = (0.83, 1.17)
NEAR_LOCK_S = 20.5e-12


class LinearError(ValueError):
    pass


# RING
def ring_curve(params, band):
    vd = numpy.array(params["ring"]["vd_v"], dtype=float)
    return vd, numpy.array(params["ring"]["f_hz"][band], dtype=float)


def quadratic_at(vd, f_hz, point):
    """Frequency and slope of the quadratic through the three points nearest point."""
    nearest = numpy.sort(numpy.argsort(numpy.abs(vd - point))[:3])
    a, b, c = numpy.polyfit(vd[nearest], f_hz[nearest], 2)
    return a * point * point + b * point + c, 2 * a * point + b


def lock_vd(vd, f_hz, target):
    """vd at which the band meets target, by Newton on the local quadratic, or None outside it."""
    reach = (vd[0] - 0.1, vd[-1] + 0.1)
    point = float(numpy.interp(target, f_hz, vd))
    for _ in range(20):
        frequency, slope = quadratic_at(vd, f_hz, point)
        if slope <= 0:
            return None
        step = (target - frequency) / slope
        point += step
        if abs(step) < 1e-9:
            break
    return point if reach[0] <= point <= reach[1] else None


def search_band(params, target):
    """The band whose frequency at vd = 0 is nearest target, the lower on a tie, as the search keeps it."""
    zero = params["ring"]["vd_v"].index(min(params["ring"]["vd_v"], key=abs))
    rows = params["ring"]["f_hz"]
    measured = [band for band in range(len(rows)) if rows[band] is not None]
    return min(measured, key=lambda band: (abs(rows[band][zero] - target), band))


def counts(params, band, msel, error=(0, 0)):
    """The ÷4 clock counted over 128 reference cycles at vd = +dV and -dV, plus a count error."""
    vd, f_hz = ring_curve(params, band)
    delta = params["preset"]["delta_v"]
    window = COUNT_CYCLES / params["fref_hz"]
    plus = math.floor(quadratic_at(vd, f_hz, delta)[0] / 4 * window)
    minus = math.floor(quadratic_at(vd, f_hz, -delta)[0] / 4 * window)
    return plus + error[0], minus + error[1]


# LOOP
def half_circuit(s, r_ohm, c1_f, c2_f):
    return 1 / (s * c2_f + 1 / (r_ohm + 1 / (s * c1_f)))


def open_loop(f_hz, loop):
    """G(j2πf) = 2·Icp·Z·Kvco/(s·N)·exp(-sT/2)/(1 + s·τ)·exp(-s·t_fb)."""
    s = 2j * math.pi * numpy.asarray(f_hz, dtype=float)
    z = half_circuit(s, loop["r_ohm"], loop["c1_f"], loop["c2_f"])
    return (2 * loop["icp_a"] * z * loop["kvco_hz_v"] / (s * loop["ratio"])
            * numpy.exp(-s * loop["period_s"] / 2) / (1 + s * loop["pump_delay_s"])
            * numpy.exp(-s * loop["fb_delay_s"]))


def closed_loop(f_hz, loop):
    g = open_loop(f_hz, loop)
    return g / (1 + g)


def _bisect(function, low, high, count=60):
    f_low = function(low)
    for _ in range(count):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (f_low > 0):
            low, f_low = middle, function(middle)
        else:
            high = middle
    return math.sqrt(low * high)


def bandwidth(loop, low=1e3, high=1e9, points=2000):
    """Closed-loop -3 dB frequency: the last fall of |H| through 1/sqrt(2)."""
    grid = numpy.geomspace(low, high, points)
    level = numpy.abs(closed_loop(grid, loop)) - 1 / math.sqrt(2)
    above = numpy.nonzero(level > 0)[0]
    if above.size == 0 or above[-1] + 1 >= grid.size:
        raise LinearError("the closed loop has no -3 dB point in range")
    index = above[-1]
    return _bisect(lambda f: abs(closed_loop(f, loop)) - 1 / math.sqrt(2), grid[index], grid[index + 1])


def phase_margin(loop, low=1e3, high=1e9, points=2000):
    """180° plus the phase of G where |G| first falls through 1, and that frequency."""
    grid = numpy.geomspace(low, high, points)
    level = numpy.abs(open_loop(grid, loop)) - 1
    falls = numpy.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if falls.size == 0:
        raise LinearError("the open loop has no unity-gain crossing in range")
    index = falls[0]
    crossing = _bisect(lambda f: abs(open_loop(f, loop)) - 1, grid[index], grid[index + 1])
    phase = math.degrees(numpy.angle(open_loop(crossing, loop)))
    return 180.0 + phase, crossing


def charge_gain(params):
    """The pump chain's charge per unit of offset near lock over Icp, the mean of the measured
    slopes within 20 ps of the zero-charge offset; 1 for a set without a measured curve. The loop's
    small-signal gain takes it, while the trajectories, whose errors run to hundreds of ps, take
    Icp alone."""
    charge = params.get("pump_charge")
    if not charge:
        return 1.0
    near = [slope for offset, slope in charge["slopes"] if abs(offset) <= NEAR_LOCK_S]
    if not near:
        raise LinearError("the set's charge curve has no slope within 20 ps of lock")
    return sum(near) / len(near)


def loop_at(params, msel, trim_code, error=(0, 0), gain=1.0):
    """The loop at ratio msel: the band the search picks, Kvco as the slope at the settled vd, the
    trim code that trim_code(count_plus, count_minus, msel) gives for the counts."""
    if msel not in RATIOS:
        raise LinearError(f"msel {msel} is not a ratio")
    ratio = RATIOS[msel]
    target = ratio * params["fref_hz"]
    band = search_band(params, target)
    vd, f_hz = ring_curve(params, band)
    settled = lock_vd(vd, f_hz, target)
    if settled is None:
        raise LinearError(f"band {band} does not reach {target / 1e9:.2f} GHz")
    _, kvco = quadratic_at(vd, f_hz, settled)
    plus, minus = counts(params, band, msel, error)
    code = trim_code(plus, minus, msel)
    if not 0 <= code < len(params["icp_a"]):
        raise LinearError(f"trim code {code} is outside the pump's table")
    model = params.get("model", {})
    return {"ratio": ratio, "band": band, "vd_v": settled, "kvco_hz_v": kvco, "code": code,
            "counts": (plus, minus), "f0_hz": target,
            "icp_a": gain * params["icp_a"][code],
            "r_ohm": params["filter"]["r_ohm"], "c1_f": params["filter"]["c1_f"],
            "c2_f": params["filter"]["c2_f"], "period_s": 1 / params["fref_hz"],
            "pump_delay_s": model.get("pump_delay_s", 0.0), "fb_delay_s": params.get("fb_path_delay_s", 0.0)}


def dynamics(params, trim_code):
    """Bandwidth and phase margin at every ratio and count error; the spread's figures."""
    rows = []
    for msel in RATIOS:
        for error in COUNT_ERRORS:
            loop = loop_at(params, msel, trim_code, error, gain=charge_gain(params))
            margin, crossing = phase_margin(loop)
            rows.append({**loop, "error": error, "bw_hz": bandwidth(loop), "pm_deg": margin,
                         "crossing_hz": crossing})
    return {"bw_min_mhz": min(row["bw_hz"] for row in rows) / 1e6,
            "bw_max_mhz": max(row["bw_hz"] for row in rows) / 1e6,
            "pm_min_deg": min(row["pm_deg"] for row in rows), "rows": rows}


# TRAJECTORY
def trajectory(loop, start_s, cycles, start_vd=0.0):
    """Phase error t(fb) - t(ref) at each reference edge after a step of start_s, from the sampled
    loop: each edge's error turns into the charge icp_a·e on the half circuit, and the ring
    integrates vd over the following period. Delays and the pump's pole are left out. start_vd is
    the lines' and plates' difference from the lock point at the first edge, as a preset leaves
    them."""
    period = loop["period_s"]
    r, c1, c2 = loop["r_ohm"], loop["c1_f"], loop["c2_f"]
    # state (v_c1, v_c2) of the half circuit, vd = 2·v_c2
    a = numpy.array([[-1 / (r * c1), 1 / (r * c1)], [1 / (r * c2), -1 / (r * c2)]])
    values, vectors = numpy.linalg.eig(a)
    step = (vectors @ numpy.diag(numpy.exp(values * period)) @ numpy.linalg.inv(vectors)).real
    integral = (vectors @ numpy.diag([period if abs(v) < 1e-3 / period else (math.exp(v * period) - 1) / v
                                      for v in values]) @ numpy.linalg.inv(vectors)).real
    gain = loop["kvco_hz_v"] / (loop["f0_hz"])
    state = numpy.full(2, start_vd / 2)

    error = start_s
    found = []
    for _ in range(cycles):
        found.append(error)
        state = state + numpy.array([0.0, loop["icp_a"] * error / c2])
        # vd advances the ring, which brings fb earlier: d(error)/dt = -Kvco·vd/f0
        error -= gain * 2 * (integral @ state)[1]
        state = step @ state
    return numpy.array(found)
