#!/usr/bin/env python3
import argparse
import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import loop  # noqa: E402
from sporlsim import bands, bench, charge, kit, measure, ngspice, ripple, seed  # noqa: E402

REFERENCE_HZ = 1 / charge.PERIOD
TARGET_HZ = 3.2e9
DELTA_V = 0.3

# The band that the loop picks for 3.2 GHz at each corner (make loop), where the search starts
BAND_GUESS = {"tt": 5, "slow": 7, "fast": 3}
BAND_TRIES = 4
RING_STOP = 6.5e-9

# The edges of the window of codes that the trim may pick, the bottom and top eighth left out
CURVE_CODES = (4, 27)
# At the loop's own code the bench reads the zero and the ripple, so +-5 ps is enough there.
LOCK_POINTS = (5e-12,)
RIPPLE_CYCLES = 2


class PumpError(RuntimeError):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# RING GAIN
def ring_gain(ctx, held, corner):
    """Band, Kvco and the vd that meets 3.2 GHz, from two vd points of the ring with bgr."""
    band = BAND_GUESS.get(corner, 5)
    tried = []
    for _ in range(BAND_TRIES):
        points = [(band, -DELTA_V), (band, DELTA_V)]
        found = bands.sweep(ctx, points, held, stop=RING_STOP, name=f"ring_band{band}")
        low, high = found[points[0]], found[points[1]]
        tried.append((band, low, high))
        if high <= low:
            raise PumpError(f"band {band}: frequency does not rise with vd")
        if TARGET_HZ > high and band < 7:
            band += 1
        elif TARGET_HZ < low and band > 0:
            band -= 1
        else:
            break
        if any(band == seen for seen, _, _ in tried):
            break
    band, low, high = tried[-1]
    kvco = (high - low) / (2 * DELTA_V)
    vd = -DELTA_V + (TARGET_HZ - low) / kvco
    if abs(vd) > DELTA_V:
        raise PumpError(f"3.2 GHz lies outside +-{DELTA_V} V in band {band} "
                        f"({low / 1e9:.3f} to {high / 1e9:.3f} GHz)")
    return band, kvco, vd


# PUMP CURRENT AT EVERY CODE
def icp_deck(ctx, standing, lines_at):
    """Icp at every trim code from bgr's measured icp_ref, up closed, lines and dummies held by
    bench sources."""
    vdd = ctx.params()["vdd"]
    lines = charge.preamble(ctx, "* pump current at every trim code", 0)
    lines += ["", *charge.stand_in(standing), "", "* PUMP",
              f"Vup up 0 {ctx.params()['vdd25']}", "Vupb upb 0 0", "Vdn dn 0 0",
              f"Vdnb dnb 0 {ctx.params()['vdd25']}"]
    for node in ("vcp", "vcn", "dmp", "dmn"):
        lines.append(f"Vhold_{node} {node} 0 {lines_at:.6f}")
    lines += ["Xcp up upb dn dnb vcp vcn dmp dmn trim4 trim3 trim2 trim1 trim0 pd icp_ref cmc vdd12 vdd25 0 cp",
              ".option rshunt=1e12", ".control"]
    for code in range(32):
        for bit in range(5):
            lines.append(f"alter vtrim{bit} = {vdd if (code >> bit) & 1 else 0.0}")
        lines += ["op", "let icp = i(vhold_vcp) * 1e6", f'echo "icp_code{code}_ua = $&icp"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def icp_table(ctx, standing):
    figures, _ = ngspice.run(icp_deck(ctx, standing, standing["vcm"]), ctx.folder, name="icp")
    names = [f"icp_code{code}_ua" for code in range(32)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise PumpError(f"the Icp deck printed no {', '.join(missing[:3])}")
    return {name: figures[name] for name in names}


# FIGURES
def curve_lines(found):
    """charge_slope_code4_p5 and so on for one code."""
    code = found["trim"]
    lines = [f"charge_icp_code{code}_ua = {found['icp_a'] * 1e6:.4f}",
             f"charge_zero_code{code}_ps = {found['zero_s'] * 1e12:.3f}"]
    for step, slope in sorted(found["slopes"].items()):
        lines.append(f"charge_slope_code{code}_{charge.slope_name(step)} = {slope:.4f}")
    return lines


def settling_pct(found):
    """The charge of the last cycle before the measured ones less the first measured one's, both at
    the centre, as a share of the charge that the nearest point adds."""
    nearest = min(abs(step) for step in found["slopes"])
    return 100 * abs(found["settling_c"] - found["charge_centre_c"]) / (found["icp_a"] * nearest)


def lock_figures(found, kvco):
    """Ripple, spur and the buffers' offsets over the last cycles at the centre, which end with the
    first measured one; the first cycle after the operating point is left out."""
    time, waves = found["time"], found["waves"]
    first = charge.SETTLE_CYCLES + 1 - RIPPLE_CYCLES
    if first < 1:
        raise PumpError("the charge deck settles too few cycles at its centre for the ripple")
    start = charge.cycle_start(first)
    amplitude = ripple.fundamental(time, waves["vcp"] - waves["vcn"], start, charge.PERIOD, RIPPLE_CYCLES)
    last = (time >= start + (RIPPLE_CYCLES - 1) * charge.PERIOD) & (time <= start + RIPPLE_CYCLES * charge.PERIOD)
    return {"ripple": amplitude, "spur": ripple.spur_dbc(kvco, amplitude, REFERENCE_HZ),
            "dmp": float((waves["dmp"] - waves["vcp"])[last].mean()),
            "dmn": float((waves["dmn"] - waves["vcn"])[last].mean())}


def main():
    parser = argparse.ArgumentParser(description="Pump bench: charge curve, spur, static phase and Icp at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--max-step-ps", type=float, default=charge.MAX_STEP * 1e12,
                        help="the charge runs' largest time step, to check the slopes against a finer one")
    args = parser.parse_args()
    max_step = args.max_step_ps * 1e-12

    before = children_cpu()
    try:
        ctx = bench.context("pump", args.corner)
        # A mismatch sample feeds only the static phase's row, so it runs what that needs.
        sample = ctx.signoff and bool(os.environ.get("SIGNOFF_SEED"))
        held = seed.bgr(ctx)
        band, kvco, vd = ring_gain(ctx, held, ctx.corner)
        trim = loop.trim_code(loop.ICP_DESIGN * loop.KVCO_DESIGN / kvco * loop.RATIO / 32)
        standing = charge.bias(ctx, held)
        curves, cpu, table = [], {}, {}
        if not sample:
            table = icp_table(ctx, standing)
            for code in CURVE_CODES:
                start = children_cpu()
                curves.append(charge.measure_curve(ctx, standing, code, vd, name=f"charge_code{code}",
                                                   max_step=max_step))
                cpu[code] = children_cpu() - start
        start = children_cpu()
        locked = charge.measure_curve(ctx, standing, trim, vd, LOCK_POINTS, name="lock", max_step=max_step)
        cpu["lock"] = children_cpu() - start
        phase = lock_figures(locked, kvco)
    except (kit.KitError, ngspice.SimulationError, measure.MeasureError, charge.ChargeError, PumpError,
            ValueError) as error:
        sys.exit(f"pump: {error}")

    lines = [
        f"band = {band}",
        f"kvco_mhz_v = {kvco / 1e6:.1f}",
        f"vd_lock_v = {vd:.4f}",
        f"trim = {trim}",
        f"ring_line_load_ff = {charge.RING_LINE_LOAD * 1e15:.0f}",
        f"charge_max_step_ps = {max_step * 1e12:g}",
        f"icp_ref_ua = {standing['icp_ref'] * 1e6:.3f}",
        f"static_phase_ps = {abs(locked['zero_s']) * 1e12:.3f}",
        f"static_offset_ps = {locked['zero_s'] * 1e12:.3f}",
        f"icp_trim_ua = {locked['icp_a'] * 1e6:.4f}",
        f"dmp_vcp_mv = {phase['dmp'] * 1e3:.4f}",
        f"dmn_vcn_mv = {phase['dmn'] * 1e3:.4f}",
        f"ripple_v1_uv = {phase['ripple'] * 1e6:.3f}",
        f"spur_dbc = {phase['spur']:.2f}",
    ]
    for found in curves:
        lines += curve_lines(found)
    if curves:
        slopes = [slope for found in curves for slope in found["slopes"].values()]
        lines += [f"charge_slope_min = {min(slopes):.4f}", f"charge_slope_max = {max(slopes):.4f}"]
    lines.append(f"charge_settling_pct = {max(settling_pct(found) for found in curves + [locked]):.3f}")
    lines += [f"{name} = {value:.4f}" for name, value in table.items()]
    lines += [f"cpu_charge_code{code}_s = {seconds:.1f}" for code, seconds in cpu.items() if code != "lock"]
    lines.append(f"cpu_lock_s = {cpu['lock']:.1f}")
    lines.append(f"cpu_s = {children_cpu() - before:.1f}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
