"""Runs ngspice decks in their own folders and reads back what they print."""

import pathlib
import re
import subprocess

import numpy

from . import kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A figure line is 'name = number', or a .meas result with its targ, trig, at, from or to after it.
FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*(?:$|(?:targ|trig|at|from|to)\s*=)")
FATAL = (
    re.compile(r"^\s*Error", re.M | re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"Timestep too small", re.I),
    re.compile(r"doAnalyses: iteration limit", re.I),
    re.compile(r"no such function|unknown subckt|could not find a valid modelname", re.I),
)


class SimulationError(RuntimeError):
    pass


def parse_figures(text):
    """Every 'name = number' line, last value kept; a measure that failed is left out."""
    figures = {}
    for line in text.splitlines():
        if "failed" in line.lower():
            continue
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def check_log(text, where):
    for pattern in FATAL:
        match = pattern.search(text)
        if match:
            start = text.rfind("\n", 0, match.start()) + 1
            end = text.find("\n", match.end())
            raise SimulationError(f"{where}: {text[start:end if end > 0 else None].strip()}")


def compose(title, body, header, cells):
    """A deck: title line, corner header, cells, then the bench itself."""
    return f"{title}\n.include {header}\n.include {cells}\n{body}\n"


def run(deck, folder, name="deck", timeout=None):
    """Writes deck into folder with a .spiceinit, runs ngspice in batch mode, returns (figures, log)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    check_log(text, str(log))
    if done.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {done.returncode}")
    return parse_figures(done.stdout), text


def read_wrdata(path, columns):
    """Reads an ngspice wrdata file of the given number of vectors as (time, [values])."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no wrdata output")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]
