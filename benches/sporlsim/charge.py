"""The pump's charge per reference cycle against the fb offset, with the PFD and shifters in the path."""

import numpy

from . import kit, measure, ngspice, ripple, seed

PERIOD = 10e-9
FIRST_EDGE = 5e-9
EDGE = 40e-12
BEFORE = 2e-9
POINTS = (5e-12, 20e-12, 100e-12, 300e-12)

# Cycles at the first offset before any is read, for the dummies and the lines' common mode to
# leave the operating point; the last of them is read again as a check.
SETTLE_CYCLES = 2

# The search brackets the zero with cycles SEARCH_STEP either side of its guess, and moves the
# guess at most SEARCH_RUNS times and never beyond SEARCH_REACH.
SEARCH_STEP = 20e-12
SEARCH_RUNS = 3
SEARCH_REACH = 1e-9

# The ring's steering gates on each line, 385 fF at tt (benches/ring_cin.sp), stand in for the
# ring itself, whose 3.2 GHz transient would cost about ten times the rest of the deck.
RING_LINE_LOAD = 385e-15

# Halved to 5 ps, this step moved no slope at +-5 ps by more than 2 % (doc/blocks/cp.md).
MAX_STEP = 10e-12
# The search only places the measured cycles, which then read their own charge at the centre, so
# it takes a coarser step.
SEARCH_MAX_STEP = 200e-12
OPTIONS = ".option method=trap rshunt=1e12"

BIAS_CURRENTS = ("icp_ref", "ib_ugbp", "ib_ugbn", "ib_cmfb")
BIAS_LEVELS = ("vcm", "vcmp", "vcmn")
BGR_OUTPUTS = ("icp_ref", "ib_ring", "ib_div2a", "ib_div2b", "ib_outbuf", "ib_ugbp", "ib_ugbn", "ib_cmfb")
PROBES = ["i(vqp)", "i(vqn)", "v(vcp)", "v(vcn)", "v(dmp)", "v(dmn)"]
WAVES = ["iqp", "iqn", "vcp", "vcn", "dmp", "dmn"]

# Nodes that the deck drives or starts by .ic, and the dummies, which follow their buffers; a seed
# from another deck leaves them alone.
DRIVEN = {"vdd25", "vdd12", "vbench", "vcm", "vcmp", "vcmn", "pd", "sel1", "sel0", "div_rst",
          "ref_source", "fb_source", "vcp", "vcn", "c1p", "c1n", "dmp", "dmn", "cp_p", "cp_n",
          *(f"trim{bit}" for bit in range(5))}


class ChargeError(RuntimeError):
    pass


# BIAS
def bias_deck(ctx, held):
    """bgr alone at the corner with a diode on every output, each behind a probe."""
    params = ctx.params()
    lines = ["* bgr's outputs for the charge deck", f".include {ctx.header}", f".include {ctx.netlist}",
             f"V25 vdd25 0 {params['vdd25']}",
             "Xbgr vbg " + " ".join(f"{net}_out" for net in BGR_OUTPUTS) + " vcm vcmp vcmn vdd25 0 bgr"]
    for net in BGR_OUTPUTS:
        lines += [f"Vprobe_{net} {net}_out {net} 0", f"XDload_{net} {net} {net} 0 0 sg13_hv_nmos w=6u l=1u"]
    # No shunts here: with them Newton and gmin stepping both miss bgr's working point.
    lines += [".nodeset" + seed.ic_line(held, "xbgr", {level: level for level in BIAS_LEVELS}).removeprefix(".ic"),
              ".control", "op"]
    lines += [f'echo "{net} = $&i(vprobe_{net})"' for net in BIAS_CURRENTS]
    lines += [f'echo "{level} = $&v({level})"' for level in BIAS_LEVELS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias(ctx, held):
    """bgr's output currents and levels at this corner, for the stand-in of the charge deck."""
    figures, _ = ngspice.run(bias_deck(ctx, held), ctx.folder, name="charge_bias")
    missing = [net for net in BIAS_CURRENTS + BIAS_LEVELS if net not in figures]
    if missing:
        raise ChargeError(f"the bias deck printed no {', '.join(missing)}")
    if not all(figures[net] > 0 for net in BIAS_CURRENTS):
        raise ChargeError("a bias current of bgr is not positive")
    return {net: figures[net] for net in BIAS_CURRENTS + BIAS_LEVELS}


def stand_in(bias_values):
    lines = ["* STAND-IN for bgr: its outputs as measured at this corner. The pump sees only their DC",
             "* levels within a cycle, and bgr's own operating point costs more than the rest of the deck."]
    lines += [f"I{net} vdd25 {net} {bias_values[net]:.6e}" for net in BIAS_CURRENTS]
    lines += [f"V{level} {level} 0 {bias_values[level]:.6f}" for level in BIAS_LEVELS]
    return lines


# DECKS
def preamble(ctx, title, trim):
    params = ctx.params()
    vdd = params["vdd"]
    netlist = ctx.netlist.read_text()
    lines = [title, f".include {ctx.header}", f".include {ctx.netlist}"]
    if "sg13g2_buf_1" not in kit.defined_subckts(netlist):
        lines.append(kit.stdcells(["sg13g2_buf_1"]))
    lines += ["", "* SUPPLIES", f"V25 vdd25 0 {params['vdd25']}", f"V12 vdd12 0 {vdd}",
              f"Vbench vbench 0 {vdd}", "", "* CODES"]
    if not 0 <= trim <= 31:
        raise ChargeError(f"trim code {trim} is outside 0..31")
    for bit in range(5):
        lines.append(f"Vtrim{bit} trim{bit} 0 {vdd if (trim >> bit) & 1 else 0.0}")
    lines += ["Vpd pd 0 0", "Vsel1 sel1 0 0", "Vsel0 sel0 0 0", "Vrst div_rst 0 0"]
    return lines


def fb_source(offsets, vdd):
    """PWL of fb: one rising edge a cycle at the reference edge plus its offset, falling half a
    period later, 40 ps edges."""
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        rise = FIRST_EDGE + cycle * PERIOD + offset
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return "PWL(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def deck(ctx, bias_values, trim, vd, offsets, output, nodeset="", max_step=MAX_STEP):
    """PFD, shifters, pump, buffers, CM amplifier, filter and preset (off), pulsing as in lock with
    one fb offset a cycle, the lines and plates started at VCM +- vd/2.

    The dummies are left to their buffers: held to the lines by .ic, a buffer with a few mV of
    mismatch offset saturated against the hold and took several cycles to recover."""
    vdd = ctx.params()["vdd"]
    stop = cycle_start(len(offsets))
    lines = preamble(ctx, "* pump charge against the fb offset", trim)
    lines += ["", *stand_in(bias_values), "",
              "* REFERENCE AND FEEDBACK THROUGH KIT BUFFERS",
              f"Vref ref_source 0 PULSE(0 {vdd} {FIRST_EDGE - EDGE / 2:.6e} {EDGE:g} {EDGE:g} "
              f"{PERIOD / 2 - EDGE:.6e} {PERIOD:g})",
              f"Vfb fb_source 0 {fb_source(offsets, vdd)}",
              "Xbuf_ref ref ref_source vbench 0 sg13g2_buf_1",
              "Xbuf_fb fb fb_source vbench 0 sg13g2_buf_1",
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
              ""]
    vcm = bias_values["vcm"]
    lines.append(".ic " + " ".join(f"v({node})={vcm + sign * vd / 2:.6f}" for node, sign in
                                   (("vcp", 1), ("c1p", 1), ("vcn", -1), ("c1n", -1))))
    if nodeset:
        lines.append(nodeset)
    lines += [OPTIONS, ".control", "save " + " ".join(PROBES),
              f"tran 1p {stop:.6e} 0 {max_step:.3e}",
              f"wrdata {output} " + " ".join(PROBES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def icp_deck(ctx, bias_values, trim, vd):
    """Icp at the code: up closed, the lines and dummies held at VCM +- vd/2 by bench sources, the
    sinks set by the pump's own reference."""
    vdd25 = ctx.params()["vdd25"]
    vcm = bias_values["vcm"]
    lines = preamble(ctx, "* pump current at one code", trim)
    lines += ["", *stand_in(bias_values), "", "* SWITCHES, LINES AND DUMMIES",
              f"Vup up_h 0 {vdd25}", "Vupb upb_h 0 0", "Vdn dn_h 0 0", f"Vdnb dnb_h 0 {vdd25}"]
    for node, sign in (("vcp", 1), ("dmp", 1), ("vcn", -1), ("dmn", -1)):
        lines.append(f"Vhold_{node} {node} 0 {vcm + sign * vd / 2:.6f}")
    lines += ["Xcp up_h upb_h dn_h dnb_h vcp vcn dmp dmn trim4 trim3 trim2 trim1 trim0 pd icp_ref cmc"
              " vdd12 vdd25 0 cp",
              ".option rshunt=1e12", ".control", "op",
              "let icp = (i(vhold_vcp) - i(vhold_vcn)) / 2", 'echo "icp = $&icp"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_current(ctx, bias_values, trim, vd, name):
    figures, _ = ngspice.run(icp_deck(ctx, bias_values, trim, vd), ctx.folder, name=name)
    if "icp" not in figures:
        raise ChargeError(f"{name}: the Icp deck printed no icp")
    if not figures["icp"] > 0:
        raise ChargeError(f"{name}: Icp is {figures['icp']:.3g} A, so the lines are pulled the wrong way")
    return figures["icp"]


# SEED
def seed_from(log, driven=DRIVEN):
    """.nodeset of a deck's initial transient solution, for the next deck of the same cells; the
    nodes that a deck drives or holds itself and the devices' own inner nodes are left out."""
    values = seed.initial_solution(log)
    held = [f"v({node})={value:.6g}" for node, value in values.items()
            if node not in driven and "#" not in node and not node.endswith((".t", ".dt"))
            and numpy.isfinite(value)]
    return ".nodeset " + " ".join(held) if held else ""


# READING
def cycle_start(cycle):
    return FIRST_EDGE + cycle * PERIOD - BEFORE


def cycle_charges(time, current, cycles):
    """Charge of current in each of the given cycles, each from BEFORE ahead of its ref edge for one
    period."""
    return [ripple.window_charge(time, current, cycle_start(cycle), cycle_start(cycle) + PERIOD)
            for cycle in cycles]


def differential(waves):
    return (waves["iqp"] - waves["iqn"]) / 2


def zero_between(offsets, charges):
    """The offset at which the charge crosses zero, straight between the two neighbouring offsets
    that bracket it, or None where no pair does. The charge must rise with the offset."""
    order = numpy.argsort(offsets)
    offsets = numpy.asarray(offsets, dtype=float)[order]
    charges = numpy.asarray(charges, dtype=float)[order]
    if offsets.size < 2 or numpy.any(numpy.diff(offsets) <= 0):
        raise measure.MeasureError("the zero needs two or more distinct offsets")
    if not numpy.all(numpy.isfinite(charges)):
        raise measure.MeasureError("a charge is not a number")
    if numpy.any(numpy.diff(charges) <= 0):
        raise measure.MeasureError("the charge does not rise with the fb offset at every offset")
    for (low, high), (q_low, q_high) in zip(zip(offsets, offsets[1:]), zip(charges, charges[1:])):
        if q_low <= 0 <= q_high:
            return float(low - q_low * (high - low) / (q_high - q_low))
    return None


def slopes(centre, charge_centre, offsets, charges, icp):
    """The charge against offset over Icp between the centre and each other offset, by the offset
    from the centre."""
    if not icp > 0:
        raise measure.MeasureError(f"Icp {icp} is not positive")
    found = {}
    for offset, charge in zip(offsets, charges):
        step = offset - centre
        if abs(step) < 1e-15:
            continue
        found[round(step, 15)] = (charge - charge_centre) / (step * icp)
    return found


def plan(points):
    """The measured run's offsets from its centre: the centre, then each point late and early,
    the smallest first."""
    offsets = [0.0]
    for point in sorted(points):
        if not point > 0:
            raise ChargeError(f"point {point} is not a positive offset")
        offsets += [point, -point]
    return offsets


# RUNS
def run(ctx, bias_values, trim, vd, offsets, name, nodeset="", max_step=MAX_STEP):
    """One transient: SETTLE_CYCLES at the first offset, then one cycle at each offset; the charge
    of each measured cycle, the waves, and a seed for the next deck."""
    schedule = [offsets[0]] * SETTLE_CYCLES + list(offsets)
    text = deck(ctx, bias_values, trim, vd, schedule, f"{name}.txt", nodeset, max_step)
    _, log = ngspice.run(text, ctx.folder, name=name)
    time, vectors = ngspice.read_wrdata(ctx.folder / f"{name}.txt", len(PROBES))
    waves = dict(zip(WAVES, vectors))
    charges = cycle_charges(time, differential(waves), range(SETTLE_CYCLES - 1, len(schedule)))
    return {"charges": charges[1:], "settling_c": charges[0], "time": time, "waves": waves,
            "seed": seed_from(log) or nodeset}


def search(ctx, bias_values, trim, vd, name, max_step=SEARCH_MAX_STEP):
    """A first zero-charge offset from cycles SEARCH_STEP either side of a guess, moved towards the
    zero until a pair brackets it, and a seed for the next deck at this code."""
    guess, nodeset = 0.0, ""
    for attempt in range(SEARCH_RUNS):
        offsets = [guess, guess - SEARCH_STEP, guess + SEARCH_STEP]
        found = run(ctx, bias_values, trim, vd, offsets, f"{name}_search{attempt}", nodeset, max_step)
        nodeset = found["seed"]
        zero = zero_between(offsets, found["charges"])
        if zero is not None:
            return zero, nodeset
        guess, slope = ripple.zero_offset(offsets, found["charges"])
        if abs(guess) > SEARCH_REACH:
            break
    raise ChargeError(f"{name}: no zero of the charge within {SEARCH_RUNS} searches and "
                      f"{SEARCH_REACH * 1e9:g} ns (last guess {guess * 1e12:.1f} ps, slope {slope * 1e6:.3g} uA)")


def measure_curve(ctx, bias_values, trim, vd, points=POINTS, name="charge", max_step=MAX_STEP):
    """The zero-charge offset, the DC Icp at the code, and the slope of the charge over Icp between
    the zero and each point either side of it.

    Each deck after the first is seeded from the one before at the same code, which spares its
    gmin stepping; a seed from another code slowed the operating point down."""
    icp = pump_current(ctx, bias_values, trim, vd, f"{name}_icp")
    centre, nodeset = search(ctx, bias_values, trim, vd, name)
    offsets = [centre + step for step in plan(points)]
    found = run(ctx, bias_values, trim, vd, offsets, name, nodeset, max_step)
    charges = found["charges"]
    nearest = min(points)
    local = (charges[1] - charges[2]) / (2 * nearest)
    if not local > 0:
        raise ChargeError(f"{name}: the charge falls as fb comes {nearest * 1e12:g} ps later")
    return {"trim": trim, "icp_a": icp, "zero_s": centre - charges[0] / local, "centre_s": centre,
            "charge_centre_c": charges[0], "settling_c": found["settling_c"], "offsets_s": offsets,
            "charges_c": charges,
            "slopes": slopes(centre, charges[0], offsets, charges, icp),
            "time": found["time"], "waves": found["waves"]}


def slope_name(step):
    """charge_slope_p5 for +5 ps, charge_slope_m300 for -300 ps."""
    picoseconds = round(step * 1e12)
    return f"{'p' if picoseconds > 0 else 'm'}{abs(picoseconds)}"
