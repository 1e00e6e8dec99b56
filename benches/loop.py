#!/usr/bin/env python3
import argparse
import datetime
import math
import re
import pathlib
import resource
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from sporlsim import bands, bench, fitted, kit, measure, ngspice, seed  # noqa: E402

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
MSEL = 2
RATIO = 4 * (6 + MSEL)
TARGET_HZ = RATIO * REFERENCE_HZ
DELTA_V = 0.3
ICP_DESIGN = 47e-6
KVCO_DESIGN = 800e6
PHASE_STEP = 1e-9
CHECK_STEP = 200e-12
CHECK_CYCLES = 10
RELEASE = 12e-9
SEL_FOR_PRESET = {0.0: 1, DELTA_V: 2, -DELTA_V: 3}
# divm's first fb edge comes M - 0.5 to M + 0.5 ck cycles after the release, about 10 ns
PRERUN = 14e-9

# cp's trim law: trim4..3 pick the reference width and trim2..0 add units to 20, so that
# Icp = ICP_UNIT * (20 + mantissa) / width, 46.98 uA at code 16 (benches/cp.sp at tt)
TRIM_WIDTHS = (28, 20, 14, 10)
ICP_UNIT = 46.98e-6 * 14 / 20

LOCK_CYCLES = 32
STATIC_CYCLES = 20
LOCK_BAND = 50e-12
POWER_WINDOW = 50e-9

CONTROLS = ["msel1", "msel0", "band2", "band1", "band0", "trim4", "trim3", "trim2", "trim1",
            "trim0", "pd", "sel1", "sel0", "div_rst", "cnt_en", "cnt_clr"]
COUNT = [f"q{bit}" for bit in range(11, -1, -1)]
WAVES = ["ref", "fb", "vcp", "vcn", "c1p", "c1n", "i25", "i12"]
SETTLE_PROBES = ["v(ref)", "v(fb)", "v(vcp)", "v(vcn)", "v(c1p)", "v(c1n)", "i(v25)", "i(v12)"]
FULL_PROBES = ["v(ref)", "v(fb)", "v(xdut.vcp)", "v(xdut.vcn)", "v(xdut.c1p)", "v(xdut.c1n)",
               "i(v25)", "i(v12)", "v(xdut.ck4)"]


class LoopError(RuntimeError):
    pass


# A 1 TOhm shunt on every node gives the floating bias and latch nodes a level, without which the
# whole loop's operating point fails at slow and fast. It leaks 1.5 pA from a control line.
OPTIONS = ".option method=trap rshunt=1e12"

# Trapezoidal integration keeps the ring within 0.25 % of its 4 ps bench at a 10 ps step, but at
# fast its history of the npn13G2 thermal nodes turns to NaN within 0.1 ns of the start
# (doc/failures.md). A transistor run that stops on "Timestep too small" is repeated with gear at
# 5 ps, which is as close (+0.08 % and -0.23 % at fast, at vd = -0.3 and +0.3 V) for twice the
# CPU; later runs of the same bench go straight to gear, and the figures say which ran.
GEAR_OPTIONS = ".option method=gear rshunt=1e12"
GEAR_STEP = 5e-12
TRAN = re.compile(r"^(tran \S+ \S+ 0 )\S+$", re.M)


# CALIBRATION
def trim_current(code):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0..31")
    return ICP_UNIT * (20 + (code & 7)) / TRIM_WIDTHS[code >> 3]


def trim_code(icp):
    """The code whose pump current is nearest icp on a log scale."""
    if icp <= 0:
        raise ValueError(f"pump current {icp} is not positive")
    return min(range(32), key=lambda code: (abs(math.log(trim_current(code) / icp)), code))


def pick_band(found, target):
    """The band whose frequency at vd = 0 is nearest the target, as the search picks it."""
    return min(found, key=lambda band: (abs(found[band] - target), band))


def quadratic(low, mid, high):
    """a and b of f(vd) = a vd^2 + b vd + mid through f(-dV), f(0), f(+dV)."""
    return (high + low - 2 * mid) / (2 * DELTA_V ** 2), (high - low) / (2 * DELTA_V)


def lock_vd(low, mid, high, target):
    """vd at which the quadratic through f(-dV), f(0), f(+dV) meets the target, or None."""
    a, b = quadratic(low, mid, high)
    c = mid - target
    if abs(a) < 1e-30:
        return -c / b if b else None
    disc = b * b - 4 * a * c
    if disc < 0:
        return None
    roots = [(-b + sign * math.sqrt(disc)) / (2 * a) for sign in (1, -1)]
    return min(roots, key=abs)


def choose(ctx, held):
    """Band, Kvco, trim and preset from the ring measured at this corner."""
    at_zero = bands.sweep(ctx, [(band, 0.0) for band in range(8)], held, name="bands")
    found = {band: frequency for (band, _), frequency in at_zero.items()}
    band = pick_band(found, TARGET_HZ)
    edges = bands.sweep(ctx, [(band, -DELTA_V), (band, DELTA_V)], held, name="kvco")
    low, high = edges[(band, -DELTA_V)], edges[(band, DELTA_V)]
    kvco = (high - low) / (2 * DELTA_V)
    if kvco <= 0:
        raise LoopError(f"band {band}: Kvco {kvco / 1e6:.0f} MHz/V is not positive")
    icp = ICP_DESIGN * KVCO_DESIGN / kvco * RATIO / 32
    vd = lock_vd(low, found[band], high, TARGET_HZ)
    preset = min(SEL_FOR_PRESET, key=lambda level: abs(level - vd)) if vd is not None else 0.0
    curve = [(-DELTA_V, low), (0.0, found[band]), (DELTA_V, high)]
    return {"band": band, "bands": found, "kvco": kvco, "trim": trim_code(icp),
            "lock_vd": vd, "preset": preset, "curve": curve, "held": held}


# DECKS
def control_sources(choice, vdd, release, preset_on=True):
    """Bench sources for the codes, each through a kit buffer; sel and div_rst fall at release."""
    level = {name: 0.0 for name in CONTROLS}
    level["msel1"], level["msel0"] = (vdd if MSEL & 2 else 0.0), (vdd if MSEL & 1 else 0.0)
    for bit in range(3):
        level[f"band{bit}"] = vdd if (choice["band"] >> bit) & 1 else 0.0
    for bit in range(5):
        level[f"trim{bit}"] = vdd if (choice["trim"] >> bit) & 1 else 0.0
    stepping = {"div_rst": vdd}
    if preset_on:
        sel = SEL_FOR_PRESET[choice["preset"]]
        stepping.update({"sel1": vdd if sel & 2 else 0.0, "sel0": vdd if sel & 1 else 0.0})
    lines = []
    for name in CONTROLS:
        high = stepping.get(name, 0.0)
        if high:
            source = f"PWL(0 {high} {release:.6e} {high} {release + 50e-12:.6e} 0)"
        else:
            source = f"{level[name]}"
        lines.append(f"V{name} {name}_source 0 {source}")
        lines.append(f"Xbuf_{name} {name} {name}_source vbench 0 sg13g2_buf_1")
    return lines


def preamble(ctx, title, reference_delay, extra=""):
    params = ctx.params()
    netlist = ctx.netlist.read_text() + extra
    defined = kit.defined_subckts(netlist)
    buffers = "" if "sg13g2_buf_1" in defined else kit.stdcells(["sg13g2_buf_1"])
    return [
        title,
        f".include {ctx.header}",
        f".include {ctx.netlist}",
        buffers,
        f".param vdd25={params['vdd25']}",
        "",
        "* SUPPLIES",
        "V25 vdd25 0 {vdd25}",
        "V12 vdd12 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "",
        "* REFERENCE",
        f"Vref ref_source 0 PULSE(0 {{vdd}} {reference_delay:.6e} 40p 40p 4.96n 10n)",
        "Xbuf_ref ref ref_source vbench 0 sg13g2_buf_1",
        "",
        "* CODES THROUGH KIT BUFFERS",
    ]


def finish(stop, max_step, output, probes, initial=""):
    return [
        initial,
        OPTIONS,
        ".control",
        "save " + " ".join(probes),
        f"tran 1p {stop:.6e} 0 {max_step:.3e}",
        f"wrdata {output} " + " ".join(probes),
        ".endc",
        ".end",
    ]


def full_deck(ctx, choice, reference_delay, stop, output, preset_on=True, lines_at=None,
              max_step=10e-12):
    """The whole transistor loop: analog/sporl.spice with every block."""
    vdd = ctx.params()["vdd"]
    lines = preamble(ctx, "* whole loop at N = 32", reference_delay)
    lines.insert(3, f".include {kit.ROOT / 'analog' / 'sporl.spice'}")
    lines += control_sources(choice, vdd, RELEASE, preset_on)
    lines += [
        "",
        "* SPORL",
        "Xdut ref " + " ".join(CONTROLS) + " " + " ".join(COUNT)
        + " lkd fb clk_p clk_n vbg vdd12 vdd25 0 sporl",
        "",
        "* OUTPUT LOAD",
        "Vload vload 0 {vdd25}",
        "Xload clk_p clk_n load_p load_n load_bias 0 vload 0 outbuf",
        "Iload vload load_bias 25u",
        "Cload_p clk_p 0 100f",
        "Cload_n clk_n 0 100f",
        "",
        "* a kick that starts the ring, whose operating point is balanced",
        "Ikick 0 xdut.op0 PULSE(0 200u 10p 10p 10p 100p 1)",
    ]
    levels = {node: f"xdut.{node}" for node in ("vcm", "vcmp", "vcmn")}
    initial = [seed.ic_line(choice["held"], "xdut.xbgr", levels)]
    if lines_at is None:
        # Start the lines and plates where the preset puts them, which the operating point needs.
        vcm, half = choice["held"]["vcm"], choice["preset"] / 2
        lines_at = {"vcp": vcm + half, "vcn": vcm - half, "c1p": vcm + half, "c1n": vcm - half}
    if lines_at:
        initial += [f".ic v(xdut.{node})={value:.6f}" for node, value in lines_at.items()]
    return "\n".join(lines + finish(stop, max_step, output, FULL_PROBES, "\n".join(initial))) + "\n"


def settle_deck(ctx, choice, reference_delay, stop, output, first_edge, max_step=50e-12):
    """Pump, filter, preset and bias on transistors, the ring and dividers behavioural and fitted."""
    vdd = ctx.params()["vdd"]
    coefficients = fitted.fit(choice["curve"])
    frequency = (coefficients[0] + coefficients[1] * choice["preset"]
                 + coefficients[2] * choice["preset"] ** 2) / RATIO
    oscillator = fitted.subcircuit(coefficients, RATIO, fitted.initial_phase(first_edge, frequency))
    lines = preamble(ctx, "* settling run, oscillator and dividers fitted", reference_delay, oscillator)
    lines += control_sources(choice, vdd, RELEASE)
    lines += [
        "",
        "* FITTED OSCILLATOR AND DIVIDERS",
        oscillator,
        "Xosc vcp vcn fb vdd12 0 osc_fit",
        "",
        "* PUMP, FILTER AND BIAS",
        "Xbgr vbg icp_ref ib_ring ib_div2a ib_div2b ib_outbuf ib_ugbp ib_ugbn ib_cmfb vcm vcmp vcmn vdd25 0 bgr",
        "Xpfd ref fb up upb dn dnb lkd div_rst vdd12 0 pfd",
        "Xshift_up up upb up_h upb_h vdd12 vdd25 0 lvshift",
        "Xshift_dn dn dnb dn_h dnb_h vdd12 vdd25 0 lvshift",
        "Xcp up_h upb_h dn_h dnb_h vcp vcn dmp dmn trim4 trim3 trim2 trim1 trim0 pd icp_ref cmc"
        " vdd12 vdd25 0 cp",
        "Xugbp vcp dmp ib_ugbp pd vdd25 0 ugb",
        "Xugbn vcn dmn ib_ugbn pd vdd25 0 ugb",
        "Xcmfb vcp vcn vcm cmc ib_cmfb pd vdd25 0 cmfb",
        "Xlpf vcp vcn c1p c1n 0 lpf",
        "Xpreset vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 0 preset",
        "* the ring's own load on each line, and its bias in place of the unused cells",
        f"Cring_p vcp 0 {RING_LINE_LOAD:g}",
        f"Cring_n vcn 0 {RING_LINE_LOAD:g}",
        "Rbias_ring ib_ring 0 36k",
        "Rbias_div2a ib_div2a 0 36k",
        "Rbias_div2b ib_div2b 0 36k",
        "Rbias_outbuf ib_outbuf 0 36k",
    ]
    initial = seed.ic_line(choice["held"], "xbgr", {node: node for node in ("vcm", "vcmp", "vcmn")})
    return "\n".join(lines + finish(stop, max_step, output, SETTLE_PROBES, initial)) + "\n"


# The ring's steering gates on each control line, 385 fF at tt (benches/ring_cin.sp)
RING_LINE_LOAD = 0.385e-12


# MEASUREMENTS
def seeded(deck, nodeset):
    return deck.replace(OPTIONS, nodeset + "\n" + OPTIONS, 1)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def as_gear(deck):
    if OPTIONS not in deck or not TRAN.search(deck):
        raise LoopError("the deck has no trapezoidal options or tran line to change to gear")
    return TRAN.sub(rf"\g<1>{GEAR_STEP:.3e}", deck.replace(OPTIONS, GEAR_OPTIONS, 1), count=1)


def run(ctx, deck, name, full=True, integration=None):
    """Runs a deck and reads its waves; with integration, a trapezoidal run that fails on its
    time step is repeated with gear, and integration["gear"] records it."""
    before = children_cpu()
    if integration is not None and integration["gear"]:
        ngspice.run(as_gear(deck), ctx.folder, name=f"{name}_gear")
    else:
        try:
            ngspice.run(deck, ctx.folder, name=name)
        except ngspice.SimulationError:
            log = ctx.folder / f"{name}.log"
            if (integration is None or not log.is_file()
                    or "timestep too small" not in log.read_text().lower()):
                raise
            integration["gear"] = True
            ngspice.run(as_gear(deck), ctx.folder, name=f"{name}_gear")
    cpu = children_cpu() - before
    names = WAVES + ["ck4"] if full else WAVES
    time, vectors = ngspice.read_wrdata(ctx.folder / f"{name}.txt", len(names))
    return time, dict(zip(names, vectors)), cpu


def edges(time, wave, vdd, after=0.0):
    found = measure.crossings(time, wave, vdd / 2, "rise")
    return found[found > after]


def phase_offsets(time, waves, vdd, after):
    fb_edges = edges(time, waves["fb"], vdd, after)
    if fb_edges.size == 0:
        raise LoopError("no fb edge after the release")
    ref_edges = edges(time, waves["ref"], vdd, fb_edges[0] - PERIOD / 2)
    ref_edges = ref_edges[ref_edges < time[-1] - PERIOD / 2]
    return ref_edges, measure.edge_offsets(ref_edges, fb_edges)


def power(time, waves, params):
    stop = time[-1]
    return (measure.mean_power(time, -waves["i25"], params["vdd25"], stop - POWER_WINDOW, stop)
            + measure.mean_power(time, -waves["i12"], params["vdd"], stop - POWER_WINDOW, stop))


def settling_figures(time, waves, vdd):
    ref_edges, offsets = phase_offsets(time, waves, vdd, RELEASE)
    if offsets.size < LOCK_CYCLES + 2:
        raise LoopError(f"only {offsets.size} compared cycles after the release")
    settled = offsets[-STATIC_CYCLES:].mean()
    outside = numpy.nonzero(abs(offsets - settled) > LOCK_BAND)[0]
    entered = outside[-1] + 1 if outside.size else 0
    lock_time = ref_edges[min(entered, ref_edges.size - 1)]
    tail = time > time[-1] - POWER_WINDOW
    return {
        "locked": measure.settled(offsets, LOCK_CYCLES, LOCK_BAND),
        "settled": settled,
        "first": offsets[0],
        "lock_time": lock_time - RELEASE,
        "lines": {node: float(waves[node][-1]) for node in ("vcp", "vcn", "c1p", "c1n")},
        "vd": float((waves["vcp"] - waves["vcn"])[tail].mean()),
        "vcm": float(((waves["vcp"] + waves["vcn"]) / 2)[tail].mean()),
    }


def restart_latency(time, waves, vdd):
    found = edges(time, waves["fb"], vdd, RELEASE)
    if found.size == 0:
        raise LoopError("no fb edge after the divider's release")
    return found[0] - RELEASE


def reference_delay(first_fb, offset):
    """Start of the reference, offset before the first fb edge. The reference stays low until
    then, so the released PFD sees no earlier edge whatever the divider's restart latency."""
    first_reference = first_fb - offset
    if first_reference <= RELEASE:
        raise LoopError(f"the first fb edge at {first_fb * 1e9:.2f} ns comes less than "
                        f"{offset * 1e12:.0f} ps after the release")
    return first_reference


def check_figures(time, waves, vdd, first_fb):
    ref_edges, offsets = phase_offsets(time, waves, vdd, RELEASE)
    fb_edges = edges(time, waves["fb"], vdd, RELEASE)
    if fb_edges.size < CHECK_CYCLES + 1:
        raise LoopError(f"only {fb_edges.size} fb edges in the transistor check")
    fb_edges = fb_edges[:CHECK_CYCLES + 1]
    ck_edges = edges(time, waves["ck4"], vdd, RELEASE)
    counts = [int(((ck_edges > start) & (ck_edges <= stop)).sum())
              for start, stop in zip(fb_edges[:-1], fb_edges[1:])]
    periods = numpy.diff(fb_edges)
    c1 = waves["c1p"] - waves["c1n"]
    start = numpy.interp(fb_edges[0], time, c1)
    stop = numpy.interp(fb_edges[-1], time, c1)
    return {
        "count_ok": all(count == RATIO // 4 for count in counts)
        and bool(numpy.all(abs(periods - PERIOD) < 0.01 * PERIOD)),
        "counts": counts,
        "period": float(periods.mean()),
        "c1_step": float(stop - start),
        "correction_ok": stop - start > 0,
        "offsets": offsets[:CHECK_CYCLES],
    }


# RUNS
def two_run(ctx, choice, params, args):
    vdd = params["vdd"]
    results = {"integration": {"gear": False}}

    first_edge = RELEASE + PERIOD / 2 + PHASE_STEP
    delay = reference_delay(first_edge, PHASE_STEP)
    stop = args.stop_us * 1e-6
    deck = settle_deck(ctx, choice, delay, stop, "settle.txt", first_edge)
    time, waves, cpu = run(ctx, deck, "settle", full=False)
    settle = settling_figures(time, waves, vdd)
    results["settle"] = settle
    results["settle_cpu"] = cpu

    # The check starts with the lines and plates where the settling run left them.
    prerun_stop = RELEASE + PRERUN
    deck = full_deck(ctx, choice, prerun_stop + PERIOD, prerun_stop, "restart.txt", preset_on=False,
                     lines_at=settle["lines"])
    before = children_cpu()
    nodeset = seed.whole(ctx, deck, ctx.netlist, "whole_seed")
    cpu_seed = children_cpu() - before
    time, waves, cpu_restart = run(ctx, seeded(deck, nodeset), "restart", integration=results["integration"])
    latency = restart_latency(time, waves, vdd)
    offset = settle["settled"] + CHECK_STEP
    delay = reference_delay(RELEASE + latency, offset)
    stop = RELEASE + latency + (CHECK_CYCLES + 0.5) * PERIOD
    deck = full_deck(ctx, choice, delay, stop, "check.txt", preset_on=False, lines_at=settle["lines"])
    time, waves, cpu = run(ctx, seeded(deck, nodeset), "check", integration=results["integration"])
    results["check"] = check_figures(time, waves, vdd, RELEASE + latency)
    results["latency"] = latency
    results["check_cpu"] = cpu + cpu_restart + cpu_seed
    results["power"] = power(time, waves, params)
    return results


def full_run(ctx, choice, params, args):
    vdd = params["vdd"]
    prerun_stop = RELEASE + PRERUN
    deck = full_deck(ctx, choice, prerun_stop + PERIOD, prerun_stop, "restart.txt")
    before = children_cpu()
    nodeset = seed.whole(ctx, deck, ctx.netlist, "whole_seed")
    cpu_restart = children_cpu() - before
    integration = {"gear": False}
    time, waves, cpu = run(ctx, seeded(deck, nodeset), "restart", integration=integration)
    cpu_restart += cpu
    latency = restart_latency(time, waves, vdd)
    delay = reference_delay(RELEASE + latency, PHASE_STEP)
    stop = args.stop_us * 1e-6
    time, waves, cpu = run(ctx, seeded(full_deck(ctx, choice, delay, stop, "full.txt"), nodeset), "full",
                           integration=integration)
    return {"settle": settling_figures(time, waves, vdd), "latency": latency, "integration": integration,
            "full_cpu": cpu + cpu_restart, "power": power(time, waves, params)}


def report(choice, results, args):
    """The figures as name = value lines."""
    lines = []
    for band, frequency in sorted(choice["bands"].items()):
        lines.append(f"band{band}_ghz = {frequency / 1e9:.4f}")
    lines.append(f"band = {choice['band']}")
    lines.append(f"kvco_mhz_v = {choice['kvco'] / 1e6:.1f}")
    lines.append(f"trim = {choice['trim']}")
    lines.append(f"preset_vd = {choice['preset']}")
    settle = results["settle"]
    lines.append(f"settle_locked = {int(settle['locked'])}")
    lines.append(f"static_phase_ps = {abs(settle['settled']) * 1e12:.3f}")
    lines.append(f"settled_offset_ps = {settle['settled'] * 1e12:.3f}")
    lines.append(f"first_offset_ps = {settle['first'] * 1e12:.1f}")
    lines.append(f"lock_time_us = {settle['lock_time'] * 1e6:.4f}")
    lines.append(f"vd_settled_v = {settle['vd']:.4f}")
    lines.append(f"vcm_settled_v = {settle['vcm']:.4f}")
    lines.append(f"restart_latency_ns = {results['latency'] * 1e9:.3f}")
    lines.append(f"power_mw = {results['power'] * 1e3:.3f}")
    if args.full:
        lines.append(f"locked = {int(settle['locked'])}")
        lines.append(f"full_sim_us = {args.stop_us:g}")
        lines.append(f"full_cpu_s = {results['full_cpu']:.1f}")
        lines.append(f"full_gear = {int(results['integration']['gear'])}")
        return lines
    check = results["check"]
    lines.append(f"check_count_ok = {int(check['count_ok'])}")
    lines.append(f"check_fb_period_ns = {check['period'] * 1e9:.4f}")
    lines.append(f"check_c1_step_mv = {check['c1_step'] * 1e3:.4f}")
    lines.append(f"check_correction_ok = {int(check['correction_ok'])}")
    lines.append(f"locked = {int(settle['locked'] and check['count_ok'] and check['correction_ok'])}")
    lines.append(f"settle_sim_us = {args.stop_us:g}")
    lines.append(f"settle_cpu_s = {results['settle_cpu']:.1f}")
    lines.append(f"check_cpu_s = {results['check_cpu']:.1f}")
    lines.append(f"check_gear = {int(results['integration']['gear'])}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Loop at N = 32 from preset codes and a phase step.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--full", action="store_true",
                        help="the whole loop on transistors alone, in place of the two runs")
    parser.add_argument("--stop-us", type=float, default=1.5)
    parser.add_argument("--record", type=pathlib.Path, help="also write the figures to this file")
    parser.add_argument("--cells", type=pathlib.Path,
                        help="with --full, a cell file in place of analog/ (the behavioural stand-ins)")
    args = parser.parse_args()
    if args.cells and not args.full:
        parser.error("--cells goes with --full")

    try:
        name = "loop-behavioural" if args.cells else "loop-full" if args.full else "loop"
        ctx = bench.context(name, args.corner, args.cells)
        params = ctx.params()
        choice = choose(ctx, seed.bgr(ctx))
        results = (full_run if args.full else two_run)(ctx, choice, params, args)
    except (kit.KitError, ngspice.SimulationError, measure.MeasureError, LoopError, ValueError) as error:
        sys.exit(f"loop: {error}")
    lines = report(choice, results, args)
    print("\n".join(lines))
    if args.record:
        record(args, lines)


def record(args, lines):
    command = "python3 benches/loop.py " + " ".join(sys.argv[1:])
    text = [f"# Loop run at {args.corner}", "",
            f"Generated by benches/loop.py (`{command}`) on {datetime.date.today().isoformat()}, on the",
            "schematic with estimated wire loads. Every block is transistors"
            + (" in the whole run." if args.full else " in the check run; the settling run has the"
               " ring and dividers behavioural and fitted at this corner."),
            "", "```", *lines, "```", ""]
    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text("\n".join(text))


if __name__ == "__main__":
    main()
