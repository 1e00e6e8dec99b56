#!/usr/bin/env python3
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import loop  # noqa: E402
import osc  # noqa: E402
from sporlsim import kit, measure, ngspice, windows  # noqa: E402

PLOTS = kit.ROOT / "doc" / "plots"


def tuning(corner):
    """Tuning curves from the run benches/osc.py left in build/osc/CORNER/osc_main."""
    plan = [window for band in osc.BANDS for window in osc.main_plan(band)]
    path = kit.ROOT / "build" / "osc" / corner / "osc_main" / "osc.txt"
    time, (plus, minus, _) = ngspice.read_wrdata(path, 3)
    found = dict(zip(plan, windows.frequencies(time, plus, minus, len(plan))))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in osc.BANDS:
        curve = [found[(band, vd, 0.0)] / 1e9 for vd in osc.VD_LEVELS]
        axes.plot(osc.VD_LEVELS, curve, marker=".", label=f"band {band}")
    for target in osc.TARGETS_GHZ:
        axes.axhline(target, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vd = vcp − vcn (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning curves, {corner}, schematic (benches/osc.py)", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    path = PLOTS / f"tuning_{corner}.png"
    figure.savefig(path)
    return path


def lock(corner):
    """Phase error and vd of the settling run that benches/loop.py left in build/loop/CORNER."""
    folder = kit.ROOT / "build" / "loop" / corner
    names = loop.SETTLE_WAVES + loop.LOGIC_WAVES
    time, vectors = ngspice.read_wrdata(folder / "settle.txt", len(names))
    waves = dict(zip(names, vectors))
    vdd = kit.corner(corner)["vdd"]
    release = measure.crossings(time, waves["div_rst"], vdd / 2, "fall")
    if release.size != 1:
        raise loop.LoopError(f"div_rst fell {release.size} times in the settling run, not once")
    ref_edges, offsets = loop.phase_offsets(time, waves, vdd, release[0])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    top.plot(ref_edges * 1e6, offsets * 1e9, marker=".", markersize=2, linewidth=0.8)
    top.set_ylabel("t(fb) − t(ref) (ns)")
    top.set_title(f"Lock from a 1 ns phase step, {corner}, settling run (benches/loop.py)",
                  fontsize=10)
    top.grid(linewidth=0.3)
    vd = waves["vcp"] - waves["vcn"]
    step = max(1, time.size // 4000)
    bottom.plot(time[::step] * 1e6, vd[::step], linewidth=0.6)
    bottom.set_xlabel("time (µs)")
    bottom.set_ylabel("vd (V)")
    bottom.grid(linewidth=0.3)
    figure.tight_layout()
    path = PLOTS / f"lock_{corner}.png"
    figure.savefig(path)
    return path


def main():
    parser = argparse.ArgumentParser(description="Tuning curves and lock transient, as PNG.")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    PLOTS.mkdir(parents=True, exist_ok=True)
    try:
        for path in (tuning(args.corner), lock(args.corner)):
            print(f"plots: wrote {path.relative_to(kit.ROOT)}")
    except (ngspice.SimulationError, measure.MeasureError, loop.LoopError) as error:
        sys.exit(f"plots: {error}; run the osc and loop benches at this corner first")


if __name__ == "__main__":
    main()
