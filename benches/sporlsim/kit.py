"""Corner headers and ngspice start-up files for the IHP SG13G2 kit."""

import os
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "sporl.limits.toml"

MOS_LIBS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
# Corner parameters beside vdd and temp that every bench needs
PARAMETERS = ("vdd25",)
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = pathlib.Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"no ihp-sg13g2 kit under {root}")
    return kit


def corners(limits=LIMITS):
    """Corners of the locked limits, by name."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for corner in table.get("corner", []):
        found[corner["name"]] = corner
    if not found:
        raise KitError(f"{limits} lists no corner")
    return found


def corner(name, limits=LIMITS):
    table = corners(limits)
    if name not in table:
        raise KitError(f"unknown corner '{name}', known: {', '.join(sorted(table))}")
    return table[name]


def header(name, limits=LIMITS):
    """Model and condition lines for one corner, in the form signoff writes."""
    spec = corner(name, limits)
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    process = spec.get("process", "tt")
    if process not in MOS_LIBS:
        raise KitError(f"corner {name}: unknown process '{process}'")
    res, cap, hbt = (spec.get(key, "typ") for key in ("res", "cap", "hbt"))
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib {MOS_LIBS[process]}",
        f".lib {models}/cornerMOShv.lib {MOS_LIBS[process]}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
    ]
    for key, value in spec.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi '{osdi / name}'" for name in OSDI]
    lines.append("set num_threads=1")
    lines.append("set ngbehavior=hsa")
    return "\n".join(lines) + "\n"


def stdcell_library():
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def stdcells(names, skip=()):
    """The kit's subcircuits for the named standard cells, less those in skip."""
    text = stdcell_library().read_text()
    wanted = {name.lower() for name in names} - {name.lower() for name in skip}
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.M | re.S | re.I):
        cell = match.group(1).lower()
        if cell in wanted:
            found[cell] = match.group(0)
    missing = wanted - set(found)
    if missing:
        raise KitError(f"no kit standard cell named {', '.join(sorted(missing))}")
    return "\n".join(found[name] for name in sorted(found)) + "\n"


def defined_subckts(text):
    return {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def instance_masters(text):
    """Subcircuit names that X lines instantiate."""
    masters = set()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if plain:
            masters.add(plain[-1].lower())
    return masters


def used_stdcells(text):
    return {name for name in instance_masters(text) if name.startswith("sg13g2_")}


def passive_corners(header_text):
    """res and cap corner sections that a corner header loads, typ where it loads none."""
    found = {"res": "typ", "cap": "typ"}
    for part in found:
        match = re.search(rf"^\.lib\s+\S*corner{part.upper()}\.lib\s+{part}_(\w+)", header_text, re.M | re.I)
        if match:
            found[part] = match.group(1).lower()
    return found
