#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import importlib
import importlib.util
import math
import pathlib
import re
import resource
import sys
import time as clock

import numpy

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(1, str(HERE.parent / "tests" / "logic"))

from sporlsim import bands, bench, fitted, kit, measure, ngspice, seed  # noqa: E402

import cosim  # noqa: E402

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
MSEL = 2
RATIO = 4 * (6 + MSEL)
TARGET_HZ = RATIO * REFERENCE_HZ
DELTA_V = 0.3
ICP_DESIGN = 47e-6
KVCO_DESIGN = 1050e6
PHASE_STEP = 1e-9
RELEASE = 12e-9
REFERENCE_START = 1e-9
SEL_FOR_PRESET = {0.0: 1, DELTA_V: 2, -DELTA_V: 3}
BAND_STOP = 8e-9

# CHECK RUN
# The reference starts CHECK_LEAD after the first fb edge, about 130 ps from the settled offset
# with the bench buffer. The mean fb period over the ten cycles moves by a tenth of the step that
# the loop removes, so a larger step would use up the 0.2 % bound by itself.
CHECK_LEAD = 60e-12
CHECK_CYCLES = 10
CHECK_TAIL = 1e-9
CHECK_RELEASE = 4e-9

# cp's trim law: trim4..3 pick the reference width and trim2..0 add units to 20, so that
# Icp = ICP_UNIT * (20 + mantissa) / width, 46.98 uA at code 16 (benches/cp.sp at tt with the
# first plan's reference ratio, to which the linear pump returns)
TRIM_WIDTHS = (28, 20, 14, 10)
ICP_UNIT = 46.98e-6 * 14 / 20

LOCK_CYCLES = 32
STATIC_CYCLES = 20
LOCK_BAND = 50e-12
DRIFT_LIMIT = 5e-12
PERIOD_TOLERANCE = 0.002
CHARGE_TOLERANCE = 0.5
LEAST_STEP = 100e-12
LEAST_VD_SPREAD = 0.5e-3
POWER_WINDOW = 50e-9

# Loaded lines at tt, half circuit (benches/lines_ac.sp), and the filter's R and C at the slow and
# fast passive corners against tt (benches/lpf.sp)
R_ZERO = 4.960e3
C1_HALF = 62.25e-12
C2_LINE = 2.950e-12
R_SCALE = {"typ": 1.0, "wcs": 5.526 / 4.951, "bcs": 4.439 / 4.951}
C_SCALE = {"typ": 1.0, "wcs": 68.03 / 61.85, "bcs": 55.68 / 61.85}

CONTROLS = ["msel1", "msel0", "band2", "band1", "band0", "trim4", "trim3", "trim2", "trim1",
            "trim0", "pd", "sel1", "sel0", "div_rst", "cnt_en", "cnt_clr"]
COUNT = [f"q{bit}" for bit in range(11, -1, -1)]
WAVES = ["ref", "fb", "vcp", "vcn", "c1p", "c1n", "i25", "i12"]
SETTLE_WAVES = WAVES + ["pump_p", "pump_n"]
SETTLE_PROBES = ["v(ref)", "v(fb)", "v(vcp)", "v(vcn)", "v(c1p)", "v(c1n)", "i(v25)", "i(v12)",
                 "i(vpump_p)", "i(vpump_n)"]
FULL_PROBES = ["v(ref)", "v(fb)", "v(xdut.vcp)", "v(xdut.vcn)", "v(xdut.c1p)", "v(xdut.c1n)",
               "i(v25)", "i(v12)", "v(xdut.ck4)"]


class LoopError(RuntimeError):
    pass


# A 1 TOhm shunt on every node gives the floating bias and latch nodes a level, without which the
# whole loop's operating point fails at slow and fast. It leaks 1.5 pA from a control line. KLU
# gives the same waves as the default sparse solver for 10 % (settling) to 19 % (check) less CPU.
OPTIONS = ".option method=trap rshunt=1e12 klu"

# Plain trapezoidal integration rings in the npn13G2 thermal nodes of the transistor loop and stops
# at 82 ps at fast on a NaN. A little damping (xmu = 0.49) runs it through at a 10 ps step with the
# ring within 0.3 % of its 4 ps bench (check_ring_fit_error_pct). Keep xmu near 0.5, because 0.4
# reads the ring 1.4 % fast.
TRANSISTOR_OPTIONS = ".option method=trap xmu=0.49 rshunt=1e12 klu"
TIMESTEP_COLLAPSE = re.compile(r"timestep too small", re.I)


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


def sweep_in_halves(ctx, points, held, name):
    """bands.sweep with its points split between two ngspice runs side by side."""
    half = (len(points) + 1) // 2
    parts = [(points[:half], f"{name}_a"), (points[half:], f"{name}_b")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(bands.sweep, ctx, part, held, BAND_STOP, label) for part, label in parts if part]
        found = {}
        for run in runs:
            found.update(run.result())
    return found


def choice_from(found, band, low, high, held):
    """Kvco, trim and preset for band from its frequencies at -dV and +dV and every band's at 0."""
    kvco = (high - low) / (2 * DELTA_V)
    if kvco <= 0:
        raise LoopError(f"band {band}: Kvco {kvco / 1e6:.0f} MHz/V is not positive")
    icp = ICP_DESIGN * KVCO_DESIGN / kvco * RATIO / 32
    vd = lock_vd(low, found[band], high, TARGET_HZ)
    preset = min(SEL_FOR_PRESET, key=lambda level: abs(level - vd)) if vd is not None else 0.0
    curve = [(-DELTA_V, low), (0.0, found[band]), (DELTA_V, high)]
    return {"band": band, "bands": found, "kvco": kvco, "trim": trim_code(icp),
            "lock_vd": vd, "preset": preset, "curve": curve, "held": held}


def choose(ctx, held):
    """Band, Kvco, trim and preset from the ring measured at this corner."""
    at_zero = sweep_in_halves(ctx, [(band, 0.0) for band in range(8)], held, "bands")
    found = {band: frequency for (band, _), frequency in at_zero.items()}
    band = pick_band(found, TARGET_HZ)
    edges = sweep_in_halves(ctx, [(band, -DELTA_V), (band, DELTA_V)], held, "kvco")
    return choice_from(found, band, edges[(band, -DELTA_V)], edges[(band, DELTA_V)], held)


# LOGIC
CTRL, BAND, TRIM = 0, 1, 2
STANDBY, BAND_OVERRIDE, TRIM_OVERRIDE = 0x04, 0x10, 0x20
FIRST_WRITE = 2
RELEASE_BOUND = 100  # cycles the logic alone is given to release the loop
CODE_OUTPUTS = ["msel0", "msel1", "band0", "band1", "band2", "trim0", "trim1", "trim2", "trim3",
                "trim4", "pd", "sel0", "sel1", "div_rst"]
STATUS_OUTPUTS = ["locked", "lol", "cal_err", "busy", "valid"]
LOGIC_WAVES = CODE_OUTPUTS + [f"logic_{name}" for name in STATUS_OUTPUTS]

# div_rst crosses half the rail this long after the ref edge of the release: d_cosim's 1 ns output
# delay, then the bridge and the kit buffer (1.07 ns for cnt_en in benches/logic.py).
RELEASE_DELAY = 1.07e-9
TARGET_COUNT = 32 * RATIO // 4


def register_writes(choice):
    """Writes that hold the logic in standby with both overrides, load the bench's codes and the
    preset level, and wake it."""
    overrides = MSEL | BAND_OVERRIDE | TRIM_OVERRIDE
    level = SEL_FOR_PRESET[choice["preset"]]
    return [(CTRL, overrides | STANDBY), (BAND, choice["band"] | level << 4),
            (TRIM, choice["trim"]), (CTRL, overrides)]


def logic_stimulus(writes, names):
    stimulus = cosim.Stimulus(names)
    stimulus.set(0, rst_n=0)
    stimulus.set(1, rst_n=1)
    # The settling run has no fcount and no ÷4 clock, so q holds the count of a ring on target.
    # The logic's count check after lock passes by construction there.
    stimulus.bus(0, "q", TARGET_COUNT, 12)
    for index, (address, value) in enumerate(writes):
        stimulus.write(FIRST_WRITE + index, address, value)
    return stimulus


def logic_deck(stimulus_file, cycles, output):
    outputs = [f"v_{name}" for name in cosim.OUTPUTS]
    return "\n".join([
        "sporl_logic alone through the loop bench's register writes",
        f"astim [{' '.join(cosim.INPUTS)}] stim",
        f".model stim d_source input_file=\"{stimulus_file}\"",
        cosim.instance(outputs=[f"d_{name}" for name in cosim.OUTPUTS]),
        f"aout [{' '.join('d_' + name for name in cosim.OUTPUTS)}] [{' '.join(outputs)}] out",
        ".model out dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p",
        *[f"R{name} {name} 0 1meg" for name in outputs],
        ".control",
        f"tran 0.5n {cycles * cosim.PERIOD_NS}n 0 0.5n",
        f"wrdata {output} " + " ".join(f"v({name})" for name in outputs),
        ".endc",
        ".end",
    ]) + "\n"


def logic_fields(bits):
    """Codes and flags from output bits by name."""
    def field(name, width):
        return sum(bits[f"{name}{bit}"] << bit for bit in range(width))
    found = {name: field(name, width) for name, width in (("msel", 2), ("band", 3), ("trim", 5),
                                                          ("sel", 2))}
    found.update({name: bits[name] for name in ("pd", "div_rst") if name in bits})
    found.update({name: bits[name] for name in STATUS_OUTPUTS if name in bits})
    return found


def wanted_codes(choice):
    return {"msel": MSEL, "band": choice["band"], "trim": choice["trim"],
            "level": SEL_FOR_PRESET[choice["preset"]]}


def release_cycle(time, waves, wanted, start):
    """The reference cycle whose edge releases the loop, from the logic's outputs sampled 4 ns after
    each edge from start on; stops unless the codes, the preset level and the flags are wanted."""
    def sample(cycle):
        at = (cycle * cosim.PERIOD_NS + 4) * 1e-9
        return logic_fields({name: int(numpy.interp(at, time, waves[name]) > 0.5) for name in waves})

    for cycle in range(start, RELEASE_BOUND):
        found = sample(cycle)
        if found["div_rst"]:
            continue
        found["level"] = sample(cycle - 1)["sel"]
        wrong = {name: found[name] for name in wanted if found[name] != wanted[name]}
        if found["sel"] or found["pd"] or not found["valid"] or found["cal_err"]:
            wrong.update({name: found[name] for name in ("sel", "pd", "valid", "cal_err")})
        if wrong:
            raise LoopError("the logic released the loop with "
                            + ", ".join(f"{name} {value}" for name, value in wrong.items())
                            + f", not {wanted}; check the register writes")
        return cycle
    last = sample(RELEASE_BOUND - 1)
    raise LoopError(f"the logic did not release the loop within {RELEASE_BOUND} cycles of reset "
                    f"(div_rst {last['div_rst']}, busy {last['busy']}, cal_err {last['cal_err']}, "
                    f"pd {last['pd']}); check the register writes")


def logic_release(ctx, writes, choice):
    """Runs the logic alone on the bench's writes and returns the release cycle and the stimulus
    file that the settling run replays."""
    folder = ctx.folder / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    alone = folder / "alone.txt"
    alone.write_text(logic_stimulus(writes, cosim.INPUTS).text(RELEASE_BOUND))
    try:
        cosim.run_deck(logic_deck(alone, RELEASE_BOUND, "alone_out.txt"), folder, name="alone",
                       timeout=300)
    except cosim.CosimError as error:
        raise LoopError(f"the logic alone: {error}") from error
    time, vectors = ngspice.read_wrdata(folder / "alone_out.txt", len(cosim.OUTPUTS))
    cycle = release_cycle(time, dict(zip(cosim.OUTPUTS, vectors)), wanted_codes(choice),
                          FIRST_WRITE + len(writes))
    replay = folder / "settle_stimulus.txt"
    names = [name for name in cosim.INPUTS if name not in ("ref_clk", "lkd")]
    replay.write_text(logic_stimulus(writes, names).text(RELEASE_BOUND))
    return cycle, replay


def logic_lines(stimulus_file):
    """sporl_logic through d_cosim, its codes through kit buffers onto the blocks' control lines."""
    driven = set(CODE_OUTPUTS) | set(STATUS_OUTPUTS)
    inputs = [{"ref_clk": "d_ref", "lkd": "d_lkd"}.get(name, f"d_{name}") for name in cosim.INPUTS]
    outputs = [f"d_{name}" if name in driven else f"d_unused{index}"
               for index, name in enumerate(cosim.OUTPUTS)]
    stimulated = [f"d_{name}" for name in cosim.INPUTS if name not in ("ref_clk", "lkd")]
    return [
        "* LOGIC",
        "* Its clock is a second kit buffer on the reference source, so that no bridge sits on ref.",
        "Xbuf_ref_logic ref_logic ref_source vbench 0 sg13g2_buf_1",
        "asense [ref_logic lkd] [d_ref d_lkd] sense",
        ".model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        f"astim [{' '.join(stimulated)}] stim",
        f".model stim d_source input_file=\"{stimulus_file}\"",
        cosim.instance(inputs=inputs, outputs=outputs).rstrip(),
        f"acodes [{' '.join('d_' + name for name in CODE_OUTPUTS)}] "
        f"[{' '.join(name + '_logic' for name in CODE_OUTPUTS)}] codes",
        ".model codes dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p",
        *[f"Xbuf_{name} {name} {name}_logic vbench 0 sg13g2_buf_1" for name in CODE_OUTPUTS],
        f"astatus [{' '.join('d_' + name for name in STATUS_OUTPUTS)}] "
        f"[{' '.join('logic_' + name for name in STATUS_OUTPUTS)}] status",
        ".model status dac_bridge out_low=0 out_high=1 t_rise=40p t_fall=40p",
    ]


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


def finish(stop, max_step, output, probes, initial="", options=OPTIONS):
    return [
        initial,
        options,
        ".control",
        "save " + " ".join(probes),
        f"tran 1p {stop:.6e} 0 {max_step:.3e}",
        f"wrdata {output} " + " ".join(probes),
        ".endc",
        ".end",
    ]


def finish_on_fb(stop, max_step, output, probes, initial, vdd, lead, length=None, first=()):
    """Control lines that run until the first fb edge, start the reference lead after it, and run
    on to stop, or for length after that edge, with the lines first before the run.

    The reference stays off until then, so the released PFD sees fb first whatever the divider's
    restart latency, and no separate run is needed to find it."""
    lines = [
        initial,
        TRANSISTOR_OPTIONS,
        ".control",
        "save " + " ".join(probes),
        *first,
        f"stop when v(fb) > {vdd / 2:.4f}",
        f"tran 1p {stop:.6e} 0 {max_step:.3e}",
        "let fb_stop = time[length(time) - 1]",
        f"if fb_stop < {stop:.6e}",
        f"  let ref_start = fb_stop + {lead:.4e}",
        f"  alter @vref[pulse] = [ 0 {vdd:.4f} $&ref_start 40p 40p 4.96n 10n ]",
        "  delete all",
    ]
    if length is not None:
        lines += [f"  let run_end = fb_stop + {length:.4e}", "  stop when time > $&run_end"]
    return lines + [
        "  resume",
        "end",
        "echo \"fb_stop_s = $&fb_stop\"",
        f"wrdata {output} " + " ".join(probes),
        ".endc",
        ".end",
    ]


def full_deck(ctx, choice, stop, output, release, lead, preset_on=True, lines_at=None,
              max_step=10e-12, length=None):
    """The whole transistor loop: analog/sporl.spice with every block."""
    vdd = ctx.params()["vdd"]
    lines = preamble(ctx, "* whole loop at N = 32", 1.0)
    top = kit.ROOT / "analog" / "sporl.spice"
    lines.insert(3, f".include {top}")
    # the top level's own kit cells (the buf_4 after divm) are in no listed cell
    missing = kit.used_stdcells(top.read_text()) - kit.defined_subckts(ctx.netlist.read_text())
    if missing:
        lines.insert(4, kit.stdcells(sorted(missing)))
    lines += control_sources(choice, vdd, release, preset_on)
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
        lines_at = line_levels(choice["held"]["vcm"], choice["preset"])
    if lines_at:
        initial += [f".ic v(xdut.{node})={value:.6f}" for node, value in lines_at.items()]
    # Above 27 C every HBT starts off in the operating point, without which Newton fails at 125 C
    # (seed.off_lines).
    hbts = seed.hbt_devices([ctx.netlist.read_text(), top.read_text(), "\n".join(lines)])
    if not hbts:
        raise LoopError("the whole loop's netlist places no npn13G2")
    control = finish_on_fb(stop, max_step, output, FULL_PROBES, "\n".join(initial), vdd, lead, length,
                           seed.off_lines(hbts, ctx.params()["temp"]))
    return "\n".join(lines + control) + "\n"


def line_levels(vcm, vd):
    """Lines and plates at common mode vcm and difference vd, as they sit in lock."""
    return {"vcp": vcm + vd / 2, "vcn": vcm - vd / 2, "c1p": vcm + vd / 2, "c1n": vcm - vd / 2}


def reference_edge(cycle):
    """Middle of the reference's rising edge that starts cycle."""
    return REFERENCE_START + 20e-12 + cycle * PERIOD


def phase_step(frequency):
    """The step after the release: fb late when the ring starts slow at the preset level, early
    when it starts fast.

    The fitted divider starts when div_rst falls, about 1 ns after a reference edge. A late first
    edge is then more than 9.9 ns away, which only a ring slower than the target reaches without an
    earlier edge. The phase and the frequency error then point the same way, and the loop settles
    without the swing through zero that a step against the frequency error gives."""
    return PHASE_STEP if frequency <= REFERENCE_HZ else -PHASE_STEP


def settle_deck(ctx, choice, release, stop, output, stimulus_file, max_step):
    """Pump, filter, preset and bias on transistors, the logic through d_cosim, and the ring and
    dividers behavioural and fitted. The fitted divider holds its phase while div_rst is high, and
    its first fb edge after the release comes the step after the next reference edge."""
    coefficients = fitted.fit(choice["curve"])
    frequency = (coefficients[0] + coefficients[1] * choice["preset"]
                 + coefficients[2] * choice["preset"] ** 2) / RATIO
    edge = reference_edge(release)
    start = fitted.initial_phase(edge + PERIOD + phase_step(frequency), frequency,
                                 edge + RELEASE_DELAY)
    oscillator = fitted.subcircuit(coefficients, RATIO, start, reset=True)
    lines = preamble(ctx, "* settling run, oscillator and dividers fitted", REFERENCE_START, oscillator)
    lines[-1] = ""
    lines += logic_lines(stimulus_file)
    lines += [
        "",
        "* FITTED OSCILLATOR AND DIVIDERS",
        oscillator,
        "Xosc vcp vcn fb div_rst vdd12 0 osc_fit",
        "",
        "* PUMP, FILTER AND BIAS",
        "Xbgr vbg icp_ref ib_ring ib_div2a ib_div2b ib_outbuf ib_ugbp ib_ugbn ib_cmfb vcm vcmp vcmn vdd25 0 bgr",
        "Xpfd ref fb up upb dn dnb lkd div_rst vdd12 0 pfd",
        "Xshift_up up upb up_h upb_h vdd12 vdd25 0 lvshift",
        "Xshift_dn dn dnb dn_h dnb_h vdd12 vdd25 0 lvshift",
        "Xcp up_h upb_h dn_h dnb_h pump_p pump_n dmp dmn trim4 trim3 trim2 trim1 trim0 pd icp_ref cmc"
        " vdd12 vdd25 0 cp",
        "Vpump_p pump_p vcp 0",
        "Vpump_n pump_n vcn 0",
        "Xugbp vcp dmp ib_ugbp pd vdd25 0 ugb",
        "Xugbn vcn dmn ib_ugbn pd vdd25 0 ugb",
        "Xcmfb vcp vcn vcm cmc div_rst ib_cmfb pd vdd25 0 cmfb",
        "Xlpf vcp vcn c1p c1n 0 lpf",
        "Xpreset vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 0 preset",
        "* the ring's own load on each line, and its bias in place of the unused cells",
        f"Cring_p vcp 0 {RING_LINE_LOAD:g}",
        f"Cring_n vcn 0 {RING_LINE_LOAD:g}",
        "Rbias_ring ib_ring 0 22k",
        "Rbias_div2a ib_div2a 0 36k",
        "Rbias_div2b ib_div2b 0 36k",
        "Rbias_outbuf ib_outbuf 0 36k",
    ]
    initial = [seed.ic_line(choice["held"], "xbgr", {node: node for node in ("vcm", "vcmp", "vcmn")})]
    # d_cosim drives every output low in the operating point, before its reset values arrive 1 ns
    # later, so the preset is off there. The lines and plates start at the preset level, without
    # which the operating point fails at slow.
    lines_at = line_levels(choice["held"]["vcm"], choice["preset"])
    initial += [f".ic v({node})={value:.6f}" for node, value in lines_at.items()]
    probes = SETTLE_PROBES + [f"v({name})" for name in LOGIC_WAVES]
    return "\n".join(lines + finish(stop, max_step, output, probes, "\n".join(initial))) + "\n"


# A 100 ps step limit in place of 50 ps saves 19 % of the settling run's CPU. At tt it moved no
# cycle's phase error by more than 15 ps after a 0.9 ns step, the settled offset by 0.06 ps and vd
# by 0.6 mV.
SETTLE_STEP = 100e-12

# The loop's slow tail is the filter zero's. Cut short, the runs of 2026-12-21 drift over their last
# 20 cycles by 3.2, 4.9 and 5.2 ps at tt after 1.6, 1.5 and 1.4 us, against 5 ps, and by 0.9 ps
# or less at slow and fast; 1.8 us leaves 1.3 ps at tt.
SETTLE_AFTER_US = 1.8

# The ring's steering gates on each control line, 385 fF at tt (benches/ring_cin.sp)
RING_LINE_LOAD = 0.385e-12


# MEASUREMENTS
def seeded(deck, nodeset):
    return deck.replace(TRANSISTOR_OPTIONS, nodeset + "\n" + TRANSISTOR_OPTIONS, 1)


def run(ctx, deck, name, names):
    """Runs a deck and reads its waves; returns (time, waves by name, figures, CPU seconds)."""
    figures, _, cpu = ngspice.run_timed(deck, ctx.folder, name=name)
    time, vectors = ngspice.read_wrdata(ctx.folder / f"{name}.txt", len(names))
    return time, dict(zip(names, vectors)), figures, cpu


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


def settling_figures(time, waves, vdd, release=RELEASE):
    ref_edges, offsets = phase_offsets(time, waves, vdd, release)
    if offsets.size < LOCK_CYCLES + 2:
        raise LoopError(f"only {offsets.size} compared cycles after the release")
    settled = offsets[-STATIC_CYCLES:].mean()
    outside = numpy.nonzero(abs(offsets - settled) > LOCK_BAND)[0]
    entered = outside[-1] + 1 if outside.size else 0
    lock_time = ref_edges[min(entered, ref_edges.size - 1)]
    drift = measure.drift(offsets, STATIC_CYCLES)
    tail = time > time[-1] - POWER_WINDOW
    return {
        "locked": measure.settled(offsets, LOCK_CYCLES, LOCK_BAND) and abs(drift) < DRIFT_LIMIT,
        "settled": settled,
        "drift": drift,
        "first": offsets[0],
        "lock_time": lock_time - release,
        "ref_edges": ref_edges,
        "offsets": offsets,
        "vd": float((waves["vcp"] - waves["vcn"])[tail].mean()),
        "vcm": float(((waves["vcp"] + waves["vcn"]) / 2)[tail].mean()),
    }


def pump_current(time, waves, ref_edges, offsets):
    """Icp from the settling run: the slope of each cycle's differential pump charge against its
    phase offset, which holds the pump's own current at this corner and trim."""
    differential = (waves["pump_p"] - waves["pump_n"]) / 2
    inside = (ref_edges - PERIOD / 2 >= time[0]) & (ref_edges + PERIOD / 2 <= time[-1])
    charges = measure.window_charges(time, differential, ref_edges[inside] - PERIOD / 2,
                                     ref_edges[inside] + PERIOD / 2)
    return measure.line(offsets[inside], charges, least_spread=LEAST_STEP)[0]


def predicted_c1_step(ref_edges, offsets, settled, icp, end, passives=None):
    """Change of c1p - c1n that the pump's charge predicts by the time end.

    Each cycle's charge Icp x, with x = e - s the cycle's offset from the settled one, enters each
    line of the half circuit and is shared between C2 and C1 through R with the time constant
    tau = R C1 C2 / (C1 + C2), so the plates' difference moves by
        2 Icp x / (C1 + C2) * (1 - exp(-(end - t) / tau)),
    t being the cycle's later edge; a cycle that ends after end adds nothing. R and C are the
    loaded lines' at tt, scaled to the passive corner."""
    offsets = numpy.asarray(offsets, dtype=float)
    passives = passives or {}
    resistance = R_ZERO * R_SCALE[passives.get("res", "typ")]
    c1 = C1_HALF * C_SCALE[passives.get("cap", "typ")]
    c2 = C2_LINE * C_SCALE[passives.get("cap", "typ")]
    tau = resistance * c1 * c2 / (c1 + c2)
    later = numpy.maximum(ref_edges, ref_edges + offsets)
    shared = numpy.where(later < end, 1 - numpy.exp(-(end - numpy.minimum(later, end)) / tau), 0.0)
    return 2 * icp * float(numpy.sum((offsets - settled) * shared)) / (c1 + c2)


def check_figures(time, waves, vdd, release, settled, icp, passives=None):
    """Count, mean fb period and C1 change of the check run, against the charge that the pump's
    measured current and the run's own phase offsets predict."""
    fb_all = edges(time, waves["fb"], vdd, release)
    if fb_all.size < CHECK_CYCLES + 1:
        raise LoopError(f"only {fb_all.size} fb edges in the transistor check")
    fb_edges = fb_all[:CHECK_CYCLES + 1]
    start, end = fb_edges[0], fb_edges[-1]
    ref_edges = edges(time, waves["ref"], vdd, start - PERIOD / 2)
    ref_edges = ref_edges[ref_edges < end + PERIOD / 2]
    if ref_edges.size < CHECK_CYCLES:
        raise LoopError(f"only {ref_edges.size} reference edges in the transistor check")
    offsets = measure.edge_offsets(ref_edges, fb_all)
    ck_edges = edges(time, waves["ck4"], vdd, release)
    counts = [int(((ck_edges > low) & (ck_edges <= high)).sum())
              for low, high in zip(fb_edges[:-1], fb_edges[1:])]
    period = (end - start) / CHECK_CYCLES
    c1 = waves["c1p"] - waves["c1n"]
    step = float(numpy.interp(end, time, c1) - numpy.interp(start, time, c1))
    predicted = predicted_c1_step(ref_edges, offsets, settled, icp, end, passives)
    weighted = predicted_c1_step(ref_edges, offsets, settled, 1.0, end) * (C1_HALF + C2_LINE) / 2
    judged = abs(weighted) >= LEAST_STEP
    ratio = step / predicted if predicted else float("nan")
    window = (time >= start) & (time <= end)
    return {
        "count_ok": all(count == RATIO // 4 for count in counts),
        "counts": counts,
        "period": period,
        "period_ok": bool(abs(period - PERIOD) <= PERIOD_TOLERANCE * PERIOD),
        "c1_step": step,
        "c1_predicted": predicted,
        "c1_ratio": ratio,
        "correction_ok": bool(judged and abs(ratio - 1) <= CHARGE_TOLERANCE),
        "offsets": offsets,
        "vd": float((waves["vcp"] - waves["vcn"])[window].mean()),
    }


def check_kvco(time, waves, vdd, release):
    """The ring's gain in the check run, the vd it was taken at and the ring's drift: N over each fb
    period, which is the ring's mean frequency over it, fitted by least squares to vd averaged over
    the same period and to the period's middle in time, and the mean of those vd averages.

    The ring still drifts in the check run (14 MHz/us in a trial at slow), and without the time
    term that drift reads as gain (629 in place of 747 MHz/V there). The windows lie between fb
    edges, not shifted back by the 0.3 to 0.4 ns from the ring to fb, which moves the gain by
    about 1 %."""
    fb_edges = edges(time, waves["fb"], vdd, release)[:CHECK_CYCLES + 1]
    if fb_edges.size < 5:
        raise LoopError(f"only {fb_edges.size} fb edges to take the check run's Kvco from")
    periods = numpy.diff(fb_edges)
    middles = (fb_edges[:-1] + fb_edges[1:]) / 2
    try:
        averages = measure.window_charges(time, waves["vcp"] - waves["vcn"], fb_edges[:-1],
                                          fb_edges[1:]) / periods
    except measure.MeasureError as error:
        raise LoopError(f"the check run's Kvco: {error}") from error
    if numpy.ptp(averages) < LEAST_VD_SPREAD:
        raise LoopError(f"the check run's vd spreads over {numpy.ptp(averages) * 1e3:.2f} mV, too "
                        f"little to take Kvco from")
    terms = numpy.column_stack([averages, middles - middles.mean(), numpy.ones_like(averages)])
    (kvco, drift, _), *_ = numpy.linalg.lstsq(terms, RATIO / periods, rcond=None)
    if not kvco > 0:
        raise LoopError(f"the check run's Kvco reads {kvco / 1e6:.0f} MHz/V, not positive")
    return float(kvco), float(averages.mean()), float(drift)


def model_kvco(fitted_model, band, vd):
    """The fitted model's Kvco in band at vd, the slope of its quadratic there."""
    params, _, linear = fitted_model
    rows = params["ring"]["f_hz"]
    if not 0 <= band < len(rows) or rows[band] is None:
        raise LoopError(f"the model's fit has no ring curve for band {band}")
    return float(linear.quadratic_at(*linear.ring_curve(params, band), vd)[1])


def ring_error(choice, check):
    """The check run's ring frequency (N over the mean fb period) against the ring bench's fit at
    the run's mean vd, in parts."""
    c0, c1, c2 = fitted.fit(choice["curve"])
    vd = check["vd"]
    return RATIO / check["period"] / (c0 + c1 * vd + c2 * vd * vd) - 1


# RUNS
def settle_job(ctx, choice, args, release, stimulus_file, max_step=SETTLE_STEP, name="settle"):
    stop = reference_edge(release) + args.stop_us * 1e-6
    deck = settle_deck(ctx, choice, release, stop, f"{name}.txt", stimulus_file, max_step)
    return run(ctx, deck, name, SETTLE_WAVES + LOGIC_WAVES)


def settle_alone(ctx, choice, params, args):
    """The settling run without the check run or the model, for timing it by hand; each reference
    cycle's phase offset goes to settle_offsets.txt so that two runs can be compared cycle by cycle."""
    vdd = params["vdd"]
    release, stimulus_file = logic_release(ctx, register_writes(choice), choice)
    time, waves, _, cpu = settle_job(ctx, choice, args, release, stimulus_file)
    logic = logic_figures(time, waves, vdd, choice)
    settle = settling_figures(time, waves, vdd, logic["release"])
    numpy.savetxt(ctx.folder / "settle_offsets.txt",
                  numpy.column_stack([settle["ref_edges"], settle["offsets"]]),
                  header="reference edge (s), fb - ref (s)")
    return [f"settle_locked = {int(settle['locked'])}",
            f"settled_offset_ps = {settle['settled'] * 1e12:.3f}",
            f"settle_drift_ps = {settle['drift'] * 1e12:.3f}",
            f"first_offset_ps = {settle['first'] * 1e12:.1f}",
            f"lock_time_us = {settle['lock_time'] * 1e6:.4f}",
            f"vd_settled_v = {settle['vd']:.4f}",
            f"logic_release_ns = {logic['release'] * 1e9:.3f}",
            f"logic_locked = {logic['locked']}",
            f"settle_sim_us = {args.stop_us:g}",
            f"settle_cpu_s = {cpu:.1f}"]


def logic_figures(time, waves, vdd, choice):
    """The release that div_rst shows, the codes on the buffered lines after it, and the logic's
    status at the end of the settling run."""
    falls = measure.crossings(time, waves["div_rst"], vdd / 2, "fall")
    if falls.size != 1:
        raise LoopError(f"div_rst fell {falls.size} times in the settling run, not once, so the "
                        f"logic never released the loop or took it back to calibrate")
    release = float(falls[0])

    def code(name, width, at):
        return sum(int(numpy.interp(at, time, waves[f"{name}{bit}"]) > vdd / 2) << bit
                   for bit in range(width))

    after, before = release + PERIOD / 2, release - PERIOD / 2
    found = {"msel": code("msel", 2, after), "band": code("band", 3, after),
             "trim": code("trim", 5, after), "level": code("sel", 2, before)}
    wanted = wanted_codes(choice)
    if found != wanted:
        raise LoopError(f"the control lines carried {found} at the release, not {wanted}")

    status = {name: int(waves[f"logic_{name}"][-1] > 0.5) for name in STATUS_OUTPUTS}
    rises = measure.crossings(time, waves["logic_locked"], 0.5, "rise")
    status["lock_time"] = float(rises[0] - release) if rises.size else float("nan")
    status["release"] = release
    return status


def model_bench_module():
    """benches/model.py as a module; loading it puts the project's root ahead of benches/, where
    model/ is a package."""
    spec = importlib.util.spec_from_file_location("model_bench", HERE / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_job(ctx):
    """The model's loop-only fit at this corner, which takes nothing from the loop's runs."""
    model_bench = model_bench_module()
    trim_function = model_bench.trim_function()
    try:
        params = model_bench.fit_for_loop(ctx, trim_function,
                                          log=lambda text: print(text, file=sys.stderr))
    except model_bench.fit.FitError as error:
        raise LoopError(f"the model's fit: {error}") from error
    return params, trim_function, importlib.import_module("model.linear")


def model_loop(choice, fitted_model, gain=1.0):
    """The model's loop at ratio MSEL and at the bench's own trim code, its pump current and charge
    law the model's, with the loop gain scaled by gain."""
    params, _, linear = fitted_model

    def bench_code(count_plus, count_minus, msel):
        return choice["trim"]

    try:
        return linear.loop_at(params, MSEL, bench_code, gain=gain)
    except linear.LinearError as error:
        raise LoopError(f"the model's loop: {error}") from error


def model_comparison(choice, fitted_model, offsets, settled):
    """The model's phase error after the measured step against the settling run's, cycle by cycle
    from the first reference edge after the release, both taken about the settled offset. The model
    runs at the bench's trim code and starts from the preset level less its own lock point, so that
    it carries the same frequency error as the run. The same comparison with the model's loop gain
    halved and doubled shows whether the figure can tell a wrong gain."""
    params, trim_function, linear = fitted_model
    model_trim = linear.loop_at(params, MSEL, trim_function)["code"]
    loop = model_loop(choice, fitted_model)
    level = {0.0: 0.0, DELTA_V: params["preset"]["delta_v"], -DELTA_V: -params["preset"]["delta_v"]}
    start_vd = level[choice["preset"]] - loop["vd_v"]
    measured = numpy.asarray(offsets, dtype=float) - settled

    def error(gain):
        modelled = linear.trajectory(model_loop(choice, fitted_model, gain), float(measured[0]),
                                     measured.size, start_vd)
        return measure.trajectory_error(measured, modelled), modelled

    step_error, modelled = error(1.0)
    return {"step_error": step_error, "step_error_half": error(0.5)[0],
            "step_error_double": error(2.0)[0], "model_trim": model_trim,
            "model_kvco": loop["kvco_hz_v"], "model_icp": loop["icp_a"], "model_band": loop["band"],
            "model_start_vd": start_vd, "worst_cycle": int(numpy.argmax(numpy.abs(measured - modelled))),
            "measured": measured, "modelled": modelled}


def check_job(ctx, choice):
    """Seed and check run, with every block on transistors and the lines where the fitted ring
    meets the target, which is where the settling run ends."""
    vd = choice["lock_vd"]
    if vd is None:
        raise LoopError(f"band {choice['band']} does not reach the target, so there is no lock point")
    stop = CHECK_RELEASE + PERIOD * (CHECK_CYCLES + 2)
    deck = full_deck(ctx, choice, stop, "check.txt", CHECK_RELEASE, CHECK_LEAD, preset_on=False,
                     lines_at=line_levels(choice["held"]["vcm"], vd),
                     length=CHECK_CYCLES * PERIOD + CHECK_TAIL)
    nodeset, retried, seed_cpu = seed.whole(ctx, deck, ctx.netlist, "whole_seed")
    time, waves, cpu, solver_retry = run_with_solver_retry(ctx, seeded(deck, nodeset), "check",
                                                           WAVES + ["ck4"])
    return time, waves, cpu + seed_cpu, retried, solver_retry


def run_with_solver_retry(ctx, deck, name, names):
    """run, and once more with ngspice's own sparse solver in place of KLU if the time step
    collapsed. At fast (-40 C) the check run's KLU solution gave an HBT's thermal limiter a NaN
    90 ps in, while the same deck runs through without KLU."""
    try:
        time, waves, _, cpu = run(ctx, deck, name, names)
        return time, waves, cpu, False
    except ngspice.SimulationError as error:
        log = ctx.folder / f"{name}.log"
        text = log.read_text() if log.is_file() else ""
        if not TIMESTEP_COLLAPSE.search(text) or TRANSISTOR_OPTIONS not in deck:
            raise
        failed_cpu = getattr(error, "cpu", 0.0)
    print(f"loop: {name} stopped on a collapsed time step; running it again without KLU", file=sys.stderr)
    retry = deck.replace(TRANSISTOR_OPTIONS, TRANSISTOR_OPTIONS.replace(" klu", ""))
    retry = retry.replace(f"wrdata {name}.txt", f"wrdata {name}_sparse.txt")
    time, waves, _, cpu = run(ctx, retry, f"{name}_sparse", names)
    return time, waves, cpu + failed_cpu, True


def two_run(ctx, choice, params, args):
    vdd = params["vdd"]
    writes = register_writes(choice)
    before = children_cpu()
    release, stimulus_file = logic_release(ctx, writes, choice)
    logic_cpu = children_cpu() - before
    # The check, the settling run and the model's fit side by side. The fit measures the blocks
    # again in its own decks and takes nothing from the other two.
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        checking = pool.submit(check_job, ctx, choice)
        settling = pool.submit(settle_job, ctx, choice, args, release, stimulus_file)
        fitting = pool.submit(model_job, ctx)
        time, waves, _, settle_cpu = settling.result()
        check_time, check_waves, check_cpu, retried, solver_retry = checking.result()
        fitted_model = fitting.result()

    logic = logic_figures(time, waves, vdd, choice)
    settle = settling_figures(time, waves, vdd, logic["release"])
    # The check's prediction takes the pump current that the settling run measured on transistors
    # at this code and corner, not the model's, so that the check leans on nothing fitted.
    icp = pump_current(time, waves, settle["ref_edges"], settle["offsets"])
    check = check_figures(check_time, check_waves, vdd, CHECK_RELEASE, settle["settled"], icp,
                          ctx.passives)
    kvco, kvco_vd, drift = check_kvco(check_time, check_waves, vdd, CHECK_RELEASE)
    return {"settle": settle, "settle_cpu": settle_cpu, "icp": icp, "check": check, "logic": logic,
            "check_cpu": check_cpu, "logic_cpu": logic_cpu, "seed_retry": retried, "solver_retry": solver_retry, "ring_error": ring_error(choice, check),
            "check_kvco": kvco, "check_kvco_vd": kvco_vd, "check_drift": drift,
            "model_kvco": model_kvco(fitted_model, choice["band"], kvco_vd),
            "latency": first_fb(check_time, check_waves, vdd, CHECK_RELEASE) - CHECK_RELEASE,
            "power": power(check_time, check_waves, params),
            "model": model_comparison(choice, fitted_model, settle["offsets"], settle["settled"])}


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def first_fb(time, waves, vdd, release):
    found = edges(time, waves["fb"], vdd, release)
    if found.size == 0:
        raise LoopError("no fb edge after the divider's release")
    return found[0]


def full_run(ctx, choice, params, args):
    vdd = params["vdd"]
    deck = full_deck(ctx, choice, args.stop_us * 1e-6, "full.txt", RELEASE, PHASE_STEP)
    nodeset, retried, seed_cpu = seed.whole(ctx, deck, ctx.netlist, "whole_seed")
    time, waves, _, cpu = run(ctx, seeded(deck, nodeset), "full", WAVES + ["ck4"])
    return {"settle": settling_figures(time, waves, vdd), "seed_retry": retried,
            "latency": first_fb(time, waves, vdd, RELEASE) - RELEASE,
            "full_cpu": cpu + seed_cpu, "power": power(time, waves, params)}


def report(choice, results, args):
    """The figures as name = value lines."""
    lines = []
    for band, frequency in sorted(choice["bands"].items()):
        lines.append(f"band{band}_ghz = {frequency / 1e9:.4f}")
    lines.append(f"band = {choice['band']}")
    lines.append(f"kvco_mhz_v = {choice['kvco'] / 1e6:.1f}")
    lines.append(f"trim = {choice['trim']}")
    lines.append(f"preset_vd = {choice['preset']}")
    if choice["lock_vd"] is not None:
        lines.append(f"lock_vd_fit_v = {choice['lock_vd']:.4f}")
    settle = results["settle"]
    lines.append(f"settle_locked = {int(settle['locked'])}")
    lines.append(f"static_phase_ps = {abs(settle['settled']) * 1e12:.3f}")
    lines.append(f"settled_offset_ps = {settle['settled'] * 1e12:.3f}")
    lines.append(f"settle_drift_ps = {settle['drift'] * 1e12:.3f}")
    lines.append(f"first_offset_ps = {settle['first'] * 1e12:.1f}")
    lines.append(f"lock_time_us = {settle['lock_time'] * 1e6:.4f}")
    lines.append(f"vd_settled_v = {settle['vd']:.4f}")
    lines.append(f"vcm_settled_v = {settle['vcm']:.4f}")
    lines.append(f"restart_latency_ns = {results['latency'] * 1e9:.3f}")
    lines.append(f"power_mw = {results['power'] * 1e3:.3f}")
    lines.append(f"seed_gmin_retry = {int(results['seed_retry'])}")
    if "solver_retry" in results:
        lines.append(f"check_solver_retry = {int(results['solver_retry'])}")
    if args.full:
        lines.append(f"locked = {int(settle['locked'])}")
        lines.append(f"full_sim_us = {args.stop_us:g}")
        lines.append(f"full_cpu_s = {results['full_cpu']:.1f}")
        return lines
    check = results["check"]
    lines.append(f"icp_ua = {results['icp'] * 1e6:.2f}")
    lines.append(f"check_count_ok = {int(check['count_ok'])}")
    lines.append(f"check_fb_period_ns = {check['period'] * 1e9:.4f}")
    lines.append(f"check_period_ok = {int(check['period_ok'])}")
    lines.append(f"check_first_offset_ps = {check['offsets'][0] * 1e12:.1f}")
    lines.append(f"check_c1_step_mv = {check['c1_step'] * 1e3:.4f}")
    lines.append(f"check_c1_predicted_mv = {check['c1_predicted'] * 1e3:.4f}")
    lines.append(f"check_c1_ratio = {check['c1_ratio']:.3f}")
    lines.append(f"check_correction_ok = {int(check['correction_ok'])}")
    lines.append(f"check_ring_fit_error_pct = {results['ring_error'] * 100:.3f}")
    lines.append(f"check_vd_v = {results['check_kvco_vd']:.4f}")
    lines.append(f"check_kvco_mhz_v = {results['check_kvco'] / 1e6:.1f}")
    lines.append(f"check_ring_drift_mhz_us = {results['check_drift'] / 1e12:.2f}")
    lines.append(f"model_kvco_mhz_v = {results['model_kvco'] / 1e6:.1f}")
    lines.append(f"kvco_error_pct = {(results['check_kvco'] / results['model_kvco'] - 1) * 100:.2f}")
    logic = results["logic"]
    lines.append(f"logic_release_ns = {logic['release'] * 1e9:.3f}")
    lines.append(f"logic_locked = {logic['locked']}")
    if math.isfinite(logic["lock_time"]):
        lines.append(f"logic_lock_time_us = {logic['lock_time'] * 1e6:.4f}")
    lines.append(f"logic_lol = {logic['lol']}")
    lines.append(f"cal_err = {logic['cal_err']}")
    lines.append(f"valid = {logic['valid']}")
    locked = (settle["locked"] and check["count_ok"] and check["period_ok"] and check["correction_ok"]
              and logic["locked"] and logic["valid"] and not logic["cal_err"])
    lines.append(f"locked = {int(locked)}")
    model = results["model"]
    lines.append(f"model_band = {model['model_band']}")
    lines.append(f"model_trim = {model['model_trim']}")
    lines.append(f"model_loop_kvco_mhz_v = {model['model_kvco'] / 1e6:.1f}")
    lines.append(f"model_icp_ua = {model['model_icp'] * 1e6:.2f}")
    lines.append(f"step_ps = {model['measured'][0] * 1e12:.1f}")
    lines.append(f"model_start_vd_v = {model['model_start_vd']:.4f}")
    lines.append(f"step_error_cycle = {model['worst_cycle']}")
    lines.append(f"step_error_pct = {model['step_error'] * 100:.2f}")
    lines.append(f"step_error_half_pct = {model['step_error_half'] * 100:.2f}")
    lines.append(f"step_error_double_pct = {model['step_error_double'] * 100:.2f}")
    lines.append(f"settle_sim_us = {args.stop_us:g}")
    lines.append(f"settle_cpu_s = {results['settle_cpu']:.1f}")
    lines.append(f"check_cpu_s = {results['check_cpu']:.1f}")
    lines.append(f"logic_alone_cpu_s = {results['logic_cpu']:.1f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Loop at N = 32 from preset codes and a phase step.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--full", action="store_true",
                        help="the whole loop on transistors alone, in place of the two runs")
    parser.add_argument("--stop-us", type=float,
                        help=f"settling run after the logic's release ({SETTLE_AFTER_US}), or the whole run with --full (1.5)")
    parser.add_argument("--record", type=pathlib.Path, help="also write the figures to this file")
    parser.add_argument("--cells", type=pathlib.Path,
                        help="with --full, a cell file in place of analog/ (the behavioural stand-ins)")
    parser.add_argument("--settle-only", action="store_true",
                        help="the settling run alone, by hand, for timing it")
    args = parser.parse_args()
    if args.cells and not args.full:
        parser.error("--cells goes with --full")
    if args.settle_only and (args.full or args.record):
        parser.error("--settle-only goes with neither --full nor --record")
    if args.stop_us is None:
        args.stop_us = 1.5 if args.full else SETTLE_AFTER_US

    started = clock.monotonic()
    try:
        name = "loop-behavioural" if args.cells else "loop-full" if args.full else "loop"
        ctx = bench.context(name, args.corner, args.cells)
        params = ctx.params()
        before = ngspice.CPU.total()
        held = seed.bgr(ctx)
        choice = choose(ctx, held)
        choose_cpu = ngspice.CPU.total() - before
        choose_wall = clock.monotonic() - started
        if args.settle_only:
            if ctx.signoff:
                raise LoopError("--settle-only is for runs by hand, not under signoff")
            print("\n".join(settle_alone(ctx, choice, params, args)))
            return
        if args.full:
            results = full_run(ctx, choice, params, args)
        else:
            results = two_run(ctx, choice, params, args)
    except (kit.KitError, ngspice.SimulationError, measure.MeasureError, LoopError, ValueError) as error:
        sys.exit(f"loop: {error}")
    lines = report(choice, results, args)
    lines.append(f"choose_cpu_s = {choose_cpu:.1f}")
    lines.append(f"choose_wall_s = {choose_wall:.0f}")
    total = children_cpu()
    if not args.full:
        # the fit's runs overlap the check and settling runs, so its share is what is left of the total
        others = choose_cpu + results["settle_cpu"] + results["check_cpu"] + results["logic_cpu"]
        lines.append(f"model_fit_cpu_s = {total - others:.1f}")
    lines.append(f"bench_cpu_s = {total:.1f}")
    lines.append(f"bench_wall_s = {clock.monotonic() - started:.0f}")
    print("\n".join(lines))
    if args.record:
        record(args, ctx, lines)


def record(args, ctx, lines):
    made_by = "benches/loop.py " + " ".join(sys.argv[1:])
    target, stem = ("loop-full", "loop_full") if args.full else ("loop-record", "loop")
    if args.record.resolve() == kit.ROOT / "doc" / f"{stem}_{args.corner}.md":
        made_by = f"`make {target} CORNER={args.corner}` ({made_by})"
    conditions = ", ".join(f"{key} = {value:g}" for key, value in ctx.params().items())
    how = ("Every block is transistors in the whole run." if args.full else
           "Every block is transistors in the check run, whose codes are fixed levels from bench "
           "sources. The settling run has the ring and dividers behavioural and fitted at this "
           "corner, and the logic through d_cosim sets its codes, releases it and declares lock. "
           "step_error_pct compares it with the model's loop-only fit at this corner.")
    text = [f"# Loop run at {args.corner}", "",
            f"Generated by {made_by} on {datetime.date.today().isoformat()} at {conditions}, on the "
            f"schematic with estimated wire loads. {how}",
            "", "```", *lines, "```", ""]
    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text("\n".join(text))


if __name__ == "__main__":
    main()
