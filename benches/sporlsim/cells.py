"""The netlist of the analog cells, with the kit standard cells they use."""

import pathlib

from . import kit

ANALOG = kit.ROOT / "analog"


def netlist(folder, extra=""):
    """Writes cells.spice into folder: every cell of analog/, then the kit cells used; returns its path."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(ANALOG.glob("*.spice"))
    if not sources:
        raise kit.KitError(f"no cells in {ANALOG}")
    text = "".join(f"* {path.name}\n{path.read_text()}\n" for path in sources)
    used = kit.used_stdcells(text + extra)
    if used:
        text += kit.stdcells(used, skip=kit.defined_subckts(text))
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def header(folder, corner):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(kit.header(corner))
    return path
