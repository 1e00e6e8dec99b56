#!/usr/bin/env python3
"""Oscillator bench: the ring's bands, gain, range, power and sensitivities at one corner."""

import argparse
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from sporlsim import bench, kit, measure, ngspice, seed, windows  # noqa: E402

BANDS = range(8)
VD_LEVELS = (-0.4, -0.3, 0.0, 0.3, 0.4)
SECANT_SPAN = 0.3
TARGETS_GHZ = (2.4, 2.8, 3.2)
OUT_OF_RANGE = 9.99
STEP = 0.05
NEEDED = ("ring", "bgr", "div2", "outbuf")

# The lines are fed through LINE_R into the filter's own capacitor, so they settle with a time
# constant near 0.1 ns, well inside a window's settling time.
LINE_R = 50
LINE_C = 1.8e-12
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


# PLAN
def main_plan(band, sensitivities=False):
    """(band, vd, common-mode offset) of each window of a band's run in the nominal deck."""
    plan = [(band, vd, 0.0) for vd in VD_LEVELS]
    if sensitivities:
        plan += [(band, 0.0, STEP), (band, 0.0, -STEP)]
    return plan


def supply_plan():
    """Every band at vd = 0, for the decks whose supply is stepped."""
    return [(band, 0.0, 0.0) for band in BANDS]


# DECK
def deck(ctx, plan, held, ideal_bias=False, vdd25=None, vdd12_step=0.0, each_band=False):
    """The bench; plan's windows follow one another in one run, or with each_band every window is
    a run of its own from its own operating point, for one band at its code."""
    params = ctx.params()
    vdd = params["vdd"]
    vdd25 = params["vdd25"] if vdd25 is None else vdd25
    lines = [
        "* osc",
        f".include {ctx.header}",
        f".include {ctx.netlist}",
        "",
        "* SUPPLIES",
        "* the ring has its own source so that its power is read alone",
        f"V25 vdd25 0 {vdd25}",
        f"V25ring vdd25_ring 0 {vdd25}",
        "",
        "* BIAS",
    ]
    if ideal_bias:
        lines += [
            "* STAND-IN for bgr, by hand only: bias currents at their 27 C values, VCM and VBG",
            "Iring vdd25 ib_ring 75u",
            "Idiv2a vdd25 ib_div2a 25u",
            "Ioutbuf vdd25 ib_outbuf 25u",
            "Vvcm vcm 0 1.5",
            "Vvbg vbg_source 0 1.2",
            "Rvbg vbg_source vbg 20k",
        ]
    else:
        lines += [
            "Xbgr vbg icp_ref ib_ring ib_div2a ib_div2b ib_outbuf ib_ugbp ib_ugbn ib_cmfb vcm vcmp vcmn",
            "+ vdd25 0 bgr",
            "* the bias inputs this bench does not hold, each a diode device",
            "XDcp icp_ref icp_ref 0 0 sg13_hv_nmos w=5u l=1u",
            "XDugbp ib_ugbp ib_ugbp 0 0 sg13_hv_nmos w=6u l=1u",
            "XDugbn ib_ugbn ib_ugbn 0 0 sg13_hv_nmos w=6u l=1u",
            "XDcmfb ib_cmfb ib_cmfb 0 0 sg13_hv_nmos w=6u l=1u",
            "XDdiv2b ib_div2b ib_div2b 0 0 sg13_hv_nmos w=6u l=1u",
        ]
    vds = [vd for _, vd, _ in plan]
    offsets = [offset for _, _, offset in plan]
    lines += [
        "",
        "* CONTROL PAIR",
        "* each line is fed into the filter's capacitor, as in the loop",
        f"Bvd vd 0 {windows.level(vds)}",
        f"Bdcm dcm 0 {windows.level(offsets)}",
        "Bvcp vcp_source 0 V = V(vcm) + V(dcm) + V(vd)/2",
        "Bvcn vcn_source 0 V = V(vcm) + V(dcm) - V(vd)/2",
        f"Rvcp vcp_source vcp {LINE_R}",
        f"Rvcn vcn_source vcn {LINE_R}",
        f"Cvcp vcp 0 {LINE_C:g}",
        f"Cvcn vcn 0 {LINE_C:g}",
        "",
        "* BAND CODE",
        "* vdd12 reaches the ring only as the logic's high level on the band inputs. A vdd12 step",
        "* moves that level from a third of the way into each window's settling time.",
    ]
    for bit in range(3):
        if each_band:
            lines.append(f"Vband{bit} band{bit}_source 0 0")
        else:
            bits = [(band >> bit) & 1 for band, _, _ in plan]
            step = windows.offset(bits, vdd12_step, windows.SETTLE / 3) if vdd12_step else "0"
            lines.append(f"Bband{bit} band{bit}_source 0 {windows.level(bits, vdd)} + {step}")
        lines.append(f"Rband{bit} band{bit}_source band{bit} 1k")
    lines += [
        "Vpd pd 0 0",
        "",
        "* RING AND ITS LOADS",
        "Xring vcp vcn op0 op1 op2 on0 on1 on2 band2 band1 band0 vbg ib_ring pd vdd25_ring 0 ring",
        "Xdiv2a op0 on0 d2p d2n ib_div2a pd vdd25 0 div2",
        "* estimate of the second div2's input and its wire",
        "Cload_d2p d2p 0 10f",
        "Cload_d2n d2n 0 10f",
        "Xoutbuf op1 on1 clk_p clk_n ib_outbuf pd vdd25 0 outbuf",
        "Cload_p clk_p 0 100f",
        "Cload_n clk_n 0 100f",
        "Ikick 0 op0 PULSE(0 200u 10p 10p 10p 100p 1)",
    ]
    if held:
        lines.append(seed.ic_line(held, "xbgr", {node: node for node in ("vcm", "vcmp", "vcmn")}))
    lines += [".option method=trap", ".save v(op0) v(on0) i(v25ring)", ".control"]
    if each_band:
        for band, _, _ in plan:
            lines += [f"alter vband{bit} = {vdd if (band >> bit) & 1 else 0.0}" for bit in range(3)]
            lines += [f"tran 1p {windows.stop_time(1):.5e} 0 {MAX_STEP}",
                      f"wrdata osc_b{band}.txt v(op0) v(on0) i(v25ring)"]
    else:
        lines += [f"tran 1p {windows.stop_time(len(plan)):.5e} 0 {MAX_STEP}",
                  "wrdata osc.txt v(op0) v(on0) i(v25ring)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_windows(path, plan, vdd25):
    """(frequency, power of the ring) in each window of a run."""
    time, (plus, minus, current) = ngspice.read_wrdata(path, 3)
    try:
        found = windows.frequencies(time, plus, minus, len(plan))
        powers = [measure.mean_power(time, -current, vdd25, *windows.span(index))
                  for index in range(len(plan))]
    except measure.MeasureError as error:
        raise OscError(f"{path.parent.name}: {error}") from error
    return list(zip(found, powers))


def simulate(ctx, chosen, held, ideal_bias=False, sensitivities=False):
    """{band: {run: value}} from the nominal deck and the two vdd25 decks, and with sensitivities
    the common-mode windows and the two vdd12 decks.

    held maps each vdd25 of supplies() to bgr's seed, or is None with ideal bias."""
    params = ctx.params()
    results = {band: {} for band in chosen}

    # The common-mode windows follow each band's sweep in its own run, as they always have, so
    # that run has a folder of its own and the tuning-curve plot reads only the plain one.
    plan = [window for band in chosen for window in main_plan(band, sensitivities)]
    name = "osc_main_sensitivities" if sensitivities else "osc_main"
    ngspice.run(deck(ctx, plan, held and held[0], ideal_bias), ctx.folder / name, name=name)
    values = read_windows(ctx.folder / name / "osc.txt", plan, params["vdd25"])
    for (band, vd, offset), (frequency, power) in zip(plan, values):
        if offset > 0:
            results[band]["vcm_plus"] = frequency
        elif offset < 0:
            results[band]["vcm_minus"] = frequency
        else:
            results[band].setdefault("vd", {})[vd] = (frequency, power)

    # vdd25 is read band by band, each from its own operating point: a band change in a run draws
    # charge from the drivers' vswf that returns over microseconds, and the charge follows the
    # outputs' level, so a run that stepped through the bands read band 4 2400 ppm/V high at slow.
    plan = [window for window in supply_plan() if window[0] in chosen]
    nominal25, plus25, minus25 = supplies(params)
    cases = [
        ("vdd25_plus", dict(vdd25=plus25, each_band=True), 1),
        ("vdd25_minus", dict(vdd25=minus25, each_band=True), 2),
    ]
    if sensitivities:
        cases += [("vdd12_plus", dict(vdd12_step=STEP), 0), ("vdd12_minus", dict(vdd12_step=-STEP), 0)]
    for run, change, seed_index in cases:
        name = f"osc_{run}"
        text = deck(ctx, plan, held and held[seed_index], ideal_bias, **change)
        ngspice.run(text, ctx.folder / name, name=name)
        vdd25 = change.get("vdd25", nominal25)
        if change.get("each_band"):
            values = [read_windows(ctx.folder / name / f"osc_b{window[0]}.txt", [window], vdd25)[0]
                      for window in plan]
        else:
            values = read_windows(ctx.folder / name / "osc.txt", plan, vdd25)
        for (band, _, _), (frequency, _) in zip(plan, values):
            results[band][run] = frequency
    return results


def supplies(params):
    """vdd25 of the decks: nominal, then the +-STEP decks."""
    return [params["vdd25"], params["vdd25"] + STEP, params["vdd25"] - STEP]


# REPORT
def run_value(found, band, run):
    if run not in found:
        raise measure.MeasureError(f"band {band}: run {run} is missing")
    return found[run]


def band_figures(band, found, sensitivities=False):
    """Sweep, secant, power and sensitivities of one band from its runs."""
    sweep = run_value(found, band, "vd")
    missing = [vd for vd in VD_LEVELS if vd not in sweep]
    if missing:
        raise measure.MeasureError(f"band {band}: vd = {missing} V not measured")
    freqs = [sweep[vd][0] for vd in VD_LEVELS]
    slope, deviation = secant(VD_LEVELS, freqs)
    reference = sweep[0.0][0]
    found_figures = {
        "sweep": (list(VD_LEVELS), freqs),
        "kvco": slope,
        "linearity": deviation,
        "power": max(sweep[vd][1] for vd in VD_LEVELS),
        "vdd25": sensitivity(run_value(found, band, "vdd25_plus"), run_value(found, band, "vdd25_minus"),
                             STEP, reference),
    }
    if sensitivities:
        found_figures["vdd12"] = sensitivity(run_value(found, band, "vdd12_plus"),
                                             run_value(found, band, "vdd12_minus"), STEP, reference)
        found_figures["vcm"] = (run_value(found, band, "vcm_plus")
                                - run_value(found, band, "vcm_minus")) / (2 * STEP)
    return found_figures


def figures(results, whole=True, sensitivities=False):
    """The printed figures from {band: runs}; whole needs bands 0 to 7, and sensitivities the
    common-mode and vdd12 runs."""
    per_band = {band: band_figures(band, found, sensitivities) for band, found in results.items()}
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
    for band in sorted(per_band):
        out[f"ring_vdd25_b{band}_ppm_v"] = 1e6 * per_band[band]["vdd25"]
        if sensitivities:
            out[f"ring_vdd12_b{band}_ppm_v"] = 1e6 * per_band[band]["vdd12"]
    out["ring_vdd25_ppm_v_max"] = 1e6 * max(abs(value["vdd25"]) for value in values)
    if sensitivities:
        out["ring_vdd12_ppm_v_max"] = 1e6 * max(abs(value["vdd12"]) for value in values)
        out["ring_vcm_mhz_v_max"] = measure.worst(value["vcm"] for value in values) / 1e6
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bands", default=None, help="comma list of bands, for a quick look only")
    parser.add_argument("--ideal-bias", action="store_true",
                        help="ideal bias, VCM and VBG in place of bgr, by hand only")
    parser.add_argument("--sensitivities", action="store_true",
                        help="also the response to the control pair's common mode and to vdd12, which "
                             "no row reads (make osc-sensitivities)")
    args = parser.parse_args()

    try:
        ctx = bench.context("osc", args.corner)
        defined = kit.defined_subckts(ctx.netlist.read_text())
        needed = [name for name in NEEDED if not (args.ideal_bias and name == "bgr")]
        missing = [name for name in needed if name not in defined]
        if missing:
            raise kit.KitError(f"{ctx.netlist} defines no {', '.join(missing)}")
        if args.ideal_bias and ctx.signoff:
            raise kit.KitError("--ideal-bias is for runs by hand, not under signoff")
        chosen = list(BANDS) if args.bands is None else [int(word) for word in args.bands.split(",")]
        if not chosen or any(band not in BANDS for band in chosen):
            raise OscError(f"bands {args.bands} are not a list of codes 0 to 7")
        held = None if args.ideal_bias else [seed.bgr(ctx, vdd25) for vdd25 in supplies(ctx.params())]
        results = simulate(ctx, chosen, held, args.ideal_bias, args.sensitivities)
        out = figures(results, whole=args.bands is None, sensitivities=args.sensitivities)
    except (kit.KitError, ngspice.SimulationError, measure.MeasureError, OscError) as error:
        sys.exit(f"osc: {error}")

    for band in sorted(results):
        line = " ".join(f"{results[band]['vd'][vd][0] / 1e9:.4f}" for vd in VD_LEVELS)
        print(f"# band {band}: {line} GHz at vd = {', '.join(f'{vd:+.1f}' for vd in VD_LEVELS)} V",
              file=sys.stderr)
    for name, value in out.items():
        if not numpy.isfinite(value):
            sys.exit(f"osc: {name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
