"""Where a command bench finds its corner header, its cells and its run folder."""

import dataclasses
import os
import pathlib

from . import cells, kit


@dataclasses.dataclass
class Context:
    corner: str
    folder: pathlib.Path
    header: pathlib.Path
    netlist: pathlib.Path
    signoff: bool

    def params(self):
        spec = kit.corner(self.corner)
        values = {"vdd": float(spec["vdd"]), "temp": float(spec["temp"])}
        values.update({key: float(value) for key, value in spec.get("params", {}).items()})
        return values


def context(name, corner=None, cell_file=None):
    """Signoff's header and netlist when it runs the bench, else ones built under build/NAME/CORNER."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header or netlist:
        if not (header and netlist):
            raise kit.KitError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set together")
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        corner = os.environ.get("SIGNOFF_CORNER") or corner
        if not corner:
            raise kit.KitError("SIGNOFF_CORNER is not set")
        header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise kit.KitError(f"no file {path}")
        # Read both here, so that a missing or empty one stops the bench before any simulation.
        if not header.read_text().strip() or not netlist.read_text().strip():
            raise kit.KitError("the signoff header or netlist is empty")
        return Context(corner, folder, header, netlist, True)

    corner = corner or "tt"
    folder = (kit.ROOT / "build" / name / corner).resolve()
    header = cells.header(folder, corner)
    if cell_file:
        netlist = folder / "cells.spice"
        text = pathlib.Path(cell_file).read_text()
        netlist.write_text(text)
    else:
        netlist = cells.netlist(folder)
    return Context(corner, folder, header, netlist, False)
