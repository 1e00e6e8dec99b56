"""Operating-point seed for decks that hold bgr.

Gmin and source stepping follow bgr's off state in a large deck, so its operating point is taken
from a run of bgr alone at the same corner and held by .ic while the whole deck's point is found.
The hold ends at t = 0, and the nodes start within a few microvolts of where they settle."""

import pathlib
import re
import sys

from . import ngspice

NODES = ["vref", "base", "pbias", "pcasc", "pcasc0", "pptat", "nptat", "nbias", "ntail", "x", "ltop",
         "c1", "c2", "k1", "k2", "ncasc"]
LEVELS = ["vcm", "vcmp", "vcmn"]
VALUE = re.compile(r"^\s*([A-Za-z0-9_.#()]+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


# Gmin and source stepping follow bgr's off state and lose it where the start-up ends it, so
# Newton starts from a guess of the working point: GROUNDED nodes in volts, TOP nodes in volts
# below vdd25, as they sit at tt.
GROUNDED = {"vref": 1.2, "base": 1.04, "k1": 0.76, "k2": 0.76, "ncasc": 1.47, "su": 0.01, "ntail": 0.91,
            "x": 1.2, "nbias": 0.91, "ltop": 1.2, "nptat": 0.91, "dpt3": 0.56}
TOP = {"c1": 0.883, "c2": 1.241, "pbias": 1.256, "vload": 1.256, "pcasc": 1.697, "pcasc0": 1.31,
       "pptat": 1.0, "dpt1": 0.581, "db0": 0.344}
GUESS_LEVELS = {"vcm": 1.5, "vcmp": 1.65, "vcmn": 1.35}


def guess_line(instance, levels_at, vdd25):
    """.nodeset of bgr's working point in instance, and of its levels on the nets levels_at names."""
    held = [f"v({instance}.{node})={value:g}" for node, value in GROUNDED.items()]
    held += [f"v({instance}.{node})={vdd25 - drop:.4g}" for node, drop in TOP.items()]
    held += [f"v({levels_at[node]})={value:g}" for node, value in GUESS_LEVELS.items()]
    return ".nodeset " + " ".join(held)


def deck(ctx, vdd25):
    loads = "\n".join(f"XD{index} ibias{index} ibias{index} 0 0 sg13_hv_nmos w=6u l=1u"
                      for index in range(7))
    guess = guess_line("xbgr", {node: node for node in LEVELS}, vdd25)
    return f"""* bgr alone, for the seed
.include {ctx.header}
.include {ctx.netlist}
Vdd25 vdd25 0 {vdd25}
Xbgr vbg icp_ref ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 vcm vcmp vcmn vdd25 0 bgr
XDcp icp_ref icp_ref 0 0 sg13_hv_nmos w=5u l=1u
{loads}
{guess}
.control
op
print {' '.join(f'v(xbgr.{node})' for node in NODES)} {' '.join(f'v({node})' for node in LEVELS)}
.endc
.end
"""


def parse(text):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            name = match.group(1).lower()
            if name.startswith("v(") or "." in name or name in LEVELS:
                found[name.removeprefix("v(").removesuffix(")")] = float(match.group(2))
    return found


def bgr(ctx, vdd25=None):
    """bgr's node voltages at this corner and vdd25 (the corner's by default), by name in the cell."""
    vdd25 = ctx.params()["vdd25"] if vdd25 is None else vdd25
    _, text = ngspice.run(deck(ctx, vdd25), ctx.folder, name=f"seed_{vdd25:.4f}")
    values = parse(text)
    found = {}
    for node in NODES:
        key = f"xbgr.{node}"
        if key not in values:
            raise ngspice.SimulationError(f"the bgr seed run printed no {key}")
        found[node] = values[key]
    for node in LEVELS:
        if node not in values:
            raise ngspice.SimulationError(f"the bgr seed run printed no {node}")
        found[node] = values[node]
    return found


def ic_line(values, instance, levels_at):
    """.ic holding bgr's nodes in instance, and its levels on the nets levels_at names."""
    held = [f"v({instance}.{node})={values[node]:.6f}" for node in NODES]
    held += [f"v({levels_at[node]})={values[node]:.6f}" for node in LEVELS]
    return ".ic " + " ".join(held)


# WHOLE DECK
# The npn13G2 self-heating node sends gmin and source stepping to NaN in the whole loop, while the
# same deck without self-heating converges. Its operating point, taken without self-heating, is
# given to the real deck as a .nodeset, from which Newton converges at once.
NPN = re.compile(r"^(X\S*\s.*\bnpn13G2\b.*)$", re.I | re.M)


def without_self_heating(text):
    return NPN.sub(lambda match: match.group(1) if "selft" in match.group(1).lower()
                   else match.group(1) + " selft=0", text)


def initial_solution(text):
    """Node voltages of the 'Initial Transient Solution' table of an ngspice log."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if "Initial Transient Solution" in line]
    if not starts:
        raise ngspice.SimulationError("the seed run printed no initial transient solution")
    found = {}
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if len(words) != 2 or words[0] in ("Node", "----"):
            if found and not words:
                break
            continue
        try:
            found[words[0].lower()] = float(words[1])
        except ValueError:
            continue
    return found


# The seed's own operating point is marginal at tt with signoff's netlist order, where Newton and
# every stepping fail. A larger gmin finds it, and since the seed is only a starting guess for the
# real deck, that deck keeps its own gmin. Any other error stops the bench.
SEED_RETRY = ".option gmin=1e-10"
NO_CONVERGENCE = re.compile(r"gmin stepping failed|source stepping failed|transient op failed|"
                            r"iteration limit|timestep too small|no convergence", re.I)


def convergence_failure(text):
    """The first line of a log that reports a failed operating point, or None."""
    for line in text.splitlines():
        if NO_CONVERGENCE.search(line):
            return line.strip()
    return None


def cool_deck(deck, netlist, cool):
    """deck with cool in place of netlist, run for 2 ps and writing nothing."""
    text = deck.replace(f".include {netlist}", f".include {cool}")
    if "\n.control" not in text or "\n.endc" not in text:
        raise ngspice.SimulationError("the seed deck has no .control block")
    start = text.index("\n.control")
    end = text.index("\n.endc", start)
    return text[:start] + "\n.control\ntran 1p 2p" + text[end:]


def whole(ctx, deck, netlist, name):
    """.nodeset for deck, from the same deck run without self-heating for two picoseconds, whether
    the run needed the larger gmin, and its CPU seconds."""
    cool = ctx.folder / f"{name}_cells.spice"
    cool.write_text(without_self_heating(pathlib.Path(netlist).read_text()))
    text = cool_deck(deck, netlist, cool)
    retried = False
    try:
        _, log, cpu = ngspice.run_timed(text, ctx.folder, name=name)
    except ngspice.SimulationError as error:
        failed_cpu = getattr(error, "cpu", 0.0)
        log_path = ctx.folder / f"{name}.log"
        reason = convergence_failure(log_path.read_text()) if log_path.is_file() else None
        if reason is None:
            raise
        print(f"seed: {name} did not converge ({reason}); retrying with {SEED_RETRY}", file=sys.stderr)
        retried = True
        retry = text.replace("\n.control", f"\n{SEED_RETRY}\n.control", 1)
        _, log, cpu = ngspice.run_timed(retry, ctx.folder, name=f"{name}_gmin")
        cpu += failed_cpu
    values = initial_solution(log)
    held = [f"v({node})={value:.6g}" for node, value in values.items()
            if "#" not in node and not node.endswith(".t")]
    if not held:
        raise ngspice.SimulationError(f"the seed run {name} gave no node voltage")
    return ".nodeset " + " ".join(held), retried, cpu


# HBTS STARTED OFF
# ngspice starts every VBIC junction of an operating point at vcrit, which it takes from the kit's
# saturation current at tnom (27 C) but with the thermal voltage of the deck's temperature. At 125 C
# that puts each npn13G2 near 475 A, and Newton fails from there whatever the .nodeset, because
# the devices' internal nodes take none. An HBT marked off starts with its junctions at 0 V and its
# internal nodes beside its terminals, and the flag acts only while the operating point is found.
# Below tnom vcrit lies under the working point and Newton climbs to it, while a start at 0 V ends
# in a NaN of the thermal limiter at -40 C, so HBTs start off only above tnom.
HBT = "npn13g2"
HBT_DEVICE = "qnpn13g2"  # the VBIC instance inside the kit's npn13G2
HBT_TNOM = 27.0
DEEPEST = 20


def statements(text):
    """Netlist lines as word lists, continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ngspice.SimulationError(f"continuation line with nothing before it: {line}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


def instances(texts):
    """(name, master) of the top-level X lines, and of the X lines of every subcircuit by its name.

    A subcircuit's first definition counts, as in ngspice."""
    top, bodies = [], {}
    body, control = top, False
    for text in texts:
        for words in statements(text):
            keyword = words[0].lower()
            if keyword in (".control", ".endc"):
                control = keyword == ".control"
            elif control:
                continue
            elif keyword == ".subckt":
                name = words[1].lower()
                body = [] if name in bodies else bodies.setdefault(name, [])
            elif keyword == ".ends":
                body = top
            elif keyword.startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                if plain:
                    body.append((keyword, plain[-1].lower()))
    return top, bodies


def hbt_devices(texts):
    """ngspice names of the VBIC devices of every npn13G2 that the netlist texts place."""
    top, bodies = instances(texts)
    found = []

    def walk(placed, path):
        if len(path) > DEEPEST:
            raise ngspice.SimulationError(f"subcircuits nest deeper than {DEEPEST} at {'.'.join(path)}")
        for name, master in placed:
            if master == HBT:
                found.append("q." + ".".join(path + [name, HBT_DEVICE]))
            elif master in bodies:
                walk(bodies[master], path + [name])

    walk(top, [])
    return found


def off_lines(devices, temperature):
    """Control lines that start each device off in the operating point, above the models' tnom."""
    if temperature <= HBT_TNOM:
        return []
    return [f"alter @{device}[off]=1" for device in devices]
