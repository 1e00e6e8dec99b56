import math
import re
import resource
import sys

import numpy

from . import decks, linear, noise
from .instances import instance, name, nets
from sporlsim import charge, measure, ngspice, seed  # noqa: E402

REFERENCE_HZ = 100e6
RATIOS = (24, 28, 32)
VD_POINTS = (-0.3, 0.0, 0.3)
STEPS_PER_CYCLE = 50
KICK = "Ikick 0 op0 PULSE(0 200u 10p 10p 10p 100p 1)"

# The lowest band's first deck has no measured neighbour to size its windows and step from.
FIRST_BAND_LOW_HZ = 1.0e9
FIRST_BAND_HIGH_HZ = 2.8e9
START_CYCLES = 4
SETTLE_CYCLES = 1.0
MEASURE_CYCLES = 2.5


class FitError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# RING DECKS
RING_OPTIONS = ".option method=trap rshunt=1e12"
SOLUTION_HEADING = "Initial Transient Solution"


def logged_solution(text):
    """Node voltages of the first initial transient solution that an ngspice log lists."""
    start = text.find(SOLUTION_HEADING)
    if start < 0:
        raise FitError("the log lists no initial transient solution")
    found = {}
    for line in text[start:].splitlines()[1:]:
        words = line.split()
        if not words:
            if found:
                break
            continue
        if len(words) != 2 or words[0] in ("Node", "----") or "#" in words[0]:
            continue
        try:
            found[words[0].lower()] = float(words[1])
        except ValueError as error:
            raise FitError(f"the initial transient solution holds '{line.strip()}'") from error
    if not found:
        raise FitError("the initial transient solution lists no node")
    return found


class Starts:
    """Operating points of the ring decks run so far, handed on as Newton's start to the next deck
    while that lets Newton converge at once. At tt and fast it does, and saves the gmin stepping of
    a cold start (about 2 of 15 s a band run at tt). At slow a deck still steps from any start, even
    its own solution, and then takes twice as long, so one such deck ends the handing on."""

    STEPPING = re.compile(r"gmin stepping|source stepping", re.I)

    def __init__(self):
        self.solutions = {}
        self.helps = True

    def guess(self, band):
        return self.solutions.get(band) if self.helps else None

    def note(self, text, guessed, band=None):
        """Takes a finished deck's log; band, when given, keeps its solution for later decks."""
        if guessed and self.STEPPING.search(text):
            self.helps = False
        if band is not None:
            self.solutions[band] = logged_solution(text)


def guess_lines(solution, held_nets=()):
    """.nodeset from another run's solution, leaving out the nets that an .ic holds."""
    held = {net.lower() for net in held_nets}
    items = [f"v({node})={value:.6g}" for node, value in solution.items() if node not in held]
    lines, line = [], ".nodeset"
    for item in items:
        if len(line) + len(item) > 200:
            lines.append(line)
            line = "+"
        line += " " + item
    return lines + [line] if items else []


def ring_deck(ctx, held, band, vd, ibias_step=None, pd="0", band_code=None, extra=(), ring_vdd12=False,
              options=RING_OPTIONS, guess=None):
    """Ring with bgr's bias and its loads (div2, div2, cml2cmos, outbuf), vd and codes from bench
    sources; vd, pd and the band bits may be PWL strings. guess is a solution of another ring deck,
    from which Newton starts its operating point."""
    params = ctx.params()
    vdd = params["vdd"]
    lines = decks.preamble(ctx, f"* ring, band {band}")
    lines += decks.supplies(ctx)
    lines.append(f"V25ring vdd25_ring 0 {params['vdd25']}")
    ring_nets = {"vdd25": "vdd25_ring"}
    if ring_vdd12 and "vdd12" in nets("ring"):
        lines.append(f"V12ring vdd12_ring 0 {vdd}")
        ring_nets["vdd12"] = "vdd12_ring"
    lines += decks.bias(held, ["ib_ring", "ib_div2a", "ib_div2b", "ib_outbuf"])
    if ibias_step is not None:
        lines.append(f"Istep vdd25 ib_ring {ibias_step}")
    lines += ["", "* CONTROL PAIR", f"Vvd vd 0 {vd}", "Vdcm dcm 0 0",
              "Bvcp vcp_source 0 V = V(vcm) + V(dcm) + V(vd)/2",
              "Bvcn vcn_source 0 V = V(vcm) + V(dcm) - V(vd)/2",
              "Rvcp vcp_source vcp 100", "Rvcn vcn_source vcn 100", "", "* CODES"]
    codes = band_code if band_code is not None else decks.code_levels("band", band, 3, vdd)
    for bit, value in codes.items():
        lines += decks.logic(bit, value)
    lines += decks.logic("pd", pd)
    lines += ["", "* RING AND ITS LOADS",
              instance("ring", **ring_nets),
              instance("div2a", vdd25="vdd25_ring"),
              instance("div2b", vdd25="vdd25_ring"),
              instance("cml2cmos", vdd25="vdd25_ring"),
              instance("outbuf", vdd25="vdd25_ring"),
              "* divm's clock input and the output buffer's load",
              "Cload_ck4 ck4 0 60f", "Cload_ck4b ck4b 0 20f",
              "Cload_p clk_p 0 100f", "Cload_n clk_n 0 100f",
              "Bdiff diff 0 V = V(op0) - V(on0)",
              *extra]
    if guess:
        bgr_nets = [f"{name('bgr')}.{node}" for node in seed.NODES] + list(decks.LEVELS)
        lines += guess_lines(guess, bgr_nets)
    lines.append(options)
    return lines


def window_frequency(edges, start, stop):
    """Mean frequency of the rising edges inside [start, stop]; needs three of them."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise FitError(f"{inside.size} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def ring_sweep(ctx, held, band, low_hz, high_hz, starts=None, start_from=None):
    """f(vd) of one band at VD_POINTS, each level held in turn in one transient; with starts, Newton
    starts from the solution of band start_from, and this band's own is kept."""
    start = START_CYCLES / low_hz
    dwell = (SETTLE_CYCLES + MEASURE_CYCLES) / low_hz
    stop = start + len(VD_POINTS) * dwell
    max_step = 1 / (STEPS_PER_CYCLE * high_hz)
    vd = decks.pwl(decks.steps(start, list(VD_POINTS), dwell))
    guess = starts.guess(start_from) if starts else None
    lines = ring_deck(ctx, held, band, vd, extra=[KICK], guess=guess)
    lines += [".control", f"tran 1p {stop:.6e} 0 {max_step:.3e}",
              f"wrdata ring_b{band}.txt v(diff)", ".endc", ".end"]
    _, text = ngspice.run("\n".join(lines) + "\n", ctx.folder, name=f"ring_b{band}")
    if starts:
        starts.note(text, guess is not None, band)
    time, (diff,) = ngspice.read_wrdata(ctx.folder / f"ring_b{band}.txt", 1)
    edges = measure.crossings(time, diff, 0.0, "rise")
    found = {}
    for index, level in enumerate(VD_POINTS):
        begin = start if index == 0 else start + index * dwell + SETTLE_CYCLES / low_hz
        try:
            found[level] = window_frequency(edges, begin, start + (index + 1) * dwell)
        except FitError as error:
            raise FitError(f"band {band} at vd = {level} V: {error}") from error
    return found


def ring_bands(ctx, held, starts):
    """f(vd) of every band from the slowest up, each band's windows and step from the one below,
    and its operating point from there too."""
    table = {0: ring_sweep(ctx, held, 0, FIRST_BAND_LOW_HZ, FIRST_BAND_HIGH_HZ, starts)}
    for band in range(1, 8):
        low, high = 0.98 * table[band - 1][VD_POINTS[0]], 1.15 * table[band - 1][VD_POINTS[-1]]
        table[band] = ring_sweep(ctx, held, band, low, high, starts, band - 1)
    return table


def ring_bands_top(ctx, held, top_hz, starts):
    """f(vd) from the fastest band down to the first one below top_hz at vd = 0, which brackets it,
    and at least the two fastest.

    Each band below the first takes its windows and step from the one above it: neighbouring bands
    lie 8 to 12 % apart at every corner (osc), so 0.8 of the band above at -dV stays below the next
    band's lowest frequency and the band above's top stays above its highest."""
    table = {7: ring_sweep(ctx, held, 7, FIRST_BAND_LOW_HZ, 2 * FIRST_BAND_HIGH_HZ, starts)}
    for band in range(6, -1, -1):
        low, high = 0.8 * table[band + 1][VD_POINTS[0]], table[band + 1][VD_POINTS[-1]]
        table[band] = ring_sweep(ctx, held, band, low, high, starts, band + 1)
        if table[band][0.0] < top_hz:
            break
    return table


# IMPULSE SENSITIVITY, WAKE AND BAND STEP
ISF_PHASES = 10
ISF_SPACING = 3
ISF_SETTLE = 1.5
ISF_CHARGE = 5e-15
ISF_KICK_WIDTH = 10e-12
ISF_STEPS_PER_CYCLE = 80
WAKE_RELEASE = 0.3e-9
WAKE_KICKS = (0.2e-9, 0.5e-9, 1.0e-9)
# Wake is a matter of bias, so this run takes a coarser step than the frequency runs.
WAKE_STEPS_PER_CYCLE = 25
KICKS_AFTER = 8
WAKE_WINDOW = 20e-9
BAND_STEP_CYCLES = 14
WAVES_LOCK = ["diff", "d2", "d4", "ck4", "clk", "op0", "on0", "op1", "on1", "op2", "on2"]
PROBES_LOCK = ["v(diff)", "v(d2p)-v(d2n)", "v(d4p)-v(d4n)", "v(ck4)", "v(clk_p)-v(clk_n)",
               "v(op0)", "v(on0)", "v(op1)", "v(on1)", "v(op2)", "v(on2)"]


def kick_source(times, signs, charge, width=ISF_KICK_WIDTH, name="Iisf"):
    """Triangular current pulses of the given charge into op0."""
    peak = 2 * charge / width
    points = ["0 0"]
    for time, sign in zip(times, signs):
        points.append(f"{time:.6e} 0 {time + width / 2:.6e} {sign * peak:.6e} {time + width:.6e} 0")
    return f"{name} 0 op0 PWL({' '.join(points)})"


def lock_waves(name_):
    return [f"wrdata {name_}.txt " + " ".join(PROBES_LOCK)]


def read_lock(ctx, name_):
    time, vectors = ngspice.read_wrdata(ctx.folder / f"{name_}.txt", len(PROBES_LOCK))
    return time, dict(zip(WAVES_LOCK, vectors))


def isf_run(ctx, held, band, vd, frequency, starts=None):
    """Charge kicks into op0 at the lock point, the ring started from its operating point."""
    period = 1 / frequency
    times, signs = noise.kick_schedule(KICKS_AFTER * period, period, ISF_PHASES, ISF_SPACING)
    stop = times[-1] + (ISF_SPACING + 0.5) * period
    guess = starts.guess(band) if starts else None
    lines = ring_deck(ctx, held, band, f"{vd:.6f}", extra=[KICK, kick_source(times, signs, ISF_CHARGE)],
                      guess=guess)
    lines += [".control", f"tran 1p {stop:.6e} 0 {period / ISF_STEPS_PER_CYCLE:.3e}",
              *lock_waves("isf"), ".endc", ".end"]
    _, text = ngspice.run("\n".join(lines) + "\n", ctx.folder, name="isf")
    if starts:
        starts.note(text, guess is not None)
    time, waves = read_lock(ctx, "isf")
    return {"time": time, "waves": waves, "kicks": times, "signs": signs, "period": period}


def wake_run(ctx, held, band, vd, frequency):
    """pd released with bgr running, then a step to the neighbouring band once all has settled."""
    vdd = ctx.params()["vdd"]
    period = 1 / frequency
    band_step = WAKE_RELEASE + WAKE_WINDOW
    stop = band_step + BAND_STEP_CYCLES * period
    other = band - 1 if band > 0 else band + 1
    codes = {}
    for bit in range(3):
        before, after = ((band >> bit) & 1) * vdd, ((other >> bit) & 1) * vdd
        codes[f"band{bit}"] = decks.pwl([(0.0, before), (band_step, after)])
    pd = decks.pwl([(0.0, vdd), (WAKE_RELEASE, 0.0)])
    # Kicks while the tails come up start the ring, as noise would.
    wake_kicks = [WAKE_RELEASE + delay for delay in WAKE_KICKS]
    start = kick_source(wake_kicks, [1] * len(wake_kicks), 20e-15, name="Iwake")
    # Plain trap stopped at tt in a divider npn's thermal node at the wake (NaN in the temperature
    # limit), so this run takes a little damping.
    lines = ring_deck(ctx, held, band, f"{vd:.6f}", pd=pd, band_code=codes, extra=[start],
                      options=".option method=trap xmu=0.49 rshunt=1e12")
    lines += [".control", f"tran 1p {stop:.6e} 0 {period / WAKE_STEPS_PER_CYCLE:.3e}",
              *lock_waves("wake"), ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", ctx.folder, name="wake")
    time, waves = read_lock(ctx, "wake")
    return {"time": time, "waves": waves, "band_step": band_step, "other": other, "period": period}


# PUMP CURRENT
# bgr's operating point takes a transient fallback at slow and fast, so the codes are stepped in a
# transient with bgr held, each long enough for the pump's reference mirror to settle.
TRIM_CODES = range(32)
CODE_HOLD = 40e-9
CODE_READ = 5e-9


def icp_deck(ctx, held):
    """bgr and the pump, up closed, both lines and dummies held at bgr's VCM, the code stepped."""
    params = ctx.params()
    vdd, vdd25 = params["vdd"], params["vdd25"]
    lines = decks.preamble(ctx, "* pump current against trim")
    lines += decks.supplies(ctx)
    lines += decks.bias(held, ["icp_ref"])
    lines += ["", "* LINES AND DUMMIES HELD AT VCM"]
    for node in ("vcp", "vcn", "dmp", "dmn"):
        lines.append(f"B{node} {node}_source 0 V = V(vcm)")
        lines.append(f"V{node} {node}_source {node} 0")
    codes = decks.pwl([(0.0, 0.0)] + [(code * CODE_HOLD, float(code)) for code in TRIM_CODES][1:])
    lines += ["", "* SWITCHES AND CODES", f"Vup up_h 0 {vdd25}", "Vupb upb_h 0 0", "Vdn dn_h 0 0",
              f"Vdnb dnb_h 0 {vdd25}", "* the code is one stepped source, each bit a level of it",
              f"Vcode code 0 {codes}"]
    for bit in range(5):
        share = f"floor(V(code) / {2 ** bit} + 0.01)"
        lines.append(f"Btrim{bit} trim{bit} 0 V = {vdd} * ({share} - 2 * floor({share} / 2))")
    lines += ["Vpd pd 0 0", "* the pump's own sink reference sets cmc", instance("cp")]
    stop = len(TRIM_CODES) * CODE_HOLD
    lines += [".option method=trap rshunt=1e12", ".control", f"tran 0.1n {stop:.6e} 0 2n",
              "wrdata icp.txt (-i(vvcp) + i(vvcn)) / 2", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_current(ctx, held):
    """Icp per side (the mean of source and sink) at each code, read at the end of its hold."""
    ngspice.run(icp_deck(ctx, held), ctx.folder, name="icp")
    time, (current,) = ngspice.read_wrdata(ctx.folder / "icp.txt", 1)
    currents = []
    for code in TRIM_CODES:
        end = (code + 1) * CODE_HOLD
        inside = (time >= end - CODE_READ) & (time <= end - 0.2e-9)
        if not numpy.any(inside):
            raise FitError(f"the pump deck has no sample at the end of code {code}")
        currents.append(float(numpy.mean(current[inside])))
    if any(value <= 0 for value in currents):
        raise FitError("a pump current is not positive; the lines may be pulled the wrong way")
    return currents


# BIAS
BGR_CURRENTS = ("icp_ref", "ib_ring", "ib_ugbp", "ib_ugbn", "ib_cmfb")
SUPPLY_HZ = (1e6, 4e6, 20e6)
SUPPLY_SWEEP = "ac lin 20 1meg 20meg"
NOISE_START, NOISE_STOP, NOISE_PER_DECADE = 1e4, 1e8, 10


def read_complex(path, columns):
    """An ngspice wrdata file of complex vectors as (frequency, [values])."""
    if not path.is_file():
        raise FitError(f"{path}: no wrdata output")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * columns:
        raise FitError(f"{path}: {data.shape[1]} columns, expected {3 * columns}")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


def read_real(path, columns):
    if not path.is_file():
        raise FitError(f"{path}: no wrdata output")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise FitError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def bgr_deck(ctx, held, bias_ohm):
    """bgr with its loads: the ring's bias input as a resistor at its DC level, diodes on the
    other outputs, each through a probe."""
    params = ctx.params()
    lines = decks.preamble(ctx, "* bgr and its loads")
    lines += [f"V25 vdd25 0 DC {params['vdd25']} AC 0", instance("bgr")]
    lines.append(".nodeset" + seed.ic_line(held, name("bgr"), {level: level for level in decks.LEVELS})
                 .removeprefix(".ic"))
    for net in decks.BGR_OUTPUTS:
        lines.append(f"Vprobe_{net} {net} {net}_load 0")
        if net == "ib_ring":
            lines.append(f"Rload_ib_ring ib_ring_load 0 {bias_ohm:.6e}")
        else:
            lines.append(f"XDload_{net} {net}_load {net}_load 0 0 sg13_hv_nmos w=6u l=1u")
    lines += ["Iib 0 ib_ring DC 0 AC 0", ".option rshunt=1e12 sparse", ".control", "op"]
    for net in decks.BGR_OUTPUTS:
        lines.append(f"echo \"{net} = $&i(vprobe_{net})\"")
    for net in decks.LEVELS + ("vbg",):
        lines.append(f"echo \"{net} = $&v({net})\"")
    probes = " ".join([f"i(vprobe_{net})" for net in BGR_CURRENTS] + [f"v({net})" for net in decks.LEVELS])
    lines += ["alter @v25[acmag] = 1", SUPPLY_SWEEP, f"wrdata bgr_v25.txt {probes}",
              "alter @v25[acmag] = 0", "* noise current into the ring's bias input",
              f"noise v(ib_ring) iib dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
              "setplot previous", "wrdata bgr_noise.txt inoise_spectrum", ".endc", ".end"]
    return lines


def bias_source(ctx, held, bias_ohm):
    """bgr's outputs, their response to vdd25 and the noise current into the ring's bias."""
    figures, _ = ngspice.run("\n".join(bgr_deck(ctx, held, bias_ohm)) + "\n", ctx.folder, name="bgr")
    dc = {}
    for net in decks.BGR_OUTPUTS + list(decks.LEVELS) + ["vbg"]:
        if net not in figures:
            raise FitError(f"the bgr deck printed no {net}")
        dc[net] = figures[net]
    hz, vectors = read_complex(ctx.folder / "bgr_v25.txt", len(BGR_CURRENTS) + len(decks.LEVELS))
    noise_hz, (spectrum,) = read_real(ctx.folder / "bgr_noise.txt", 1)
    return {"dc": dc, "v25_hz": hz, "v25": dict(zip(list(BGR_CURRENTS) + list(decks.LEVELS), vectors)),
            "noise_hz": noise_hz, "ring_bias_noise": spectrum ** 2}


# RING INPUT
RING_BIAS_A = 75e-6


def ring_input(ctx, band, vd):
    """The ring's load on each control line (differential, half circuit), its bias pin's DC level
    and, while the band switches run from vdd12 through the ring's own filter, that filter's
    response, at the lock point with an ideal 75 uA bias and VBG in place of bgr."""
    params = ctx.params()
    vdd = params["vdd"]
    filtered = "vdd12" in nets("ring")
    lines = decks.preamble(ctx, "* ring input")
    lines += [f"V25 vdd25 0 {params['vdd25']}", f"V12 vdd12 0 DC {vdd} AC 0", f"Vbench vbench 0 {vdd}",
              "* STAND-IN for bgr: 75 uA, VBG and VCM", f"Iring vdd25 ib_ring {RING_BIAS_A:g}", "Vvbg vbg 0 1.2",
              f"Vcp vcp 0 DC {1.5 + vd / 2:.6f} AC 0.5", f"Vcn vcn 0 DC {1.5 - vd / 2:.6f} AC -0.5"]
    for net, level in {**decks.code_levels("band", band, 3, vdd), "pd": 0.0}.items():
        lines += decks.logic(net, level)
    lines += [instance("ring"), instance("div2a"), instance("outbuf"), "Cload_d2p d2p 0 10f",
              "Cload_d2n d2n 0 10f", "Cload_p clk_p 0 100f", "Cload_n clk_n 0 100f",
              ".option rshunt=1e12", ".control", "ac lin 1 10meg 10meg",
              "let line_f = -imag(i(vcp)) / (2 * pi * 10e6) / 0.5", "echo \"line_f = $&line_f\"",
              "op", "echo \"bias_v = $&v(ib_ring)\""]
    if filtered:
        inner = f"v({name('ring')}.vfilt)"
        lines += ["alter @vcp[acmag] = 0", "alter @vcn[acmag] = 0", "alter @v12[acmag] = 1",
                  "ac lin 1 1 1", f"wrdata ring_vfilt_dc.txt {inner}", SUPPLY_SWEEP,
                  f"wrdata ring_vfilt.txt {inner}"]
    lines += [".endc", ".end"]
    figures, _ = ngspice.run("\n".join(lines) + "\n", ctx.folder, name="ring_input")
    for key in ("line_f", "bias_v"):
        if key not in figures:
            raise FitError(f"the ring input deck printed no {key}")
    if not 0 < figures["line_f"] < 5e-12:
        raise FitError(f"the ring loads a line with {figures['line_f']:.3g} F")
    found = {"line_f": figures["line_f"], "bias_ohm": figures["bias_v"] / RING_BIAS_A}
    if filtered:
        _, (found["vfilt_dc"],) = read_complex(ctx.folder / "ring_vfilt_dc.txt", 1)
        found["vfilt_dc"] = complex(found["vfilt_dc"][0])
        found["vfilt_hz"], (found["vfilt"],) = read_complex(ctx.folder / "ring_vfilt.txt", 1)
    return found


# LOADED LINES
FIT_SWEEP = "ac dec 10 10k 300meg"
PUMP_STATES = {"idle": (0, 1, 0, 1), "on": (1, 0, 1, 0)}
SWITCH_GATES = ("up_h", "upb_h", "dn_h", "dnb_h")
# bgr's icp_ref reaches vd below 1e-6 V/V of vdd25 (a common scale of up and dn), so only vcm is
# carried from bgr to the lines.
LINE_SOURCES = {"v25": "@v25[acmag]", "v12": "@v12[acmag]", "vcm": "@vvcm[acmag]"}
# The lines float at DC. A noiseless 10 nS conductance from each line to a floating source holds
# their difference at the lock point and leaves their common mode to cmfb; the fit takes it out.
HOLD_SIEMENS = 1e-8


def lines_deck(ctx, bgr, band, vd, trim, ring_load):
    """Every cell on the control lines, as the top level wires them, with the pump's switch gates
    held idle or closed at the level shifters' static levels."""
    params = ctx.params()
    vdd = params["vdd"]
    lines = decks.preamble(ctx, "* loaded control lines")
    lines += [f"V25 vdd25 0 DC {params['vdd25']} AC 0", f"V12 vdd12 0 DC {vdd} AC 0",
              f"Vbench vbench 0 {vdd}", "",
              *bgr_stand_in(bgr, ["icp_ref", "ib_ugbp", "ib_ugbn", "ib_cmfb"]),
              "* bgr's share of the supply response is added from its own deck through vcm"]
    lines += ["", "* CODES AND SWITCH DRIVES"]
    levels = {**decks.code_levels("band", band, 3, vdd), **decks.code_levels("trim", trim, 5, vdd),
              "sel1": 0.0, "sel0": 0.0, "pd": 0.0, "div_rst": 0.0}
    for net, level in levels.items():
        lines += decks.logic(net, level)
    # A shifter whose input is held high pulls its output to vdd25 through its pmos and the other
    # to ground. With the retimed shifters ngspice found no operating point with the switches
    # closed from any start it tried, so each gate follows vdd25 by a gain of 1 or 0.
    for net, high in zip(SWITCH_GATES, PUMP_STATES["idle"]):
        lines.append(f"E{net} {net} 0 vdd25 0 {high}")
    lines += ["", "* CELLS ON THE LINES",
              instance("cp"), instance("ugbp"),
              instance("ugbn"), instance("cmfb"), instance("lpf"), instance("preset"),
              "* STAND-IN for the ring: an oscillator has no operating point to take an AC run",
              "* about, so its measured load on each line takes its place",
              f"Cring_p vcp 0 {ring_load:.6e}", f"Cring_n vcn 0 {ring_load:.6e}",
              "", "* LOCK POINT AND TEST SOURCES",
              f"Ghold_p vcp hold_p vcp hold_p {HOLD_SIEMENS:g}",
              f"Ghold_n vcn hold_n vcn hold_n {HOLD_SIEMENS:g}", f"Vhold hold_p hold_n {vd:.6f}",
              "Ip 0 vcp DC 0 AC 1", "In vcn 0 DC 0 AC 1",
              ".option rshunt=1e12 sparse"]
    return lines


def lines_control():
    """Analyses of the lines deck, pump idle and then closed."""
    steps = ["* fit of the half circuit", FIT_SWEEP, "wrdata lines_fit.txt v(vcp)-v(vcn)",
             "alter @ip[acmag] = 0", "alter @in[acmag] = 0"]
    for state, highs in PUMP_STATES.items():
        for net, high in zip(SWITCH_GATES, highs):
            steps.append(f"alter @e{net}[gain] = {high}")
        steps += [f"noise v(vcp, vcn) ip dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                  "setplot previous", f"wrdata lines_noise_{state}.txt onoise_spectrum"]
        for source, magnitude in LINE_SOURCES.items():
            steps += [f"alter {magnitude} = 1", SUPPLY_SWEEP,
                      f"wrdata lines_{source}_{state}.txt v(vcp)-v(vcn) (v(vcp)+v(vcn))/2",
                      f"alter {magnitude} = 0"]
    return [".control", *steps, ".endc", ".end"]


def loaded_lines(ctx, bgr, band, vd, trim, ring_load):
    lines = lines_deck(ctx, bgr, band, vd, trim, ring_load) + lines_control()
    ngspice.run("\n".join(lines) + "\n", ctx.folder, name="lines")
    folder = ctx.folder
    frequency, (vdiff,) = read_complex(folder / "lines_fit.txt", 1)
    found = {"fit_hz": frequency, "admittance": 2 / vdiff - HOLD_SIEMENS}
    for state in PUMP_STATES:
        noise_hz, (spectrum,) = read_real(folder / f"lines_noise_{state}.txt", 1)
        found[f"noise_{state}"] = spectrum ** 2
        found["noise_hz"] = noise_hz
        for source in LINE_SOURCES:
            hz, (vd_response, cm_response) = read_complex(folder / f"lines_{source}_{state}.txt", 2)
            found[f"{source}_{state}"] = {"hz": hz, "vd": vd_response, "vcm": cm_response}
    return found


# PFD AND PUMP TIMING
# Offsets of fb against ref, one per cycle (positive: fb lags, so up is the wider pulse). A quiet
# cycle starts the deck, then come the points of the dead zone and the stage gains, and the lock
# detector's. The PFD and pump forget a cycle within a few ns, so the deck runs at 200 MHz to halve
# its cost. The charge against the offset is measured apart (charge_entry).
OFFSETS = (0.0, 0.0, 100e-12, -100e-12, 10e-12, -10e-12,
           250e-12, -250e-12, 350e-12, -350e-12, 450e-12, -450e-12)
STAGE_OFFSET = 10e-12
TIMING_PERIOD = 5e-9
FIRST_EDGE = 2e-9
LKD_READ = 4e-9
PUMP_OPTIONS = ".option method=trap rshunt=1e12"
PUMP_STEP = 10e-12
PUMP_WAVES = ["ref", "fb", "up", "dn", "up_h", "dn_h", "lkd", "iq"]
PUMP_PROBES = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(up_h)", "v(dn_h)", "v(lkd)",
               "(i(vqp)-i(vqn))/2"]


def bgr_stand_in(bgr, used):
    lines = ["* STAND-IN for bgr: its outputs as measured at this corner. Its own operating point",
             "* needs a transient fallback at slow and fast and doubles the cost of a transient."]
    lines += [f"I{net} vdd25 {net} DC {bgr['dc'][net]:.6e} AC 0" for net in BGR_CURRENTS if net in used]
    lines += [f"V{net} {net} 0 DC {bgr['dc'][net]:.6f} AC 0" for net in decks.LEVELS]
    return lines


def pump_cells(ring_load):
    """PFD, level shifters, pump with probes on its outputs, buffers, cmfb, filter, preset and the
    ring's measured line load."""
    return ["* PHASE DETECTOR AND PUMP",
            instance("pfd"), instance("lvshift_up"), instance("lvshift_dn"),
            "* zero-volt probes between the pump and the lines read its charge",
            instance("cp", vcp="cp_p", vcn="cp_n"), "Vqp cp_p vcp 0", "Vqn cp_n vcn 0",
            instance("ugbp"), instance("ugbn"), instance("cmfb"), instance("lpf"), instance("preset"),
            "* STAND-IN for the ring's steering gates, as measured on the lines",
            f"Cring_p vcp 0 {ring_load:.6e}", f"Cring_n vcn 0 {ring_load:.6e}"]


def clock_points(edges, vdd, high):
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge:.6e} 0 {edge + decks.EDGE:.6e} {vdd} {edge + high:.6e} {vdd}"
                      f" {edge + high + decks.EDGE:.6e} 0")
    return "PWL(" + " ".join(points) + ")"


def pump_timing_deck(ctx, bgr, vd, trim, ring_load, offsets=OFFSETS, name_="pump"):
    params = ctx.params()
    vdd = params["vdd"]
    ref = [FIRST_EDGE + k * TIMING_PERIOD for k in range(len(offsets))]
    stop = ref[-1] + TIMING_PERIOD
    lines = decks.preamble(ctx, "* PFD and pump timing")
    lines += decks.supplies(ctx)
    lines += bgr_stand_in(bgr, ["icp_ref", "ib_ugbp", "ib_ugbn", "ib_cmfb"])
    lines += ["", "* REFERENCE AND FEEDBACK",
              f"Vref_source ref_source 0 {clock_points(ref, vdd, TIMING_PERIOD / 2)}",
              f"Vfb_source fb_source 0 {clock_points([r + o for r, o in zip(ref, offsets)], vdd, TIMING_PERIOD / 2)}",
              "Xbuf_ref ref ref_source vbench 0 sg13g2_buf_1", "Xbuf_fb fb fb_source vbench 0 sg13g2_buf_1",
              "", "* CODES"]
    levels = {**decks.code_levels("trim", trim, 5, vdd), "sel1": 0.0, "sel0": 0.0, "pd": 0.0,
              "div_rst": 0.0}
    for net, level in levels.items():
        lines += decks.logic(net, level)
    lines += pump_cells(ring_load)
    lines += ["* the lkd input of the logic", "Clogic_lkd lkd 0 5f"]
    vcm = bgr["dc"]["vcm"]
    held = {"vcp": vcm + vd / 2, "vcn": vcm - vd / 2}
    lines.append(".ic " + " ".join(f"v({node})={held[line]:.6f}" for node, line in
                                   (("vcp", "vcp"), ("c1p", "vcp"), ("dmp", "vcp"),
                                    ("vcn", "vcn"), ("c1n", "vcn"), ("dmn", "vcn"))))
    # Against a 2 ps step, a 20 ps step read the charge per unit offset at +-10 ps 19 % high at fast
    # and 7 % low at slow, because the widths come from too few points on each edge. 10 ps agrees
    # within 1.5 %.
    lines += [PUMP_OPTIONS, ".control", f"tran 1p {stop:.6e} 0 {PUMP_STEP:.0e}",
              f"wrdata {name_}.txt " + " ".join(PUMP_PROBES), ".endc", ".end"]
    return lines


def pump_timing(ctx, bgr, vd, trim, ring_load, offsets=OFFSETS, name_="pump"):
    deck = pump_timing_deck(ctx, bgr, vd, trim, ring_load, offsets, name_)
    ngspice.run("\n".join(deck) + "\n", ctx.folder, name=name_)
    time, vectors = ngspice.read_wrdata(ctx.folder / f"{name_}.txt", len(PUMP_PROBES))
    return time, dict(zip(PUMP_WAVES, vectors))


def charge_curve(charges):
    """The pump's net charge per cycle against the fb offset: where it crosses zero (the static
    phase that the PFD and pump alone would settle at), its slope there, and the dead zone: how
    far, in time, an offset near zero falls short of the line through the outer offsets."""
    offsets = numpy.array(sorted(charges))
    values = numpy.array([charges[offset] for offset in offsets])
    if offsets.size < 5 or numpy.any(numpy.diff(values) <= 0):
        raise FitError("the pump's charge does not rise with the phase error at every offset")
    cubic = numpy.polynomial.Polynomial.fit(offsets, values, 3)
    roots = [root.real for root in cubic.roots() if abs(root.imag) < 1e-18
             and offsets[0] <= root.real <= offsets[-1]]
    if not roots:
        raise FitError("the pump's charge does not cross zero between the offsets")
    offset = min(roots, key=abs)
    gain = float(cubic.deriv()(offset))
    outer = numpy.abs(offsets) == numpy.max(numpy.abs(offsets))
    slope, intercept = numpy.polyfit(offsets[outer], values[outer], 1)
    inner = (numpy.abs(offsets) > 0) & ~outer
    toward = numpy.sign(offsets[inner] - offset)
    shortfall = toward * (slope * offsets[inner] + intercept - values[inner]) / slope
    return {"offset_s": float(offset), "gain_a": gain, "dead_zone_s": float(max(0.0, numpy.max(shortfall)))}


def reference_edges(time, waves, vdd, offsets):
    ref = measure.crossings(time, waves["ref"], vdd / 2, "rise")
    fb = measure.crossings(time, waves["fb"], vdd / 2, "rise")
    if ref.size != len(offsets) or fb.size != len(offsets):
        raise FitError(f"{ref.size} ref and {fb.size} fb edges, {len(offsets)} expected")
    return ref, fb


def cycle_charges(time, current, ref, offsets):
    """The net charge of each cycle after the first, by offset, and each cycle's current from 1 ns
    before its ref edge, timed from the edge."""
    charge, waves_by_offset = {}, {}
    for k, offset in enumerate(offsets):
        if k == 0:
            continue
        start, stop = ref[k] - 1e-9, ref[k] - 1e-9 + TIMING_PERIOD
        inside = (time >= start) & (time <= stop)
        t, i = time[inside], current[inside]
        charge.setdefault(offset, []).append(numpy.trapezoid(i, t))
        waves_by_offset[offset] = (t - ref[k], i)
    return {offset: float(numpy.mean(values)) for offset, values in charge.items()}, waves_by_offset


def near_charges(charges):
    return {offset: value for offset, value in charges.items() if abs(offset) <= 100e-12}


def pulse_width(time, wave, level, start, stop):
    """Width at level of the first pulse that rises inside [start, stop]."""
    rises = measure.crossings(time, wave, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size == 0:
        raise FitError(f"no pulse rises between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    falls = measure.crossings(time, wave, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise FitError(f"the pulse from {rises[0] * 1e9:.3f} ns does not end")
    return float(falls[0] - rises[0])


def stage_gains(time, waves, ref, offsets, charges, vdd, vdd25, icp):
    """How each stage passes on the width difference of up and dn between fb offsets of +10 and
    -10 ps: the PFD's outputs against the offset, the shifters' outputs against the PFD's, and the
    pump's charge over Icp against the shifters' outputs."""
    spread = {}
    for sign in (1, -1):
        k = offsets.index(sign * STAGE_OFFSET)
        start, stop = ref[k] - 1e-9, ref[k] - 1e-9 + TIMING_PERIOD
        spread[sign] = {stage: pulse_width(time, waves[up], level, start, stop)
                        - pulse_width(time, waves[dn], level, start, stop)
                        for stage, up, dn, level in (("pfd", "up", "dn", vdd / 2),
                                                      ("shifter", "up_h", "dn_h", vdd25 / 2))}
    pfd = spread[1]["pfd"] - spread[-1]["pfd"]
    shifter = spread[1]["shifter"] - spread[-1]["shifter"]
    pump = (charges[STAGE_OFFSET] - charges[-STAGE_OFFSET]) / icp
    if pfd <= 0 or shifter <= 0 or pump <= 0:
        raise FitError("a stage's width difference does not follow the fb offset")
    return {"pfd": pfd / (2 * STAGE_OFFSET), "shifter": shifter / pfd, "switches": pump / shifter}


def timing_figures(time, waves, vdd, vdd25, icp):
    """Delays, reset pulse, dead zone, charge delay and lock-detector window of the PFD and pump,
    and the gain of each stage."""
    half = vdd / 2
    ref, fb = reference_edges(time, waves, vdd, OFFSETS)
    up_rise = measure.crossings(time, waves["up_h"], vdd25 / 2, "rise")
    dn_rise = measure.crossings(time, waves["dn_h"], vdd25 / 2, "rise")
    quiet = [k for k, offset in enumerate(OFFSETS) if offset == 0.0 and k > 0]

    def first_after(edges, start):
        later = edges[edges > start]
        if later.size == 0:
            raise FitError(f"no pump drive edge after {start * 1e9:.2f} ns")
        return later[0]

    ref_delay = numpy.mean([first_after(up_rise, ref[k]) - ref[k] for k in quiet])
    fb_delay = numpy.mean([first_after(dn_rise, fb[k]) - fb[k] for k in quiet])
    resets = []
    for k in quiet:
        up_on = first_after(measure.crossings(time, waves["up"], half, "rise"), ref[k] - 1e-9)
        dn_on = first_after(measure.crossings(time, waves["dn"], half, "rise"), ref[k] - 1e-9)
        up_off = first_after(measure.crossings(time, waves["up"], half, "fall"), up_on)
        dn_off = first_after(measure.crossings(time, waves["dn"], half, "fall"), dn_on)
        resets.append(min(up_off, dn_off) - max(up_on, dn_on))

    charges, waves_by_offset = cycle_charges(time, waves["iq"], ref, OFFSETS)
    curve = charge_curve(near_charges(charges))
    stages = stage_gains(time, waves, ref, list(OFFSETS), charges, vdd, vdd25, icp)

    delays = []
    reference_t, reference_i = waves_by_offset[0.0]
    for offset in (100e-12, -100e-12):
        t, i = waves_by_offset[offset]
        extra = i - numpy.interp(t, reference_t, reference_i)
        moved = numpy.trapezoid(extra, t)
        delays.append(numpy.trapezoid(extra * t, t) / moved - offset / 2)

    lkd = {offset: float(numpy.interp(ref[k] + LKD_READ, time, waves["lkd"])) > half
           for k, offset in enumerate(OFFSETS) if abs(offset) >= 250e-12}
    edges = []
    for sign in (1, -1):
        quiet_offsets = [abs(o) for o in lkd if o * sign > 0 and not lkd[o]]
        loud_offsets = [abs(o) for o in lkd if o * sign > 0 and lkd[o]]
        if not loud_offsets:
            raise FitError(f"lkd stays low at every {'lag' if sign > 0 else 'lead'} up to 450 ps")
        low = max([o for o in quiet_offsets if o < min(loud_offsets)], default=200e-12)
        edges.append((low + min(loud_offsets)) / 2)
    return {"ref_delay_s": float(ref_delay), "fb_delay_s": float(fb_delay),
            "reset_s": float(numpy.mean(resets)), "offset_s": curve["offset_s"],
            "dead_zone_s": curve["dead_zone_s"], "charge_delay_s": float(numpy.mean(delays)),
            "lkd_window_s": float(min(edges)), "lkd_lag_s": float(edges[0]), "lkd_lead_s": float(edges[1]),
            "stage_gains": stages}


# PUMP CHARGE
def charge_entry(curve):
    """The set's record of the pump's measured charge curve: its code, the DC Icp there, the
    zero-charge offset, and [offset from the zero, slope over Icp] at each point."""
    return {"code": int(curve["trim"]), "icp_a": float(curve["icp_a"]), "zero_s": float(curve["zero_s"]),
            "slopes": [[float(step), float(value)] for step, value in sorted(curve["slopes"].items())]}


# RING SENSITIVITIES
# Each perturbation is its own run from the operating point, so that the HBTs' self-heating and
# the bias settle as they would below 20 MHz; runs that start alike cancel their start-up error.
STATIC_STOP_CYCLES = 5.5
STATIC_FROM_CYCLES = 2.5
STATIC_STEPS = {"vdd25": 0.05, "vcm": 0.05, "ibias": 2.5e-6, "vdd12": 0.06}


def ring_static(ctx, held, band, vd, frequency, starts=None):
    """The ring's frequency at the lock point and its change per unit of each perturbation."""
    params = ctx.params()
    period = 1 / frequency
    stop = STATIC_STOP_CYCLES * period
    extra = [KICK]
    guess = starts.guess(band) if starts else None
    lines = ring_deck(ctx, held, band, f"{vd:.6f}", ibias_step="0", extra=extra, ring_vdd12=True,
                      guess=guess)
    runs = {"base": [], "vdd25": [f"alter v25ring = {params['vdd25'] + STATIC_STEPS['vdd25']}"],
            "vcm": [f"alter vdcm = {STATIC_STEPS['vcm']}"], "ibias": [f"alter istep = {STATIC_STEPS['ibias']}"]}
    restore = {"base": [], "vdd25": [f"alter v25ring = {params['vdd25']}"], "vcm": ["alter vdcm = 0"],
               "ibias": ["alter istep = 0"]}
    if "vdd12" in nets("ring"):
        runs["vdd12"] = [f"alter v12ring = {params['vdd'] + STATIC_STEPS['vdd12']}"]
        restore["vdd12"] = [f"alter v12ring = {params['vdd']}"]
    lines.append(".control")
    for run, alterations in runs.items():
        lines += alterations + [f"tran 1p {stop:.6e} 0 {period / STEPS_PER_CYCLE:.3e}",
                                f"wrdata static_b{band}_{run}.txt v(diff)"] + restore[run]
    lines += [".endc", ".end"]
    _, text = ngspice.run("\n".join(lines) + "\n", ctx.folder, name=f"static_b{band}")
    if starts:
        starts.note(text, guess is not None)
    found = {}
    for run in runs:
        time, (diff,) = ngspice.read_wrdata(ctx.folder / f"static_b{band}_{run}.txt", 1)
        edges = measure.crossings(time, diff, 0.0, "rise")
        found[run] = window_frequency(edges, STATIC_FROM_CYCLES * period, stop)
    return {"f_hz": found["base"],
            **{f"{run}_per_unit": (found[run] - found["base"]) / STATIC_STEPS[run] for run in runs if run != "base"}}


# RING NOISE AT THE CYCLE'S BIAS POINTS
RING_NODES = ("op0", "on0", "op1", "on1", "op2", "on2")
BIAS_POINTS = 12
# The operating point with every output held is marginal: at slow it fails at most bias points
# with rshunt = 1e12, and at tt with 1e8, where the other value finds every point. The two values
# give spectra within 0.05 % where both converge. A point that converges takes about 4 s and one
# that fails about 50 s (ngspice's gmin, source and transient stepping all run out), so each point
# is its own deck and starts with the value that served the point before it.
RING_NOISE_SHUNTS = (1e12, 1e8, 1e10)


def ring_noise_deck(ctx, band, vd, bias, points, weights, only=None, shunt=RING_NOISE_SHUNTS[0]):
    """The ring held by a source on each output at every bias point in turn. Each source's current
    is the noise the cycle injects into that node; CCVS weights (the node's impulse sensitivity
    there, s/C) sum them into one output whose spectrum is the rate of timing error."""
    params = ctx.params()
    vdd = params["vdd"]
    vcm = bias["dc"]["vcm"]
    lines = decks.preamble(ctx, "* ring noise at bias points of its cycle")
    lines += decks.supplies(ctx)
    lines += ["* STAND-IN for bgr: its ring bias current and VCM at this corner",
              f"Iring vdd25 ib_ring {bias['dc']['ib_ring']:.6e}", "Vvbg vbg 0 1.2",
              f"Vcp vcp 0 {vcm + vd / 2:.6f}", f"Vcn vcn 0 {vcm - vd / 2:.6f}"]
    for net, level in {**decks.code_levels("band", band, 3, vdd), "pd": 0.0}.items():
        lines += decks.logic(net, level)
    lines += [instance("ring"), instance("div2a"), instance("outbuf"), "Cload_d2p d2p 0 10f",
              "Cload_d2n d2n 0 10f", "Cload_p clk_p 0 100f", "Cload_n clk_n 0 100f"]
    first = points[0]
    previous = "0"
    for index, node in enumerate(RING_NODES):
        lines.append(f"Vf_{node} {node} 0 DC {first[node]:.6f}" + (" AC 1" if index == 0 else ""))
        lines.append(f"H_{node} sum{index} {previous} Vf_{node} {weights[0][node]:.6e}")
        previous = f"sum{index}"
    lines += [f".option rshunt={shunt:g} sparse", ".control"]
    for point, (values, weight) in enumerate(zip(points, weights)):
        if only is not None and point not in only:
            continue
        for node in RING_NODES:
            lines.append(f"alter vf_{node} dc = {values[node]:.6f}")
            lines.append(f"alter h_{node} gain = {weight[node]:.6e}")
        lines += [f"noise v({previous}) vf_op0 dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                  "setplot previous", f"wrdata ring_noise_{point}.txt onoise_spectrum"]
    lines += [".endc", ".end"]
    return lines


def noise_deck(ctx, band, vd, bias, points, weights, only, shunt, deck_name):
    """Runs the noise deck for the points in only; an operating point that fails leaves its point
    without a spectrum, any other error stops the fit."""
    lines = ring_noise_deck(ctx, band, vd, bias, points, weights, only=only, shunt=shunt)
    try:
        ngspice.run("\n".join(lines) + "\n", ctx.folder, name=deck_name)
    except ngspice.SimulationError:
        if seed.convergence_failure((ctx.folder / f"{deck_name}.log").read_text()) is None:
            raise
    for point in only:
        if not (ctx.folder / f"ring_noise_{point}.txt").is_file():
            print(f"ring noise: no operating point at bias point {point} with rshunt = {shunt:g}",
                  file=sys.stderr)


def ring_noise(ctx, band, vd, bias, points, weights):
    """Spectrum (1/Hz) of the ISF-weighted noise at each bias point."""
    order = list(RING_NOISE_SHUNTS)
    for point in range(len(points)):
        (ctx.folder / f"ring_noise_{point}.txt").unlink(missing_ok=True)

    # The first point finds the shunt that serves, and the others share one deck with it, which
    # spares a load of the kit's libraries for each. A point left without a spectrum there is run
    # alone with the other shunts.
    tried = {}
    rest = list(range(1, len(points)))
    for index, point in enumerate([0] + rest):
        output = ctx.folder / f"ring_noise_{point}.txt"
        if index == 1:
            shunt = order[0]
            noise_deck(ctx, band, vd, bias, points, weights, rest, shunt, f"ring_noise_rest_{shunt:g}")
            tried = {other: shunt for other in rest}
        if output.is_file():
            continue
        for shunt in [value for value in order if value != tried.get(point)]:
            noise_deck(ctx, band, vd, bias, points, weights, [point], shunt, f"ring_noise_{point}_{shunt:g}")
            if output.is_file():
                order.remove(shunt)
                order.insert(0, shunt)
                break
        else:
            raise FitError(f"the ring's noise deck found no operating point at bias point {point} "
                           f"with any of rshunt = {', '.join(f'{s:g}' for s in RING_NOISE_SHUNTS)}")
    spectra = []
    for point in range(len(points)):
        hz, (spectrum,) = read_real(ctx.folder / f"ring_noise_{point}.txt", 1)
        if not numpy.all(numpy.isfinite(spectrum)):
            raise FitError(f"the ring's noise at bias point {point} is not a number")
        spectra.append(spectrum ** 2)
    return hz, numpy.array(spectra)


# PUMP WAKE
# The trapezoidal rule leaves a slow false gate current in the pump's mirrors at default
# tolerances (doc/failures.md), so this slow deck runs gear.
PUMP_RELEASE = 20e-9
PUMP_WAKE_STOP = 400e-9
PUMP_FINAL = 40e-9
WAKE_CURRENT = 0.01
WAKE_OFFSET = 3e-3


def pump_wake_deck(ctx, held, vd, trim):
    params = ctx.params()
    vdd = params["vdd"]
    lines = decks.preamble(ctx, "* pump, buffers and cmfb released from pd")
    lines += decks.supplies(ctx)
    lines += decks.bias(held, ["icp_ref", "ib_ugbp", "ib_ugbn", "ib_cmfb"])
    lines += ["", "* LINES HELD AT THE LOCK POINT", f"Bvcp vcp_source 0 V = V(vcm) + {vd / 2:.6f}",
              f"Bvcn vcn_source 0 V = V(vcm) - {vd / 2:.6f}", "Vcp vcp_source vcp 0", "Vcn vcn_source vcn 0",
              "", "* CODES: up closed and dn open, so each line sees one source or sink"]
    levels = {**decks.code_levels("trim", trim, 5, vdd), "up": vdd, "upb": 0.0, "dn": 0.0, "dnb": vdd,
              "div_rst": 0.0}
    for net, level in levels.items():
        lines += decks.logic(net, level)
    lines += decks.logic("pd", decks.pwl([(0.0, vdd), (PUMP_RELEASE, 0.0)]))
    lines += [instance("lvshift_up"), instance("lvshift_dn"), instance("cp"), instance("ugbp"),
              instance("ugbn"), instance("cmfb"),
              ".option method=gear rshunt=1e12", ".control",
              f"tran 10p {PUMP_WAKE_STOP:.6e} 0 1n",
              "wrdata pump_wake.txt -i(vcp) i(vcn) v(dmp)-v(vcp) v(dmn)-v(vcn)", ".endc", ".end"]
    return lines


def settle_time(time, value, start, band, final):
    """Time after start at which value last leaves final +- band."""
    outside = numpy.nonzero((time > start) & (numpy.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise FitError("the signal has not settled by the end of the run")
    return float(time[last + 1] - start)


def pump_wake(ctx, held, vd, trim):
    ngspice.run("\n".join(pump_wake_deck(ctx, held, vd, trim)) + "\n", ctx.folder, name="pump_wake")
    time, (source, sink, offset_p, offset_n) = ngspice.read_wrdata(ctx.folder / "pump_wake.txt", 4)
    tail = time > time[-1] - PUMP_FINAL
    times = {}
    for name_, wave in (("source", source), ("sink", sink)):
        final = float(numpy.mean(wave[tail]))
        if final <= 0:
            raise FitError(f"the pump's {name_} carries no current after the wake")
        times[name_] = settle_time(time, wave, PUMP_RELEASE, WAKE_CURRENT * final, final)
    for name_, wave in (("ugbp", offset_p), ("ugbn", offset_n)):
        times[name_] = settle_time(time, wave, PUMP_RELEASE, WAKE_OFFSET, float(numpy.mean(wave[tail])))
    return times


# PRESET
PRESET_ZERO = 5e-9
PRESET_PUMP_ON = 450e-9
PRESET_STEP = 500e-9
PRESET_STOP = 1500e-9
PRESET_START_V = 2.0
PRESET_BAND = 1e-3


def preset_deck(ctx, held, trim, ring_load):
    """Preset and filter with bgr's levels and every cell on the lines: C1 found 2 V off after a
    standby, set to vd = 0 with the pump powered down, then stepped to +dV with the pump on."""
    params = ctx.params()
    vdd = params["vdd"]
    lines = decks.preamble(ctx, "* preset from a stale C1 and to +dV")
    lines += decks.supplies(ctx)
    lines += decks.bias(held, ["icp_ref", "ib_ugbp", "ib_ugbn", "ib_cmfb"])
    lines += ["", "* CODES"]
    levels = {**decks.code_levels("trim", trim, 5, vdd), "up": 0.0, "upb": vdd, "dn": 0.0, "dnb": vdd,
              "div_rst": 0.0}
    for net, level in levels.items():
        lines += decks.logic(net, level)
    lines += decks.logic("pd", decks.pwl([(0.0, vdd), (PRESET_PUMP_ON, 0.0)]))
    lines += decks.logic("sel0", decks.pwl([(0.0, 0.0), (PRESET_ZERO, vdd), (PRESET_STEP, 0.0)]))
    lines += decks.logic("sel1", decks.pwl([(0.0, 0.0), (PRESET_STEP, vdd)]))
    lines += [instance("lvshift_up"), instance("lvshift_dn"), instance("cp"), instance("ugbp"),
              instance("ugbn"), instance("cmfb"), instance("lpf"), instance("preset"),
              "* STAND-IN for the ring's steering gates, as measured on the lines",
              f"Cring_p vcp 0 {ring_load:.6e}", f"Cring_n vcn 0 {ring_load:.6e}"]
    vcm, half = held["vcm"], PRESET_START_V / 2
    lines.append(f".ic v(vcp)={vcm + half:.4f} v(c1p)={vcm + half:.4f} v(dmp)={vcm + half:.4f}"
                 f" v(vcn)={vcm - half:.4f} v(c1n)={vcm - half:.4f} v(dmn)={vcm - half:.4f}")
    lines += [".option method=trap rshunt=1e12", ".control", f"tran 10p {PRESET_STOP:.6e} 0 1n",
              "wrdata preset.txt v(vcp)-v(vcn) v(c1p)-v(c1n) v(vcmp)-v(vcmn)", ".endc", ".end"]
    return lines


def preset_settle(ctx, held, trim, ring_load):
    """Settling to 1 mV from the stale C1 to vd = 0, and from vd = 0 to +dV."""
    ngspice.run("\n".join(preset_deck(ctx, held, trim, ring_load)) + "\n", ctx.folder, name="preset")
    time, (vd, c1, delta) = ngspice.read_wrdata(ctx.folder / "preset.txt", 3)
    zero_window = time < PRESET_PUMP_ON
    error = numpy.maximum(numpy.abs(vd), numpy.abs(c1))
    zero = settle_time(time[zero_window], error[zero_window], PRESET_ZERO, PRESET_BAND, 0.0)
    target = float(delta[-1])
    error = numpy.maximum(numpy.abs(vd - target), numpy.abs(c1 - target))
    step = settle_time(time, error, PRESET_STEP, PRESET_BAND, 0.0)
    return {"zero_s": zero, "step_s": step, "delta_v": target}


# FEEDBACK PATH
# cml2cmos and divm on fbreg's vq12, and the buf_4 that brings fb back to vdd12, at each rail
# level in turn, one fb period each, with the divided clock as div2 delivers it. With fb ending
# at vdd12 the PFD's fb side less its ref side moves under 0.1 ps/V of vdd12 at every corner
# (benches/pfd.sp), so the PFD is left out and its input is a marked load.
# vdd25 reaches the path only through vq12, and fbreg needs far longer than one fb period to
# settle, so the vq12 levels are stepped in series with fbreg's output and the vdd25 figure is
# that slope times the largest vq12 transfer from vdd25 between 1 and 20 MHz, from an AC run of
# the same deck. The AC run holds pd high, because with the clock parked the converter's
# AC-coupled stages sit at their trip points, and there the small-signal run read vq12
# following vdd25 at 0.35 V/V at slow.
# vbg is 1.2 V behind bgr's 20 kohm, so bgr's own response to vdd25 is not in it.
PATH_CK_HZ = 800e6
PATH_SWING = 0.36
PATH_SOURCE_OHM = 1.18e3
PATH_RELEASE = 2e-9
PATH_VBG_OHM = 20e3
PATH_LEVELS = (("nominal", 0.0, 0.0), ("vdd12_plus", 0.06, 0.0), ("vdd12_minus", -0.06, 0.0),
               ("vq12_plus", 0.0, 0.03), ("vq12_minus", 0.0, -0.03))
PATH_WAVES = ["d4", "fb"]
PATH_PROBES = ["v(d4p)-v(d4n)", "v(fb)"]


def path_deck(ctx, msel=2):
    params = ctx.params()
    vdd, vdd25 = params["vdd"], params["vdd25"]
    ratio = 6 + msel
    period = ratio / PATH_CK_HZ
    # The first fb edge comes about M ck periods after the release; each level starts 2 ns
    # after an fb edge and holds for one fb period.
    first_fb = PATH_RELEASE + ratio / PATH_CK_HZ
    starts = [first_fb + 2e-9 + k * period for k in range(len(PATH_LEVELS))]
    stop = starts[-1] + period
    v12 = decks.pwl([(0.0, vdd)] + [(t, vdd + d12) for t, (_, d12, _) in zip(starts, PATH_LEVELS)][1:])
    vq = decks.pwl([(0.0, 0.0)] + [(t, dq) for t, (_, _, dq) in zip(starts, PATH_LEVELS)][1:])
    lines = decks.preamble(ctx, "* feedback path against the rails",
                           stdcells=("sg13g2_buf_1", "sg13g2_buf_4"))
    lines += [f"V25 vdd25 0 {vdd25} ac 1", f"V12 vdd12 0 {v12}", f"Vbench vbench 0 {vdd}", "",
              "* QUIET RAIL",
              "Vbg vbg0 0 1.2", f"Rbg vbg0 vbg {PATH_VBG_OHM:g}",
              "Xfbreg vbg vq12 vdd25 0 fbreg", f"Vq vq12s vq12 {vq}", "",
              "* DIVIDED CLOCK: div2's swing below vdd25 through its load resistance",
              f"Vphase phase 0 PULSE(0 1 {0.5 / PATH_CK_HZ - decks.EDGE:.4e} {decks.EDGE:.1e} {decks.EDGE:.1e}"
              f" {0.5 / PATH_CK_HZ - decks.EDGE:.4e} {1 / PATH_CK_HZ:.4e})",
              f"Bsp sp 0 V = V(vdd25) - {PATH_SWING} * (1 - V(phase))",
              f"Bsn sn 0 V = V(vdd25) - {PATH_SWING} * V(phase)",
              f"Rsp sp d4p {PATH_SOURCE_OHM:g}", f"Rsn sn d4n {PATH_SOURCE_OHM:g}", "", "* CODES"]
    levels = {**decks.code_levels("msel", msel, 2, vdd), "pd": 0.0}
    for net, level in levels.items():
        lines += decks.logic(net, level)
    lines += decks.logic("div_rst", decks.pwl([(0.0, vdd), (PATH_RELEASE, 0.0)]))
    lines += [instance("cml2cmos", vdd12="vq12s"), instance("divm", fb="fbq", vdd12="vq12s"),
              "Xfbbuf fb fbq vdd12 0 sg13g2_buf_4", "Cwire_fbq fbq 0 5f",
              "* fcount's clock input and the PFD's fb input",
              "Cload_ck4b ck4b 0 3f", "Cload_fb fb 0 3f",
              ".option method=trap rshunt=1e12", ".control",
              f"alter vpd dc = {vdd}", SUPPLY_SWEEP, "wrdata path_ac.txt v(vq12)", "alter vpd dc = 0",
              f"tran 1p {stop:.6e} 0 30p",
              "wrdata path.txt " + " ".join(PATH_PROBES), ".endc", ".end"]
    return lines, starts, period


def feedback_path(ctx):
    """Delay from the divided clock to fb, and its change per volt of each rail."""
    params = ctx.params()
    lines, starts, period = path_deck(ctx)
    ngspice.run("\n".join(lines) + "\n", ctx.folder, name="path")
    time, vectors = ngspice.read_wrdata(ctx.folder / "path.txt", len(PATH_PROBES))
    _, transfer = read_complex(ctx.folder / "path_ac.txt", 1)
    waves = dict(zip(PATH_WAVES, vectors))
    clock = measure.crossings(time, waves["d4"], 0.0, "both")
    delays = {}
    for (name_, d12, _), start in zip(PATH_LEVELS, starts):
        fb = measure.crossings(time, waves["fb"], (params["vdd"] + d12) / 2, "rise")
        fb = fb[(fb > start) & (fb < start + period)]
        if fb.size != 1:
            raise FitError(f"{fb.size} fb edges at the {name_} level, one expected")
        delays[name_] = fb[0] - clock[clock < fb[0] - 50e-12][-1]
    slope = {}
    for rail, index in (("vdd12", 1), ("vq12", 3)):
        plus, minus = PATH_LEVELS[index], PATH_LEVELS[index + 1]
        step = (plus[1] - minus[1]) + (plus[2] - minus[2])
        slope[rail] = float((delays[plus[0]] - delays[minus[0]]) / step)
    vq12_per_vdd25 = float(numpy.max(numpy.abs(transfer[0])))
    return {"clock_to_fb_s": float(delays["nominal"]), "path_vdd12_s_v": slope["vdd12"],
            "path_vq12_s_v": slope["vq12"], "vq12_per_vdd25": vq12_per_vdd25,
            "path_vdd25_s_v": slope["vq12"] * vq12_per_vdd25}


# WAVES OF THE RING RUNS
WAKE_PERIOD_TOLERANCE = 0.02
WAKE_SWING_SHARE = 0.9
BAND_SETTLE_TOLERANCE = 0.01


def cycles(time, wave, level, start, stop):
    """Rising edges in [start, stop] with each cycle's period and swing."""
    edges = measure.crossings(time, wave, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 6:
        raise FitError(f"only {edges.size} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    swings = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time <= end)
        swings.append(float(numpy.ptp(wave[inside])) if numpy.any(inside) else 0.0)
    return edges[1:], numpy.diff(edges), numpy.array(swings)


def settled_from(edges, periods, swings=None, tolerance=WAKE_PERIOD_TOLERANCE):
    """Start of the first cycle from which every cycle keeps the final period (and swing); edges
    are the ends of the cycles."""
    final = float(numpy.median(periods[-5:]))
    good = numpy.abs(periods / final - 1) <= tolerance
    if swings is not None:
        good &= swings >= WAKE_SWING_SHARE * float(numpy.median(swings[-5:]))
    bad = numpy.nonzero(~good)[0]
    if bad.size and bad[-1] >= periods.size - 3:
        raise FitError("the output has not settled before the end of its window")
    return float(edges[bad[-1]]) if bad.size else float(edges[0])


def ring_wake(run, vdd):
    """Wake of each block on the ring's side after pd falls, and the band switch's settling."""
    time, waves = run["time"], run["waves"]
    release, step = WAKE_RELEASE, run["band_step"]
    found = {}
    for block, wave, level in (("ring", "diff", 0.0), ("div2a", "d2", 0.0), ("div2b", "d4", 0.0),
                               ("cml2cmos", "ck4", vdd / 2), ("outbuf", "clk", 0.0)):
        edges, periods, swings = cycles(time, waves[wave], level, release, step)
        found[block] = settled_from(edges, periods, swings) - release
    edges, periods, _ = cycles(time, waves["diff"], 0.0, step - 2 * run["period"], time[-1])
    band = settled_from(edges, periods, tolerance=BAND_SETTLE_TOLERANCE) - step
    return found, max(band, 0.0)


def divider_delays(run):
    """Delay of each div2 from its clock's crossing to its output's, before the first kick."""
    time, waves = run["time"], run["waves"]
    stop = run["kicks"][0]
    start = stop - 6 * run["period"]
    found = {}
    for block, clock, output in (("div2a", "diff", "d2"), ("div2b", "d2", "d4")):
        clocks = measure.crossings(time, waves[clock], 0.0, "both")
        outputs = measure.crossings(time, waves[output], 0.0, "both")
        outputs = outputs[(outputs > start) & (outputs < stop)]
        if outputs.size == 0:
            raise FitError(f"{block} has no output edge before the kicks")
        found[block] = float(numpy.mean([edge - clocks[clocks < edge][-1] for edge in outputs]))
    return found


# THE FIT
def fit(ctx, trim_code, log=print, loop_only=False):
    """Every parameter at the context's corner; trim_code is the logic's own arithmetic. With
    loop_only, only what the transistor loop's comparison needs: the bands next to 3.2 GHz, the pump
    current, the filter and the PFD, in a set that is not complete."""
    params_corner = ctx.params()
    vdd = params_corner["vdd"]
    stages = {}

    def stage(name_, function, *arguments):
        before = cpu_seconds()
        result = function(*arguments)
        stages[name_] = cpu_seconds() - before
        log(f"fit: {name_} {stages[name_]:.1f} s of CPU")
        return result

    held = stage("bgr seed", seed.bgr, ctx)
    top_hz = max(linear.RATIOS.values()) * REFERENCE_HZ

    starts = Starts()
    if loop_only:
        table = stage("ring bands", ring_bands_top, ctx, held, top_hz, starts)
    else:
        table = stage("ring bands", ring_bands, ctx, held, starts)
    params = {"corner": ctx.corner, "temp_c": params_corner["temp"], "vdd": vdd,
              "vdd25": params_corner["vdd25"], "fref_hz": REFERENCE_HZ,
              "ring": {"vd_v": list(VD_POINTS),
                       "f_hz": [[table[b][v] for v in VD_POINTS] if b in table else None for b in range(8)]}}

    targets = {}
    for msel, ratio in linear.RATIOS.items():
        if loop_only and msel != max(linear.RATIOS):
            continue
        target = ratio * REFERENCE_HZ
        band = linear.search_band(params, target)
        vd = linear.lock_vd(*linear.ring_curve(params, band), target)
        if vd is None:
            raise FitError(f"band {band} does not reach {target / 1e9:.2f} GHz")
        targets[msel] = {"band": band, "vd": vd, "f_hz": target}
    top = targets[max(targets)]

    ring_in = stage("ring input", ring_input, ctx, top["band"], top["vd"])
    bias = stage("bgr", bias_source, ctx, held, ring_in["bias_ohm"])
    params["preset"] = {"vcm_v": bias["dc"]["vcm"], "delta_v": bias["dc"]["vcmp"] - bias["dc"]["vcmn"]}
    icp = stage("pump current", pump_current, ctx, held)
    params["icp_a"] = icp
    trim = trim_code(*linear.counts(params, top["band"], max(targets)), max(targets))

    lines = stage("loaded lines", loaded_lines, ctx, bias, top["band"], top["vd"], trim, ring_in["line_f"])
    filter_fit = fit_filter(lines["fit_hz"], lines["admittance"])
    params["filter"] = {key: filter_fit[key] for key in ("r_ohm", "c1_f", "c2_f")}

    time, waves = stage("pfd and pump", pump_timing, ctx, bias, top["vd"], trim, ring_in["line_f"])
    timing = timing_figures(time, waves, vdd, params_corner["vdd25"], icp[trim])
    params["pfd"] = {key: timing[key] for key in ("reset_s", "dead_zone_s", "ref_delay_s", "fb_delay_s",
                                                  "lkd_window_s")}
    params["model"] = {"pump_delay_s": timing["charge_delay_s"], "pump_offset_s": timing["offset_s"],
                       "pump_stage_gains": timing["stage_gains"], "cpu_s": stages}

    # The pump's charge curve at the trim code, from the same measurement as the pump bench. The
    # model takes the pump as linear at icp_a, and the curve is the evidence for it.
    standing = stage("pump charge bias", charge.bias, ctx, held)
    curve = stage("pump charge", charge.measure_curve, ctx, standing, trim, top["vd"])
    params["pump_charge"] = charge_entry(curve)
    if loop_only:
        return params

    statics = {}
    for msel, entry in targets.items():
        if entry["band"] not in statics:
            statics[entry["band"]] = stage(f"ring sensitivities, band {entry['band']}", ring_static, ctx,
                                           held, entry["band"], entry["vd"], entry["f_hz"], starts)

    kicks = stage("impulse sensitivity", isf_run, ctx, held, top["band"], top["vd"], top["f_hz"], starts)
    isf = noise.ring_isf(kicks["time"], kicks["waves"], kicks["kicks"], kicks["signs"], ISF_CHARGE,
                         kicks["period"], ISF_SETTLE)
    points, weights = noise.bias_points(kicks["time"], kicks["waves"], isf, BIAS_POINTS, RING_NODES)
    ring_hz, ring_spectra = stage("ring noise", ring_noise, ctx, top["band"], top["vd"], bias, points, weights)
    delays = divider_delays(kicks)

    woken = stage("ring wake and band step", wake_run, ctx, held, top["band"], top["vd"], top["f_hz"])
    wakes, band_settle = ring_wake(woken, vdd)
    pump_wakes = stage("pump wake", pump_wake, ctx, held, top["vd"], trim)
    wakes.update(pump_wakes)
    preset = stage("preset", preset_settle, ctx, held, trim, ring_in["line_f"])
    params["preset"]["settle_s"] = preset["zero_s"]
    params["preset"]["step_s"] = preset["step_s"]
    path = stage("feedback path", feedback_path, ctx)

    params["wake_s"] = max(wakes.values())
    params["band_settle_s"] = band_settle
    params["fb_path_delay_s"] = delays["div2a"] + delays["div2b"] + path["clock_to_fb_s"]
    worst_vcm = max((entry["vcm_per_unit"] for entry in statics.values()), key=abs)
    params["ring_vcm_hz_v"] = worst_vcm
    params["source"] = "schematic"
    params["run"] = ""

    noise_hz = lines["noise_hz"]
    if not numpy.allclose(noise_hz, ring_hz) or not numpy.allclose(noise_hz, bias["noise_hz"]):
        raise FitError("the noise runs do not share one frequency grid")
    supply = supply_sets(params, targets, statics, lines, bias, path, ring_in)
    params["model"].update({
        "lkd_lag_s": timing["lkd_lag_s"], "lkd_lead_s": timing["lkd_lead_s"],
        "filter_fit_error_pct": filter_fit["error_pct"],
        "ring_line_load_f": ring_in["line_f"], "trim_at_32": trim,
        "targets": {str(msel): {"band": e["band"], "vd_v": e["vd"], "f_hz": e["f_hz"]} for msel, e in targets.items()},
        "ring_static": {str(band): values for band, values in statics.items()},
        "wake_s": wakes, "divider_delays_s": delays, "preset_zero_s": preset["zero_s"],
        "preset_step_s": preset["step_s"], "path": path,
        "isf": {"phases": isf["phases"].tolist(), "s_per_c": isf["isf"].tolist(),
                "pair_bias_s": isf["bias"].tolist(), "coefficients": isf["coefficients"].tolist()},
        "noise": {"f_hz": noise_hz.tolist(), "ring_rate": ring_spectra.mean(axis=0).tolist(),
                  "ring_rate_by_point": ring_spectra.tolist(),
                  "ring_bias": bias["ring_bias_noise"].tolist(), "bias_hz_a": statics[top["band"]]["ibias_per_unit"],
                  "lines_idle": lines["noise_idle"].tolist(), "lines_on": lines["noise_on"].tolist(),
                  "duty": timing["reset_s"] * REFERENCE_HZ},
        "supply": supply,
    })
    return params


def fit_filter(f_hz, admittance):
    """R, C1 and C2 of the half circuit from its admittance, as benches/lines_ac.sp takes them:
    C2 at 200 MHz, R from the series branch at 3 MHz and C1 at the bottom of the sweep, with the
    largest error of the fitted model from 0.1 to 30 MHz."""
    f_hz = numpy.asarray(f_hz, dtype=float)
    y = numpy.asarray(admittance)
    w = 2 * math.pi * f_hz

    def at(frequency):
        index = int(numpy.argmin(numpy.abs(numpy.log(f_hz / frequency))))
        return w[index], y[index]

    top_w, top_y = at(200e6)
    c2 = top_y.imag / top_w
    low_w, low_y = at(f_hz[0])
    mid_w, mid_y = at(3e6)
    r = (1 / (mid_y - 1j * mid_w * c2)).real
    c1 = -1 / (low_w * (1 / (low_y - 1j * low_w * c2)).imag)
    band = (f_hz >= 1e5) & (f_hz <= 3e7)
    model = 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))
    error = 100 * numpy.max(numpy.abs((model[band] - y[band]) / y[band]))
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise FitError(f"the filter fit is not physical: R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2), "error_pct": float(error)}


def supply_sets(params, targets, statics, lines, bias, path, ring_in):
    """Per band, the magnitudes per volt of each rail on the 1 to 20 MHz grid that supply.py reads."""
    duty = params["pfd"]["reset_s"] * REFERENCE_HZ
    hz = lines["v25_idle"]["hz"]
    if not numpy.allclose(hz, bias["v25_hz"]):
        raise FitError("the lines and bgr supply runs do not share one grid")

    def lines_response(source, key):
        return (1 - duty) * lines[f"{source}_idle"][key] + duty * lines[f"{source}_on"][key]

    vcm_through_bgr = bias["v25"]["vcm"]
    found = {"f_hz": hz.tolist(), "bands": {}}
    for band, values in statics.items():
        ring25 = (numpy.abs(values["vdd25_per_unit"])
                  + numpy.abs(values["ibias_per_unit"] * bias["v25"]["ib_ring"]))
        ring12 = numpy.full(hz.shape, abs(values.get("vdd12_per_unit", 0.0)))
        if "vfilt" in ring_in:
            ring12 = ring12 * numpy.abs(ring_in["vfilt"]) / abs(ring_in["vfilt_dc"])
        found["bands"][str(band)] = {
            "vcm_hz_v": values["vcm_per_unit"],
            "vdd25": {"ring_hz_v": ring25.tolist(),
                      "lines_vd_v_v": numpy.abs(lines_response("v25", "vd")
                                                + vcm_through_bgr * lines_response("vcm", "vd")).tolist(),
                      "lines_vcm_v_v": numpy.abs(lines_response("v25", "vcm")
                                                 + vcm_through_bgr * lines_response("vcm", "vcm")).tolist(),
                      "path_s_v": path["path_vdd25_s_v"]},
            "vdd12": {"ring_hz_v": ring12.tolist(),
                      "lines_vd_v_v": numpy.abs(lines_response("v12", "vd")).tolist(),
                      "lines_vcm_v_v": numpy.abs(lines_response("v12", "vcm")).tolist(),
                      "path_s_v": path["path_vdd12_s_v"]},
        }
    return found
