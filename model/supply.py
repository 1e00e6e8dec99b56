import math

import numpy

from . import linear

AMPLITUDE_V = {"vdd25": 0.010, "vdd12": 0.030}


class SupplyError(ValueError):
    pass


def paths(f_hz, loop, supply):
    """Output timing deviation (s, peak) of each path for the rails' peak amplitudes at f_hz.

    supply holds, on the grid f_hz, magnitudes per volt of each rail: ring_hz_v (the ring's own
    response), lines_vd_v_v and lines_vcm_v_v (the control pair), and the ring's response to the
    pair's common mode (vcm_hz_v) and the feedback path's delay per volt (path_s_v)."""
    f_hz = numpy.asarray(f_hz, dtype=float)
    h = linear.closed_loop(f_hz, loop)
    high = numpy.abs(1 - h)
    f0 = loop["f0_hz"]
    to_time = 1 / (2 * math.pi * f_hz * f0)
    found = {}
    for rail, amplitude in AMPLITUDE_V.items():
        entry = supply[rail]
        found[f"ring from {rail}"] = amplitude * numpy.asarray(entry["ring_hz_v"]) * to_time * high
        found[f"control pair from {rail}"] = amplitude * to_time * high * (
            loop["kvco_hz_v"] * numpy.asarray(entry["lines_vd_v_v"])
            + abs(supply["vcm_hz_v"]) * numpy.asarray(entry["lines_vcm_v_v"]))
        found[f"feedback path from {rail}"] = amplitude * abs(entry["path_s_v"]) * numpy.abs(h)
    return found


def peak_to_peak(f_hz, loop, supply):
    """Worst peak-to-peak output timing over the sweep, every path summed in magnitude."""
    found = paths(f_hz, loop, supply)
    total = sum(found.values())
    worst = int(numpy.argmax(total))
    return 2 * float(total[worst]), float(f_hz[worst]), {name: 2 * float(value[worst]) for name, value in found.items()}


def worst(params, trim_code, supply_by_band, f_hz):
    """supply_jitter_pp over ratios and both gain edges; supply_by_band maps a band to its supply set."""
    rows = []
    for msel in linear.RATIOS:
        for gain in linear.GAIN_EDGES:
            loop = linear.loop_at(params, msel, trim_code, gain=gain * linear.charge_gain(params))
            if loop["band"] not in supply_by_band:
                raise SupplyError(f"no supply sensitivities for band {loop['band']}")
            pp, at, share = peak_to_peak(f_hz, loop, supply_by_band[loop["band"]])
            rows.append({"msel": msel, "gain": gain, "band": loop["band"], "pp_s": pp, "at_hz": at,
                         "share": share})
    return max(rows, key=lambda row: row["pp_s"]), rows
