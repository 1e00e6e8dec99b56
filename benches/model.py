#!/usr/bin/env python3
import argparse
import datetime
import importlib
import json
import pathlib
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
# This script shares its name with the model package, so its own folder goes to the back.
sys.path = [str(ROOT)] + [entry for entry in sys.path if pathlib.Path(entry or ".").resolve() != ROOT / "benches"]
sys.path.append(str(ROOT / "benches"))

from model import ctrl_math, fit, linear, noise, params as parameters, supply  # noqa: E402
from sporlsim import bench, charge, kit, measure, ngspice  # noqa: E402

TIMING = ROOT / "model" / "timing.py"
CASES = ROOT / "tests" / "cases"
PLOTS = ROOT / "doc" / "plots"


class ModelError(RuntimeError):
    pass


# THE LOGIC'S ARITHMETIC
def trim_function():
    """trim_code(count_plus, count_minus, msel): the code that the RTL's own arithmetic
    (model/ctrl_math.py, held equal to the RTL by tests/test_ctrl_math.py) picks from the counts."""
    def trim_code(count_plus, count_minus, msel):
        return ctrl_math.trim_code(int(count_plus) - int(count_minus), msel)
    return trim_code


# FIGURES
def loop_figures(params, trim_code):
    found = linear.dynamics(params, trim_code)
    codes = [row["code"] for row in found["rows"]]
    out = {"bw_min_mhz": found["bw_min_mhz"], "bw_max_mhz": found["bw_max_mhz"],
           "pm_min_deg": found["pm_min_deg"], "trim_code_min": min(codes), "trim_code_max": max(codes)}
    for row in found["rows"]:
        if row["error"] == (0, 0):
            tag = f"m{row['ratio'] // 4}"
            out[f"bw_{tag}_mhz"] = row["bw_hz"] / 1e6
            out[f"pm_{tag}_deg"] = row["pm_deg"]
            out[f"trim_{tag}"] = row["code"]
            out[f"band_{tag}"] = row["band"]
            out[f"vd_lock_{tag}_v"] = row["vd_v"]
            out[f"kvco_{tag}_mhz_v"] = row["kvco_hz_v"] / 1e6
    return out


def charge_figures(params):
    """The pump's measured charge curve at the fit's code, and the model's small-signal loop current
    there (Icp from the pump current deck times the charge gain near lock) against each measured
    slope times the charge deck's Icp, in %."""
    entry = params.get("pump_charge")
    if not entry:
        raise ModelError("the set carries no measured charge curve of the pump")
    code = entry["code"]
    model_icp = params["icp_a"][code] * linear.charge_gain(params)
    out = {"charge_code": code, "charge_icp_ua": entry["icp_a"] * 1e6, "charge_zero_ps": entry["zero_s"] * 1e12}
    errors = []
    for step, slope in entry["slopes"]:
        out[f"charge_slope_{charge.slope_name(step)}"] = slope
        errors.append(100 * (model_icp / (slope * entry["icp_a"]) - 1))
    out["charge_slope_min"] = min(slope for _, slope in entry["slopes"])
    out["charge_slope_max"] = max(slope for _, slope in entry["slopes"])
    out["charge_gain_near_lock"] = linear.charge_gain(params)
    out["loop_current_ua"] = model_icp * 1e6
    out["loop_current_error_pct"] = max(abs(error) for error in errors)
    return out


LABELS = {"ring": "ring", "bgr (ring bias)": "bgr", "pump and filter": "pump_filter", "reference": "reference"}


def noise_figures(params, trim_code):
    data = params["model"]["noise"]
    loop = linear.loop_at(params, max(linear.RATIOS), trim_code, gain=linear.charge_gain(params))
    f_hz = numpy.array(data["f_hz"])
    with_reference = noise.sources(f_hz, loop, data, reference=True)
    out = {f"{LABELS[name]}_rms_ps": 1e12 * noise.integrate(f_hz, psd) for name, psd in with_reference.items()}
    total = sum(with_reference.values())
    out["jitter_rms_ps"] = 1e12 * noise.integrate(f_hz, total)
    out["jitter_no_ref_rms_ps"] = 1e12 * noise.integrate(f_hz, total - with_reference["reference"])
    ring_free = numpy.array(data["ring_rate"]) / (2 * numpy.pi * f_hz) ** 2
    out["ring_free_1mhz_dbc_hz"] = float(numpy.interp(6.0, numpy.log10(f_hz),
                                                      noise.phase_noise_dbc(ring_free, loop["f0_hz"])))
    return out, f_hz, with_reference, loop


def supply_figures(params, trim_code):
    data = params["model"]["supply"]
    by_band = {int(band): entry for band, entry in data["bands"].items()}
    f_hz = numpy.array(data["f_hz"])
    worst, rows = supply.worst(params, trim_code, by_band, f_hz)
    out = {"supply_jitter_pp_ps": worst["pp_s"] * 1e12, "supply_worst_mhz": worst["at_hz"] / 1e6,
           "supply_worst_m": linear.RATIOS[worst["msel"]] // 4, "supply_worst_gain": worst["gain"]}
    for name, value in worst["share"].items():
        out["supply_" + name.replace(" ", "_") + "_ps"] = value * 1e12
    return out


def event_figures(params_path):
    """relock_us and coldstart_us from the event model run with the RTL."""
    if not TIMING.is_file():
        raise ModelError(f"no {TIMING}, so relock_us and coldstart_us cannot be measured")
    # Each corner builds in its own run folder, because signoff may run the corners side by side.
    build = pathlib.Path(params_path).parent / "timing"
    done = subprocess.run([sys.executable, str(TIMING), "--params", str(params_path), "--build", str(build)],
                          capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise ModelError(f"model/timing.py failed: {done.stderr.strip() or done.stdout.strip()}")
    found = ngspice.parse_figures(done.stdout)
    missing = {"relock_us", "coldstart_us"} - set(found)
    if missing:
        raise ModelError(f"model/timing.py printed no {', '.join(sorted(missing))}")
    return {key: found[key] for key in ("relock_us", "coldstart_us")}


def fit_for_loop(ctx, trim_code, log=print):
    """The part of the fit that the transistor loop's comparison needs."""
    return fit.fit(ctx, trim_code, log=log, loop_only=True)


def trajectory(params, trim_code, start_s, cycles, msel=2):
    """The model's phase error at each reference edge after a step of start_s at ratio msel: the
    event model's when it is in the tree, else the sampled linear loop's."""
    if TIMING.is_file():
        module = importlib.import_module("model.timing")
        if hasattr(module, "trajectory"):
            return numpy.asarray(module.trajectory(params, start_s, cycles))
    return linear.trajectory(linear.loop_at(params, msel, trim_code), start_s, cycles)


# OUTPUT
def noise_plot(path, f_hz, sources, loop, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for name, psd in sources.items():
        axes.semilogx(f_hz, noise.phase_noise_dbc(psd, loop["f0_hz"]), label=name)
    axes.semilogx(f_hz, noise.phase_noise_dbc(sum(sources.values()), loop["f0_hz"]), "k", label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise at 3.2 GHz by source, model at {corner} (an estimate)")
    axes.set_xlim(noise.JITTER_START, noise.JITTER_STOP)
    axes.set_ylim(-150, -70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110, bbox_inches="tight")


def run_record(corner):
    command = "benches/model.py " + " ".join(sys.argv[1:])
    return f"{command} at {corner}, {datetime.date.today().isoformat()}"


def main():
    parser = argparse.ArgumentParser(description="Phase-domain model fitted to the block benches.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--write-params", action="store_true",
                        help="also write tests/cases/params_CORNER.json for the logic's testbench")
    parser.add_argument("--plot", action="store_true", help="draw doc/plots/noise_CORNER.png")
    parser.add_argument("--params", type=pathlib.Path,
                        help="use a parameter set with its model data in place of the fit, by hand only")
    args = parser.parse_args()

    try:
        trim_code = trim_function()
        ctx = bench.context("model", args.corner)
        if args.params:
            if ctx.signoff:
                raise ModelError("--params is for runs by hand, not under signoff")
            params = parameters.load(args.params)
            if "model" not in params:
                raise ModelError(f"{args.params} carries no model data")
        else:
            params = fit.fit(ctx, trim_code, log=lambda text: print(text, file=sys.stderr))
            params["run"] = run_record(ctx.corner)
            parameters.validate(params)
        folder = ctx.folder
        folder.mkdir(parents=True, exist_ok=True)
        params_path = folder / "params.json"
        params_path.write_text(json.dumps(params, indent=1) + "\n")

        figures = loop_figures(params, trim_code)
        found, f_hz, sources, loop = noise_figures(params, trim_code)
        figures.update(found)
        figures.update(supply_figures(params, trim_code))
        figures.update(charge_figures(params))
        for stage_name, value in params["model"].get("pump_stage_gains", {}).items():
            figures[f"pump_stage_{stage_name}"] = value
        figures["pump_offset_ps"] = params["model"]["pump_offset_s"] * 1e12
        figures["filter_r_kohm"] = params["filter"]["r_ohm"] / 1e3
        figures["filter_c1_pf"] = params["filter"]["c1_f"] * 1e12
        figures["filter_c2_pf"] = params["filter"]["c2_f"] * 1e12
        figures["wake_ns"] = params["wake_s"] * 1e9
        figures["preset_settle_ns"] = params["preset"]["settle_s"] * 1e9
        figures["preset_step_ns"] = params["preset"]["step_s"] * 1e9
        figures["fit_cpu_s"] = sum(params["model"]["cpu_s"].values())
        figures.update(event_figures(params_path))
        if args.write_params:
            generator = f"benches/model.py --corner {ctx.corner} --write-params"
            public = {key: value for key, value in params.items() if key != "model"}
            public["sources_sha256"] = parameters.sources_digest(ROOT)
            public["libraries"] = parameters.model_libraries(ctx.header.read_text())
            parameters.write(public, CASES / f"params_{ctx.corner}.json", generator)
        if args.plot:
            noise_plot(PLOTS / f"noise_{ctx.corner}.png", f_hz, sources, loop, ctx.corner)
    except (kit.KitError, ngspice.SimulationError, measure.MeasureError, fit.FitError, linear.LinearError,
            noise.NoiseError, supply.SupplyError, parameters.ParamsError, charge.ChargeError, ModelError,
            ValueError) as error:
        sys.exit(f"model: {error}")

    print("# an estimate: jitter and phase noise come from .noise and impulse sensitivity, not from a "
          "noisy transient", file=sys.stderr)
    for name, value in figures.items():
        if not numpy.isfinite(value):
            sys.exit(f"model: {name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
