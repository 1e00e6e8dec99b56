#!/usr/bin/env python3
"""fbreg's loop gain at one corner, with the loop opened at its sense gate."""

import argparse
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from sporlsim import bench, kit, ngspice  # noqa: E402

# Devices of fbreg that read vq12. The tail bias through Rb is a second, positive loop, so the
# loop is opened on all three together.
SENSES = ("XMy", "XMsh", "XRb")


class LoopError(RuntimeError):
    pass


def opened(text, senses=SENSES):
    """fbreg as fbreg_open, with the vq12 pins of the sense devices on fbk, which follows vq12 at
    DC through 1 kH and takes the AC drive through 1 F."""
    start = re.search(r"^\.subckt\s+fbreg\s", text, re.M | re.I)
    end = re.search(r"^\.ends\b.*$", text[start.end():] if start else "", re.M | re.I)
    if not start or not end:
        raise LoopError("no .subckt fbreg ... .ends in the cell")
    lines = text[start.start():start.end() + end.start()].split("\n")
    for name in senses:
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(found) != 1:
            raise LoopError(f"fbreg needs exactly one {name}, found {len(found)}")
        words = lines[found[0]].split(";")[0].split()
        pins = [index for index, word in enumerate(words[1:4], 1) if word.lower() == "vq12"]
        if len(pins) != 1:
            raise LoopError(f"{name} does not read vq12 on exactly one pin")
        words[pins[0]] = "fbk"
        lines[found[0]] = " ".join(words)
    lines[0] = re.sub(r"^\.subckt\s+fbreg\s", ".subckt fbreg_open ", lines[0], flags=re.I)
    body = "\n".join(lines).rstrip("\n") + "\n"
    return body + "Lbrk vq12 fbk 1k\nCbrk fbk inj 1\nVinj inj 0 dc 0 ac 1\n.ends fbreg_open\n"


def margins(frequency, gain):
    """(unity-gain frequency, phase margin in degrees, gain margin in dB or None) of a loop gain
    given as complex samples over rising frequency, with a positive gain at the low end."""
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.size != gain.size:
        raise LoopError("too few or unequal loop-gain samples")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(gain))):
        raise LoopError("loop gain holds NaN or inf")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("frequencies do not rise")
    magnitude = 20 * numpy.log10(numpy.abs(gain))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    if magnitude[0] <= 0:
        raise LoopError("the loop gain is below 1 at the lowest frequency")
    if abs(phase[0]) > 45:
        raise LoopError(f"the loop gain starts at {phase[0]:.0f} deg, not near 0")
    below = numpy.nonzero(magnitude <= 0)[0]
    if below.size == 0:
        raise LoopError("the loop gain never falls to 1")
    index = below[0]
    fraction = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    logf = numpy.log10(frequency)
    unity = 10 ** (logf[index - 1] + fraction * (logf[index] - logf[index - 1]))
    margin = 180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    crossed = numpy.nonzero(phase <= -180)[0]
    crossed = crossed[crossed > index]
    if crossed.size == 0:
        return unity, margin, None
    index = crossed[0]
    fraction = (phase[index - 1] + 180) / (phase[index - 1] - phase[index])
    level = magnitude[index - 1] + fraction * (magnitude[index] - magnitude[index - 1])
    return unity, margin, -level


def worst(cases):
    """The case with the least phase margin, from {name: (unity, margin, gain margin)}."""
    if not cases:
        raise LoopError("no loop-gain case")
    return min(cases.items(), key=lambda item: item[1][1])


# LOADS
# none: the path in pd draws nothing, so the bleed alone loads the output
# path: cml2cmos and divm at their operating point with the clock at its mid level, where the
#       converter's first stages draw about the path's running current
# double: the path and as much again in a resistor
LOADS = {
    "none": "",
    "path": "path",
    "double": "path\nRextra vq12 0 3.2k",
}

PATH = """Vdd12 vdd12 0 {vdd}
Vsp ip vdd25 -0.18
Vsn in vdd25 -0.18
Vpd pd 0 0
Vmsel msel 0 0
Vrst rst 0 {vdd}
Xc2c ip in ck ckb pd vq12 vdd25 0 cml2cmos
Xcount cq cqn ckb cqn vdd12 vdd12 0 sg13g2_dfrbp_1
Xdivm ck msel msel rst fb vq12 0 divm
Cfb fb 0 10f
"""

BENCH = """.option rshunt=1e12
Vdd25 vdd25 0 {{vdd25}}
Vbg vbg0 0 1.2
Rbg vbg0 vbg 20k
Xreg vbg vq12 vdd25 0 fbreg_open
.nodeset v(vq12)=1.18
{load}
.control
op
ac dec 40 10k 1g
let loop = -v(vq12)/v(xreg.fbk)
wrdata {name}.txt real(loop) imag(loop)
.endc
.end
"""


def run_case(name, load, ctx):
    # The opened copy is cut from the netlist that the deck includes, so it is the cell under test.
    netlist = ctx.netlist.read_text()
    body = opened(netlist) + BENCH.format(load=load.replace("path", PATH), name=name)
    missing = kit.used_stdcells(body) - kit.defined_subckts(netlist)
    if missing:
        body = kit.stdcells(sorted(missing)) + "\n" + body
    deck = ngspice.compose(f"fbreg loop gain, load {name}", body, ctx.header, ctx.netlist)
    ngspice.run(deck, ctx.folder, name=name)
    frequency, (real, imaginary) = ngspice.read_wrdata(ctx.folder / f"{name}.txt", 2)
    return margins(frequency, real + 1j * imaginary)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    found = {}
    try:
        ctx = bench.context("fbreg_loop", args.corner)
        for name, load in LOADS.items():
            found[name] = run_case(name, load, ctx)
    except (kit.KitError, ngspice.SimulationError, LoopError) as error:
        sys.exit(f"fbreg_loop: {error}")
    for name, (unity, margin, gain_margin) in found.items():
        print(f"ugf_{name}_mhz = {unity / 1e6:.6g}")
        print(f"pm_{name}_deg = {margin:.6g}")
        if gain_margin is not None:
            print(f"gm_{name}_db = {gain_margin:.6g}")
    name, (_, margin, _) = worst(found)
    print(f"pm_min_deg = {margin:.6g}")


if __name__ == "__main__":
    main()
