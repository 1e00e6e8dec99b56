#!/usr/bin/env python3
import argparse
import concurrent.futures
import dataclasses
import datetime
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import loop  # noqa: E402
from sporlsim import bands, bench, kit, measure, ngspice, seed  # noqa: E402

TEMPERATURES = (-40.0, 125.0)
TARGETS = (2.4e9, 2.8e9, 3.2e9)
VD_POINTS = (-loop.DELTA_V, 0.0, loop.DELTA_V)
# A band tunes over vd = -0.4 to +0.4 V; past that Kvco collapses.
SPAN_V = 0.4
OUT_OF_REACH = 9.9999


class DriftError(RuntimeError):
    pass


# RUNS
def at_temperature(ctx, temperature):
    """The corner's context with its header moved to another temperature, in a folder of its own."""
    folder = ctx.folder / f"temp{temperature:+.0f}"
    folder.mkdir(parents=True, exist_ok=True)
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temperature:g}", ctx.header.read_text(),
                          flags=re.M)
    if count != 1:
        raise DriftError(f"{ctx.header} has {count} .temp lines, not one")
    header = folder / "header.spice"
    header.write_text(text)
    return dataclasses.replace(ctx, folder=folder, header=header)


def centres(ctx, held):
    """f at vd = 0 in every band, which the search picks from and the drift is read at."""
    found = bands.sweep(ctx, [(band, 0.0) for band in range(8)], held, name="drift_centres")
    return {band: found[(band, 0.0)] for band in range(8)}


def curves(ctx, held, picked):
    """f at vd = -dV, 0 and +dV in each picked band, in a run of their own."""
    points = [(band, vd) for band in picked for vd in VD_POINTS]
    found = bands.sweep(ctx, points, held, name="drift")
    return {band: [found[(band, vd)] for vd in VD_POINTS] for band in picked}


def picked_bands(centres_by_temperature):
    """Every band that the search picks for a target at either temperature."""
    return sorted({loop.pick_band(found, target)
                   for found in centres_by_temperature.values() for target in TARGETS})


def measure_both(contexts):
    """Centres at both temperatures, then the picked bands' curves at both, each pair side by side."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(contexts)) as pool:
        held = list(pool.map(seed.bgr, contexts))
        found = list(pool.map(centres, contexts, held))
        by_temperature = dict(zip(TEMPERATURES, found))
        picked = picked_bands(by_temperature)
        swept = list(pool.map(curves, contexts, held, [picked] * len(contexts)))
    return by_temperature, dict(zip(TEMPERATURES, swept))


# FIGURES
def slope(curve, vd):
    """df/dvd of the quadratic through the three points, at vd."""
    a, b = loop.quadratic(*curve)
    return b + 2 * a * vd


def crossing(start_centres, start, other, target):
    """Band picked at the start temperature, and the lock vd and Kvco there and at the other."""
    band = loop.pick_band(start_centres, target)
    if band not in start or band not in other:
        raise DriftError(f"band {band}, picked for {target / 1e9:.1f} GHz, has no curve")
    vd_start = loop.lock_vd(*start[band], target)
    vd_other = loop.lock_vd(*other[band], target)
    reached = vd_other is not None and abs(vd_other) <= SPAN_V
    return {
        "band": band,
        "vd_start": vd_start,
        "vd_other": vd_other,
        "kvco_other": slope(other[band], vd_other) if vd_other is not None else None,
        "reached": reached,
    }


def figures(centres_by_temperature, curves_by_temperature):
    """Drift of every band's centre, and each target's lock point in the band picked at one
    temperature, read at both."""
    cold_centres, hot_centres = (centres_by_temperature[temperature] for temperature in TEMPERATURES)
    cold, hot = (curves_by_temperature[temperature] for temperature in TEMPERATURES)
    missing = [band for band in range(8) if band not in cold_centres or band not in hot_centres]
    if missing:
        raise DriftError(f"no centre frequency for bands {missing}")
    span = TEMPERATURES[1] - TEMPERATURES[0]
    drift = {band: (hot_centres[band] - cold_centres[band])
             / (0.5 * (hot_centres[band] + cold_centres[band])) / span for band in range(8)}
    lines = []
    for band in range(8):
        lines.append(f"band{band}_cold_ghz = {cold_centres[band] / 1e9:.4f}")
        lines.append(f"band{band}_hot_ghz = {hot_centres[band] / 1e9:.4f}")
        lines.append(f"band{band}_drift_ppm_k = {drift[band] * 1e6:.1f}")
    lines.append(f"drift_ppm_k_max = {max(abs(value) for value in drift.values()) * 1e6:.1f}")
    worst_vd, least_gain, all_reached = 0.0, None, True
    for target in TARGETS:
        for name, picked_from, start, other in (("cold_to_hot", cold_centres, cold, hot),
                                                ("hot_to_cold", hot_centres, hot, cold)):
            found = crossing(picked_from, start, other, target)
            tag = f"{name}_{target / 1e9:.1f}".replace(".", "p")
            lines.append(f"{tag}_band = {found['band']}")
            if found["vd_start"] is not None:
                lines.append(f"{tag}_vd_start = {found['vd_start']:.4f}")
            if found["vd_other"] is None:
                all_reached = False
                worst_vd = OUT_OF_REACH
                least_gain = 0.0
                continue
            lines.append(f"{tag}_vd_other = {found['vd_other']:.4f}")
            lines.append(f"{tag}_kvco_other_mhz_v = {found['kvco_other'] / 1e6:.1f}")
            all_reached = all_reached and found["reached"]
            worst_vd = max(worst_vd, abs(found["vd_other"]))
            gain = max(found["kvco_other"], 0.0) if found["reached"] else 0.0
            least_gain = gain if least_gain is None else min(least_gain, gain)
    lines.append(f"vd_other_max = {min(worst_vd, OUT_OF_REACH):.4f}")
    lines.append(f"kvco_other_min_mhz_v = {least_gain / 1e6:.1f}")
    lines.append(f"all_reached = {int(all_reached)}")
    return lines


def record(path, corner, lines):
    command = "python3 benches/ring_drift.py " + " ".join(sys.argv[1:])
    text = [f"# Ring drift at a fixed code, {corner} process", "",
            f"Generated by benches/ring_drift.py (`{command}`) on {datetime.date.today().isoformat()},",
            "on the schematic with estimated wire loads: the ring with bgr's bias, div2 and outbuf loads,",
            f"at {TEMPERATURES[0]:g} and {TEMPERATURES[1]:g} C. A band is picked at one extreme as the loop",
            "picks it, and the lock vd and Kvco are read in that band at the other. Every band's centre is",
            "read in one run at each extreme, and vd = -0.3, 0 and +0.3 V in the picked bands in a second.",
            "vd_other_max = 9.9999 and kvco_other_min_mhz_v = 0 mean that a target is out of the band's",
            "reach at the other extreme.",
            "", "```", *lines, "```", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description="The ring's drift at a fixed code from -40 to 125 C.")
    parser.add_argument("--corner", default="tt", help="process, supplies and models of this corner")
    parser.add_argument("--record", type=pathlib.Path, help="also write the figures to this file")
    args = parser.parse_args()
    try:
        ctx = bench.context("ring-drift", args.corner)
        contexts = [at_temperature(ctx, temperature) for temperature in TEMPERATURES]
        lines = figures(*measure_both(contexts))
    except (kit.KitError, ngspice.SimulationError, measure.MeasureError, DriftError, ValueError) as error:
        sys.exit(f"ring_drift: {error}")
    print("\n".join(lines))
    if args.record:
        record(args.record, args.corner, lines)


if __name__ == "__main__":
    main()
