"""Where a command bench finds its corner header, its cells, its conditions and its run folder."""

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
    conditions: dict

    @property
    def passives(self):
        """res and cap corners of the header, as the models load them."""
        return kit.passive_corners(self.header.read_text())

    def params(self):
        """vdd, temp and the corner's parameters (vdd25) as numbers."""
        return dict(self.conditions)


def environment_conditions(environ=None):
    """The corner's conditions as signoff gives them, so that any corner of any configuration runs."""
    environ = os.environ if environ is None else environ
    values = {}
    for key in ("vdd", "temp") + kit.PARAMETERS:
        name = f"SIGNOFF_{key.upper()}"
        if name not in environ:
            raise kit.KitError(f"{name} is not set")
        try:
            values[key] = float(environ[name])
        except ValueError as error:
            raise kit.KitError(f"{name} = {environ[name]!r} is not a number") from error
    return values


def table_conditions(corner):
    spec = kit.corner(corner)
    values = {"vdd": float(spec["vdd"]), "temp": float(spec["temp"])}
    values.update({key: float(value) for key, value in spec.get("params", {}).items()})
    missing = [key for key in kit.PARAMETERS if key not in values]
    if missing:
        raise kit.KitError(f"corner {corner} has no {', '.join(missing)}")
    return values


def context(name, corner=None, cell_file=None):
    """Signoff's header, netlist and conditions when it runs the bench, else ones built under
    build/NAME/CORNER from the locked corner of that name."""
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
        return Context(corner, folder, header, netlist, True, environment_conditions())

    corner = corner or "tt"
    conditions = table_conditions(corner)
    folder = (kit.ROOT / "build" / name / corner).resolve()
    header = cells.header(folder, corner)
    if cell_file:
        netlist = folder / "cells.spice"
        text = pathlib.Path(cell_file).read_text()
        netlist.write_text(text)
    else:
        netlist = cells.netlist(folder)
    return Context(corner, folder, header, netlist, False, conditions)
