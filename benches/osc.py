#!/usr/bin/env python3
"""Oscillator bench: the ring's bands, gain, range, power and sensitivities at one corner."""

import argparse
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from sporlsim import bench, kit, measure, ngspice, seed  # noqa: E402

BANDS = range(8)
VD_STEPS = [round(0.1 * step, 1) for step in range(-4, 5)]
SECANT_SPAN = 0.3
TARGETS_GHZ = (2.4, 2.8, 3.2)
OUT_OF_RANGE = 9.99
STEP = 0.05
SETTLE = 2.5e-9
STOP = 8e-9
MAX_STEP = "4p"


class OscError(RuntimeError):
    pass


# FIGURES FROM A SWEEP
def secant(vds, freqs, span=SECANT_SPAN):
    """Secant slope over +-span and the largest deviation of a local slope from it, in %."""
    vds = numpy.asarray(vds, dtype=float)
    freqs = numpy.asarray(freqs, dtype=float)
    if vds.shape != freqs.shape or vds.size < 3:
        raise measure.MeasureError("a sweep needs at least three points of vd and frequency")
    if numpy.any(numpy.diff(vds) <= 0):
        raise measure.MeasureError("vd must rise through the sweep")
    if not numpy.all(numpy.isfinite(freqs)):
        raise measure.MeasureError("a frequency is not a number")
    inside = numpy.abs(vds) <= span + 1e-9
    if not (numpy.any(numpy.isclose(vds, -span)) and numpy.any(numpy.isclose(vds, span))):
        raise measure.MeasureError(f"the sweep does not reach +-{span} V")
    v, f = vds[inside], freqs[inside]
    slope = (f[-1] - f[0]) / (v[-1] - v[0])
    if slope <= 0:
        raise measure.MeasureError("frequency does not rise with vd")
    local = numpy.diff(f) / numpy.diff(v)
    deviation = 100.0 * numpy.max(numpy.abs(local / slope - 1.0))
    return slope, deviation


def overlap(bands):
    """Least overlap of neighbouring bands, (f_k(top) - f_k+1(bottom)) over the larger span, in %."""
    codes = sorted(bands)
    if len(codes) < 2:
        raise measure.MeasureError("overlap needs two bands")
    worst = None
    for low, high in zip(codes, codes[1:]):
        if high != low + 1:
            raise measure.MeasureError(f"bands {low} and {high} are not neighbours")
        f_low, f_high = bands[low][1], bands[high][1]
        span = max(f_low[-1] - f_low[0], f_high[-1] - f_high[0])
        if span <= 0:
            raise measure.MeasureError(f"band {low} or {high} has no span")
        share = 100.0 * (f_low[-1] - f_high[0]) / span
        worst = share if worst is None else min(worst, share)
    return worst


def lock_point(vds, freqs, target):
    """vd at which the piecewise-linear sweep meets target and the slope there, or None outside it."""
    vds = numpy.asarray(vds, dtype=float)
    freqs = numpy.asarray(freqs, dtype=float)
    if vds.shape != freqs.shape or vds.size < 2:
        raise measure.MeasureError("a sweep needs at least two points")
    if numpy.any(numpy.diff(freqs) <= 0):
        raise measure.MeasureError("frequency does not rise with vd through the sweep")
    if not freqs[0] <= target <= freqs[-1]:
        return None
    index = min(int(numpy.searchsorted(freqs, target)), freqs.size - 1)
    index = max(index, 1)
    slope = (freqs[index] - freqs[index - 1]) / (vds[index] - vds[index - 1])
    return vds[index - 1] + (target - freqs[index - 1]) / slope, slope


def nearest_band(bands, target):
    """The band whose frequency at vd = 0 is nearest target, the lower band on a tie."""
    if not bands:
        raise measure.MeasureError("no band to choose from")

    def distance(code):
        vds, freqs = bands[code]
        at_zero = numpy.interp(0.0, vds, freqs)
        return abs(at_zero - target), code

    return min(bands, key=distance)


def sensitivity(plus, minus, step, reference):
    """Fractional frequency change per volt from runs at +step and -step."""
    if step <= 0 or reference <= 0:
        raise measure.MeasureError("step and reference frequency must be positive")
    return (plus - minus) / (2 * step) / reference


# DECK
def stand_ins(defined, ideal_bias=False):
    """Cells of the bench that do not exist yet, or are left out, and are replaced by marked estimates."""
    missing = [name for name in ("bgr", "div2", "outbuf") if name not in defined]
    if ideal_bias and "bgr" not in missing:
        missing.insert(0, "bgr")
    return missing


def deck(ctx, band, defined, held, ideal_bias=False, vdd25=None):
    params = ctx.params()
    vdd, vdd25 = params["vdd"], vdd25 or params["vdd25"]
    lines = [
        f"* osc band {band}",
        f".include {ctx.header}",
        f".include {ctx.netlist}",
        "",
        "* SUPPLIES",
        "* the ring has its own sources so its power is read alone",
        f"V25 vdd25 0 {vdd25}",
        f"V25ring vdd25_ring 0 {vdd25}",
        "* vdd12 steps by V(step12) at 1 ns, so the band filter holds and the step reads the ring alone",
        "Vstep12 step12 0 0",
        f"Bvdd12 vdd12_source 0 V = {vdd} + V(step12) * min(max((time - 1n) / 50p, 0), 1)",
        "V12ring vdd12_source vdd12_ring 0",
        "",
        "* BIAS",
    ]
    if "bgr" in defined and not ideal_bias:
        lines += [
            "Xbgr vbg icp_ref ib_ring ib_div2a ib_div2b ib_outbuf ib_ugbp ib_ugbn ib_cmfb vcm vcmp vcmn",
            "+ vdd25 0 bgr",
            "* stand-in loads of the bias outputs this bench does not use",
            "Rload_icp icp_ref 0 45k",
            "Rload_ugbp ib_ugbp 0 36k",
            "Rload_ugbn ib_ugbn 0 36k",
            "Rload_cmfb ib_cmfb 0 36k",
        ]
    else:
        lines += [
            "* STAND-IN for bgr: ideal 25 uA bias currents and an ideal VCM",
            "Iring vdd25 ib_ring 25u",
            "Idiv2a vdd25 ib_div2a 25u",
            "Ioutbuf vdd25 ib_outbuf 25u",
            "Vvcm vcm 0 1.5",
        ]
    lines += [
        "",
        "* CONTROL PAIR AND CODES",
        "Vvd vd 0 0",
        "Vdcm dcm 0 0",
        "Bvcp vcp_source 0 V = V(vcm) + V(dcm) + V(vd)/2",
        "Bvcn vcn_source 0 V = V(vcm) + V(dcm) - V(vd)/2",
        "Rvcp vcp_source vcp 1k",
        "Rvcn vcn_source vcn 1k",
    ]
    for bit in range(3):
        level = vdd if (band >> bit) & 1 else 0.0
        lines.append(f"Vband{bit} band{bit}_source 0 {level}")
        lines.append(f"Rband{bit} band{bit}_source band{bit} 1k")
    lines += [
        "Vpd pd 0 0",
        "Vbypass bypass 0 0",
        "",
        "* RING AND ITS LOADS",
        "Xring vcp vcn op0 op1 op2 on0 on1 on2 band2 band1 band0 bypass ib_ring pd vdd12_ring",
        "+ vdd25_ring 0 ring",
    ]
    if "div2" in defined:
        lines += [
            "Xdiv2a op0 on0 d2p d2n ib_div2a pd vdd25 0 div2",
            "* estimate of the second div2's input and its wire",
            "Cload_d2p d2p 0 10f",
            "Cload_d2n d2n 0 10f",
        ]
    else:
        lines += [
            "* STAND-IN for div2: its follower inputs",
            "Cdiv2_p op0 0 5f",
            "Cdiv2_n on0 0 5f",
        ]
    if "outbuf" in defined:
        lines += [
            "Xoutbuf op1 on1 clk_p clk_n ib_outbuf pd vdd25 0 outbuf",
            "Cload_p clk_p 0 100f",
            "Cload_n clk_n 0 100f",
        ]
    else:
        lines += [
            "* STAND-IN for outbuf: its input pair",
            "Coutbuf_p op1 0 8f",
            "Coutbuf_n on1 0 8f",
        ]
    lines.append("Ikick 0 op0 PULSE(0 200u 10p 10p 10p 100p 1)")
    if held:
        lines.append(seed.ic_line(held, "xbgr", {node: node for node in ("vcm", "vcmp", "vcmn")}))
    lines.append(".option method=trap")
    return "\n".join(lines) + "\n"


def runs(params):
    """(run name, alterations) in order: the vd sweep, then the +-STEP runs of vdd12 and of the
    control common mode at vd = 0. A run name of None only alters, to restore a source.

    The vdd25 runs are decks of their own, because bgr's operating-point seed follows vdd25."""
    plan = [(f"vd{index}", [f"alter vvd = {vd}"]) for index, vd in enumerate(VD_STEPS)]
    plan.append((None, ["alter vvd = 0"]))
    for sign, tag in ((1, "plus"), (-1, "minus")):
        plan.append((f"vdd12_{tag}", [f"alter vstep12 = {sign * STEP}"]))
    plan.append((None, ["alter vstep12 = 0"]))
    for sign, tag in ((1, "plus"), (-1, "minus")):
        plan.append((f"vcm_{tag}", [f"alter vdcm = {sign * STEP}"]))
    return plan


def supplies(params):
    """vdd25 of each deck: nominal, then the +-STEP decks."""
    return [params["vdd25"], params["vdd25"] + STEP, params["vdd25"] - STEP]


def simulate(ctx, band, defined, held, ideal_bias=False):
    """{run: (frequency, power)} of one band; held maps each vdd25 of supplies() to bgr's seed."""
    params = ctx.params()
    nominal, plus, minus = supplies(params)
    name = f"osc_b{band}"
    decks = [(name, nominal, runs(params)), (f"{name}_vdd25_plus", plus, [("vdd25_plus", [])]),
             (f"{name}_vdd25_minus", minus, [("vdd25_minus", [])])]
    found = {}
    for deck_name, vdd25, plan in decks:
        seed_here = held[supplies(params).index(vdd25)] if held else None
        lines = [deck(ctx, band, defined, seed_here, ideal_bias, vdd25), ".control"]
        for run, alterations in plan:
            lines += alterations
            if run is not None:
                lines.append(f"tran {MAX_STEP} {STOP}")
                lines.append(f"wrdata {name}_{run}.txt v(op0) v(on0) i(v25ring) i(v12ring)")
        lines += [".endc", ".end"]
        ngspice.run("\n".join(lines) + "\n", ctx.folder, name=deck_name)

        for run, _ in plan:
            if run is None:
                continue
            time, (plus_wave, minus_wave, i25, i12) = ngspice.read_wrdata(
                ctx.folder / f"{name}_{run}.txt", 4)
            try:
                frequency = measure.differential(time, plus_wave, minus_wave, start=SETTLE)
                power = (measure.mean_power(time, -i25, vdd25, SETTLE, time[-1])
                         + measure.mean_power(time, -i12, params["vdd"], SETTLE, time[-1]))
            except measure.MeasureError as error:
                raise OscError(f"band {band}, run {run}: {error}") from error
            found[run] = (frequency, power)
    return found


# REPORT
def run_value(found, band, run, index=0):
    if run not in found:
        raise measure.MeasureError(f"band {band}: run {run} is missing")
    return found[run][index]


def band_figures(band, found):
    """Sweep, secant, power and sensitivities of one band from {run: (frequency Hz, power W)}."""
    freqs = [run_value(found, band, f"vd{index}") for index in range(len(VD_STEPS))]
    slope, deviation = secant(VD_STEPS, freqs)
    reference = freqs[VD_STEPS.index(0.0)]
    return {
        "sweep": (list(VD_STEPS), freqs),
        "kvco": slope,
        "linearity": deviation,
        "power": max(run_value(found, band, f"vd{index}", 1) for index in range(len(VD_STEPS))),
        "vdd25": sensitivity(run_value(found, band, "vdd25_plus"), run_value(found, band, "vdd25_minus"),
                             STEP, reference),
        "vdd12": sensitivity(run_value(found, band, "vdd12_plus"), run_value(found, band, "vdd12_minus"),
                             STEP, reference),
        "vcm": (run_value(found, band, "vcm_plus") - run_value(found, band, "vcm_minus")) / (2 * STEP),
    }


def figures(results, whole=True):
    """The printed figures from {band: {run: (frequency Hz, power W)}}; whole needs bands 0 to 7."""
    per_band = {band: band_figures(band, found) for band, found in results.items()}
    sweeps = {band: values["sweep"] for band, values in per_band.items()}
    out = {}
    if whole:
        if sorted(per_band) != list(BANDS):
            raise measure.MeasureError(f"bands {sorted(per_band)} measured, 0 to 7 needed")
        out["f_min_ghz"] = sweeps[min(BANDS)][1][0] / 1e9
        out["f_max_ghz"] = sweeps[max(BANDS)][1][-1] / 1e9
        out["overlap_min_pct"] = overlap(sweeps)
    for band in sorted(per_band):
        out[f"kvco_b{band}_mhz_v"] = per_band[band]["kvco"] / 1e6
        out[f"kvco_lin_b{band}_pct"] = per_band[band]["linearity"]

    if whole:
        worst_vd, least_gain = 0.0, None
        for target in TARGETS_GHZ:
            band = nearest_band(sweeps, target * 1e9)
            point = lock_point(*sweeps[band], target * 1e9)
            if point is None:
                worst_vd = OUT_OF_RANGE
                continue
            vd, slope = point
            worst_vd = max(worst_vd, abs(vd))
            least_gain = slope if least_gain is None else min(least_gain, slope)
        if least_gain is None:
            raise measure.MeasureError("no target lies inside its band")
        out["vd_lock_max"] = worst_vd
        out["kvco_at_lock_min_mhz_v"] = least_gain / 1e6

    values = per_band.values()
    out["power_mw"] = 1e3 * max(value["power"] for value in values)
    out["ring_vdd25_ppm_v_max"] = 1e6 * measure.worst(value["vdd25"] for value in values)
    out["ring_vdd12_ppm_v_max"] = 1e6 * measure.worst(value["vdd12"] for value in values)
    out["ring_vcm_mhz_v_max"] = measure.worst(value["vcm"] for value in values) / 1e6
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bands", default=None, help="comma list of bands, for a quick look only")
    parser.add_argument("--ideal-bias", action="store_true",
                        help="ideal 25 uA sources and VCM = 1.5 V in place of bgr, by hand only")
    args = parser.parse_args()

    try:
        ctx = bench.context("osc", args.corner)
        defined = kit.defined_subckts(ctx.netlist.read_text())
        if "ring" not in defined:
            raise kit.KitError(f"{ctx.netlist} defines no ring")
        if args.ideal_bias and ctx.signoff:
            raise kit.KitError("--ideal-bias is for runs by hand, not under signoff")
        for name in stand_ins(defined, args.ideal_bias):
            print(f"osc: {name} is a stand-in", file=sys.stderr)
        chosen = BANDS if args.bands is None else [int(word) for word in args.bands.split(",")]
        held = None
        if "bgr" in defined and not args.ideal_bias:
            held = [seed.bgr(ctx, vdd25) for vdd25 in supplies(ctx.params())]
        results = {band: simulate(ctx, band, defined, held, args.ideal_bias) for band in chosen}
        out = figures(results, whole=args.bands is None)
    except (kit.KitError, ngspice.SimulationError, measure.MeasureError, OscError) as error:
        sys.exit(f"osc: {error}")

    for band in sorted(results):
        line = " ".join(f"{results[band][f'vd{index}'][0] / 1e9:.4f}" for index in range(len(VD_STEPS)))
        print(f"# band {band}: {line} GHz", file=sys.stderr)
    for name, value in out.items():
        if not numpy.isfinite(value):
            sys.exit(f"osc: {name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
