import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from sporlsim import kit, seed  # noqa: E402

from .instances import instance, name  # noqa: E402

BGR_OUTPUTS = ["icp_ref", "ib_ring", "ib_div2a", "ib_div2b", "ib_outbuf", "ib_ugbp", "ib_ugbn", "ib_cmfb"]
LEVELS = ("vcm", "vcmp", "vcmn")
EDGE = 40e-12


def preamble(ctx, title, stdcells=("sg13g2_buf_1",)):
    """Title, corner header and cells, with the kit cells that the netlist lacks."""
    lines = [title, f".include {ctx.header}", f".include {ctx.netlist}"]
    missing = set(stdcells) - kit.defined_subckts(ctx.netlist.read_text())
    if missing:
        lines.append(kit.stdcells(sorted(missing)))
    return lines


def supplies(ctx):
    """vdd25, vdd12 and the bench's own 1.2 V for its drivers."""
    params = ctx.params()
    return ["* SUPPLIES", f"V25 vdd25 0 {params['vdd25']}", f"V12 vdd12 0 {params['vdd']}",
            f"Vbench vbench 0 {params['vdd']}"]


def bias(held, used, vdd25="vdd25", hold=".ic"):
    """bgr held at its own operating point (by .ic for a transient, .nodeset for an operating
    point), with a diode load on every output the deck leaves free."""
    lines = ["* BIAS", instance("bgr", vdd25=vdd25)]
    free = [net for net in BGR_OUTPUTS if net not in used]
    if free:
        lines.append("* diode loads on the outputs this deck does not use")
    for net in free:
        lines.append(f"XDload_{net} {net} {net} 0 0 sg13_hv_nmos w=6u l=1u")
    held_line = seed.ic_line(held, name("bgr"), {level: level for level in LEVELS})
    lines.append(hold + held_line.removeprefix(".ic"))
    return lines


def logic(name_, value):
    """A 1.2 V logic input through a kit buffer; value is a level or a PWL string."""
    return [f"V{name_} {name_}_source 0 {value}", f"Xbuf_{name_} {name_} {name_}_source vbench 0 sg13g2_buf_1"]


def code_levels(prefix, code, width, vdd):
    return {f"{prefix}{bit}": (vdd if (code >> bit) & 1 else 0.0) for bit in range(width)}


def pwl(points):
    """PWL source text from (time, value) pairs, with EDGE between levels."""
    if not points:
        raise ValueError("a PWL needs at least one point")
    text = [f"0 {points[0][1]:.6g}"]
    for (start, before), (time, value) in zip(points, points[1:]):
        if time <= start:
            raise ValueError("PWL times must rise")
        text.append(f"{time:.6e} {before:.6g} {time + EDGE:.6e} {value:.6g}")
    return "PWL(" + " ".join(text) + ")"


def steps(start, levels, dwell):
    """(time, value) for a source that takes each level in turn for dwell from start."""
    return [(0.0, levels[0])] + [(start + index * dwell, level) for index, level in enumerate(levels) if index]
