#!/usr/bin/env python3
import argparse
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import loop  # noqa: E402
from sporlsim import bands, bench, kit, measure, ngspice, ripple, seed  # noqa: E402

PERIOD = 10e-9
REFERENCE_HZ = 1 / PERIOD
FIRST_EDGE = 5e-9
EDGE = 40e-12
TARGET_HZ = 3.2e9
DELTA_V = 0.3

# The band that the loop picks for 3.2 GHz at each corner (make loop), where the search starts
BAND_GUESS = {"tt": 5, "slow": 7, "fast": 3}
BAND_TRIES = 4
RING_STOP = 6.5e-9

# Cycles of one run: two to settle, two at zero offset for the ripple, then one each at -STEP and
# +STEP. The charge of the last three gives the zero-charge offset.
WARMUP = 2
RIPPLE_CYCLES = 2
STEP = 25e-12
OFFSETS = (0.0, -STEP, STEP)
BEFORE = 2e-9

# The ring's steering gates on each line, 385 fF at tt (benches/ring_cin.sp), stand in for the
# ring itself, whose 3.2 GHz transient would cost about ten times the rest of this bench.
RING_LINE_LOAD = 385e-15

# Nothing moves between the pulses, and the edges get their own steps; a 100 ps limit cost twice
# the CPU and moved the zero-charge offset by 0.3 ps.
OPTIONS = ".option method=trap rshunt=1e12"
MAX_STEP = 500e-12
PROBES = ["i(vqp)", "i(vqn)", "v(vcp)", "v(vcn)", "v(dmp)", "v(dmn)"]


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


# DECKS
def common(ctx, title):
    params = ctx.params()
    netlist = ctx.netlist.read_text()
    extra = "" if "sg13g2_buf_1" in kit.defined_subckts(netlist) else kit.stdcells(["sg13g2_buf_1"])
    return [
        title,
        f".include {ctx.header}",
        f".include {ctx.netlist}",
        extra,
        f".param vdd25={params['vdd25']}",
        "",
        "* SUPPLIES",
        "V25 vdd25 0 {vdd25}",
        "V12 vdd12 0 {vdd}",
        "",
        "* BIAS",
        "Xbgr vbg icp_ref ib_ring ib_div2a ib_div2b ib_outbuf ib_ugbp ib_ugbn ib_cmfb vcm vcmp vcmn"
        " vdd25 0 bgr",
        "* loads of the bias outputs that this bench does not use",
        "Rload_ring ib_ring 0 22k",
        "Rload_div2a ib_div2a 0 36k",
        "Rload_div2b ib_div2b 0 36k",
        "Rload_outbuf ib_outbuf 0 36k",
    ]


def code_sources(trim, vdd):
    lines = ["", "* CODES"]
    for bit in range(5):
        lines.append(f"Vtrim{bit} trim{bit} 0 {vdd if (trim >> bit) & 1 else 0.0}")
    lines += ["Vpd pd 0 0", "Vsel1 sel1 0 0", "Vsel0 sel0 0 0", "Vrst div_rst 0 0"]
    return lines


def pump_dc(lines_at):
    return [
        "",
        "* PUMP",
        "Vup up 0 {vdd25}",
        "Vupb upb 0 0",
        "Vdn dn 0 0",
        "Vdnb dnb 0 {vdd25}",
        f"Vline_p vcp 0 {lines_at:.6f}",
        f"Vline_n vcn 0 {lines_at:.6f}",
        f"Vdummy_p dmp 0 {lines_at:.6f}",
        f"Vdummy_n dmn 0 {lines_at:.6f}",
        "Xcp up upb dn dnb vcp vcn dmp dmn trim4 trim3 trim2 trim1 trim0 pd ibias cmc vdd12 vdd25 0 cp",
    ]


def reference_deck(ctx, held):
    """bgr's icp_ref into the pump at trim 16."""
    vdd = ctx.params()["vdd"]
    lines = common(ctx, "* bgr's pump reference")
    lines += code_sources(16, vdd)
    lines += pump_dc(held["vcm"])
    lines += [
        "Vsense icp_ref ibias 0",
        "Rload_ugbp ib_ugbp 0 36k",
        "Rload_ugbn ib_ugbn 0 36k",
        "Rload_cmfb ib_cmfb 0 36k",
        seed.ic_line(held, "xbgr", {"vcm": "vcm", "vcmp": "vcmp", "vcmn": "vcmn"}).replace(".ic", ".nodeset", 1),
        ".option rshunt=1e12",
        ".control",
        "op",
        "let icp_ref_ua = i(vsense) * 1e6",
        'echo "icp_ref_ua = $&icp_ref_ua"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def icp_deck(ctx, reference, lines_at):
    """Icp at every trim code from bgr's reference current, up closed, lines and dummies held by
    bench sources. bgr itself is left out because its operating point needs the transient
    fallback at every code, 4 s each."""
    params = ctx.params()
    vdd = params["vdd"]
    lines = ["* pump current at every trim code", f".include {ctx.header}", f".include {ctx.netlist}",
             f".param vdd25={params['vdd25']}", "V25 vdd25 0 {vdd25}", "V12 vdd12 0 {vdd}",
             f"Iref vdd25 ibias {reference:.6e}"]
    lines += code_sources(0, vdd)
    lines += pump_dc(lines_at)
    lines.append(".control")
    for code in range(32):
        for bit in range(5):
            lines.append(f"alter vtrim{bit} = {vdd if (code >> bit) & 1 else 0.0}")
        lines += ["op", "let icp = i(vline_p) * 1e6", f'echo "icp_code{code}_ua = $&icp"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fb_source(offsets, vdd):
    """PWL of fb: one rising edge a cycle at the reference edge plus its offset, falling half a
    period later, 40 ps edges."""
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        rise = FIRST_EDGE + cycle * PERIOD + offset
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return "PWL(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def lock_deck(ctx, held, trim, offsets, vd, output):
    """PFD, shifters, pump, buffers, CM amplifier, filter and preset with bgr, pulsing as in lock."""
    vdd = ctx.params()["vdd"]
    stop = FIRST_EDGE + len(offsets) * PERIOD - BEFORE + 0.1e-9
    lines = common(ctx, "* pump pulsing in lock")
    lines += code_sources(trim, vdd)
    lines += [
        "",
        "* REFERENCE AND FEEDBACK THROUGH KIT BUFFERS",
        f"Vref ref_source 0 PULSE(0 {vdd} {FIRST_EDGE - EDGE / 2:.6e} {EDGE:g} {EDGE:g} "
        f"{PERIOD / 2 - EDGE:.6e} {PERIOD:g})",
        f"Vfb fb_source 0 {fb_source(offsets, vdd)}",
        "Xbuf_ref ref ref_source vdd12 0 sg13g2_buf_1",
        "Xbuf_fb fb fb_source vdd12 0 sg13g2_buf_1",
        "",
        "* PHASE DETECTOR AND SHIFTERS",
        "Xpfd ref fb up upb dn dnb lkd div_rst vdd12 0 pfd",
        "Clkd lkd 0 5f",
        "Xshift_up up upb up_h upb_h vdd12 vdd25 0 lvshift",
        "Xshift_dn dn dnb dn_h dnb_h vdd12 vdd25 0 lvshift",
        "",
        "* PUMP, BUFFERS, CM AMPLIFIER, FILTER AND PRESET",
        "* zero-volt sources between the pump and the lines read its charge",
        "Xcp up_h upb_h dn_h dnb_h cp_p cp_n dmp dmn trim4 trim3 trim2 trim1 trim0 pd icp_ref cmc"
        " vdd12 vdd25 0 cp",
        "Vqp cp_p vcp 0",
        "Vqn cp_n vcn 0",
        "Xugbp vcp dmp ib_ugbp pd vdd25 0 ugb",
        "Xugbn vcn dmn ib_ugbn pd vdd25 0 ugb",
        "Xcmfb vcp vcn vcm cmc div_rst ib_cmfb pd vdd25 0 cmfb",
        "Xlpf vcp vcn c1p c1n 0 lpf",
        "Xpreset vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 0 preset",
        f"Cring_p vcp 0 {RING_LINE_LOAD:g}",
        f"Cring_n vcn 0 {RING_LINE_LOAD:g}",
        "",
        seed.ic_line(held, "xbgr", {"vcm": "vcm", "vcmp": "vcmp", "vcmn": "vcmn"}),
    ]
    vcm = held["vcm"]
    lines += [f".ic v({node})={vcm + sign * vd / 2:.6f}" for node, sign in
              (("vcp", 1), ("c1p", 1), ("dmp", 1), ("vcn", -1), ("c1n", -1), ("dmn", -1))]
    lines += [
        OPTIONS,
        ".control",
        "save " + " ".join(PROBES),
        f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
        f"wrdata {output} " + " ".join(PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS
def run_lock(ctx, held, trim, offsets, vd, name):
    ngspice.run(lock_deck(ctx, held, trim, offsets, vd, f"{name}.txt"), ctx.folder, name=name)
    time, waves = ngspice.read_wrdata(ctx.folder / f"{name}.txt", len(PROBES))
    return time, dict(zip(("iqp", "iqn", "vcp", "vcn", "dmp", "dmn"), waves))


def cycle_start(cycle):
    return FIRST_EDGE + cycle * PERIOD - BEFORE


def lock_figures(ctx, held, trim, vd, kvco):
    """Zero-charge offset, ripple and spur from one run in lock."""
    offsets = [0.0] * (WARMUP + RIPPLE_CYCLES) + list(OFFSETS[1:])
    time, waves = run_lock(ctx, held, trim, offsets, vd, "lock")
    current = (waves["iqp"] - waves["iqn"]) / 2
    measured = range(len(offsets) - len(OFFSETS), len(offsets))
    charges = [ripple.window_charge(time, current, cycle_start(cycle), cycle_start(cycle) + PERIOD)
               for cycle in measured]
    zero, slope = ripple.zero_offset(OFFSETS, charges)
    start = cycle_start(WARMUP)
    amplitude = ripple.fundamental(time, waves["vcp"] - waves["vcn"], start, PERIOD, RIPPLE_CYCLES)
    last = time >= start + (RIPPLE_CYCLES - 1) * PERIOD
    last &= time <= start + RIPPLE_CYCLES * PERIOD
    return {
        "offset": zero,
        "slope": slope,
        "charge_zero": charges[0],
        "ripple": amplitude,
        "spur": ripple.spur_dbc(kvco, amplitude, REFERENCE_HZ),
        "dmp": float((waves["dmp"] - waves["vcp"])[last].mean()),
        "dmn": float((waves["dmn"] - waves["vcn"])[last].mean()),
    }


def main():
    parser = argparse.ArgumentParser(description="Pump bench: spur, static phase and Icp at one corner.")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    before = children_cpu()
    try:
        ctx = bench.context("pump", args.corner)
        held = seed.bgr(ctx)
        band, kvco, vd = ring_gain(ctx, held, ctx.corner)
        trim = loop.trim_code(loop.ICP_DESIGN * loop.KVCO_DESIGN / kvco * loop.RATIO / 32)
        reference, _ = ngspice.run(reference_deck(ctx, held), ctx.folder, name="reference")
        if "icp_ref_ua" not in reference:
            raise PumpError("the reference deck printed no icp_ref_ua")
        figures, _ = ngspice.run(icp_deck(ctx, reference["icp_ref_ua"] * 1e-6, held["vcm"]),
                                 ctx.folder, name="icp")
        codes = [f"icp_code{code}_ua" for code in range(32)]
        missing = [name for name in codes if name not in figures]
        if missing:
            raise PumpError(f"the Icp deck printed no {', '.join(missing[:3])}")
        phase = lock_figures(ctx, held, trim, vd, kvco)
    except (kit.KitError, ngspice.SimulationError, measure.MeasureError, PumpError, ValueError) as error:
        sys.exit(f"pump: {error}")

    lines = [
        f"band = {band}",
        f"kvco_mhz_v = {kvco / 1e6:.1f}",
        f"vd_lock_v = {vd:.4f}",
        f"trim = {trim}",
        f"ring_line_load_ff = {RING_LINE_LOAD * 1e15:.0f}",
        f"icp_ref_ua = {reference['icp_ref_ua']:.3f}",
        f"static_phase_ps = {abs(phase['offset']) * 1e12:.3f}",
        f"static_offset_ps = {phase['offset'] * 1e12:.3f}",
        f"dmp_vcp_mv = {phase['dmp'] * 1e3:.4f}",
        f"dmn_vcn_mv = {phase['dmn'] * 1e3:.4f}",
        f"icp_slope_ua = {phase['slope'] * 1e6:.2f}",
        f"charge_at_zero_fc = {phase['charge_zero'] * 1e15:.4f}",
        f"ripple_v1_uv = {phase['ripple'] * 1e6:.3f}",
        f"spur_dbc = {phase['spur']:.2f}",
    ]
    lines += [f"{name} = {figures[name]:.4f}" for name in codes]
    lines.append(f"cpu_s = {children_cpu() - before:.1f}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
