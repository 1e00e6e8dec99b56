"""Runs ngspice decks in their own folders and reads back what they print."""

import os
import pathlib
import re
import subprocess
import threading
import time

import numpy

from . import kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A figure line is 'name = number', or a .meas result with its targ, trig, at, from or to after it.
FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*(?:$|(?:targ|trig|at|from|to)\s*=)")
# An echo of a vector that was never made prints 'name = ' or a word in place of the number.
GARBLED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")
FAILED_MEASURE = (
    re.compile(r"^\s*Error:\s*measure\s+(\S+)", re.M | re.I),
    re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed!", re.M | re.I),
)
FATAL = (
    re.compile(r"^\s*Error", re.M | re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"Timestep too small", re.I),
    re.compile(r"doAnalyses: iteration limit", re.I),
    # Newton's report of a failed solve, which ngspice may hold back until the next stop of the run
    re.compile(r"Too many iterations without convergence", re.I),
    re.compile(r"no such function|unknown subckt|could not find a valid modelname", re.I),
)


class SimulationError(RuntimeError):
    pass


class Ledger:
    """CPU seconds of every ngspice run of this process, runs side by side included."""

    def __init__(self):
        self._lock = threading.Lock()
        self._seconds = 0.0

    def add(self, seconds):
        with self._lock:
            self._seconds += seconds

    def total(self):
        with self._lock:
            return self._seconds


CPU = Ledger()


def failed_measures(text):
    """Names of the measures that a log reports as failed, in order of first report."""
    names = []
    for pattern in FAILED_MEASURE:
        for match in pattern.finditer(text):
            name = match.group(1).lower()
            if name not in names:
                names.append(name)
    return names


def parse_figures(text):
    """Every 'name = number' line, last value kept.

    A failed measure, or a figure line whose value is not a finite number, is an error."""
    failed = failed_measures(text)
    if failed:
        raise SimulationError(f"measure {', '.join(failed)} failed")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not numpy.isfinite(value):
                raise SimulationError(f"figure line '{line.strip()}' is not a finite number")
            figures[match.group(1).lower()] = value
        elif GARBLED.match(line):
            raise SimulationError(f"figure line '{line.strip()}' holds no number")
    return figures


def check_log(text, where):
    failed = failed_measures(text)
    if failed:
        raise SimulationError(f"{where}: measure {', '.join(failed)} failed")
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
    figures, text, _ = run_timed(deck, folder, name, timeout)
    return figures, text


def write_spiceinit(folder):
    """The kit's .spiceinit in folder, replaced whole. Runs side by side share a folder, and a
    file rewritten in place was read empty by an ngspice starting beside it, which then loaded no
    OSDI model."""
    path = pathlib.Path(folder) / ".spiceinit"
    text = kit.spiceinit()
    if path.is_file() and path.read_text() == text:
        return
    partial = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, path)


def run_timed(deck, folder, name="deck", timeout=None):
    """As run, and the CPU seconds of this ngspice process alone as a third value."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)
    out_path, err_path = folder / f"{name}.stdout", folder / f"{name}.stderr"

    # The child is reaped with wait4, so its own CPU time is known even with other runs beside it.
    with open(out_path, "w") as out, open(err_path, "w") as err:
        try:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err)
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not on PATH") from error
        status, usage = _wait(process, timeout, log)
    cpu = usage.ru_utime + usage.ru_stime
    CPU.add(cpu)
    stdout, stderr = out_path.read_text(errors="replace"), err_path.read_text(errors="replace")
    text = stdout + stderr
    log.write_text(text)
    try:
        check_log(text, str(log))
        code = os.waitstatus_to_exitcode(status)
        if code != 0:
            raise SimulationError(f"{log}: ngspice exited with {code}")
        try:
            figures = parse_figures(stdout)
        except SimulationError as error:
            raise SimulationError(f"{log}: {error}") from error
    except SimulationError as error:
        error.cpu = cpu
        raise
    return figures, text, cpu


def _wait(process, timeout, log):
    if timeout is None:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        return status, usage
    deadline = time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return status, usage
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -9
            raise SimulationError(f"{log}: ngspice ran over {timeout} s")
        time.sleep(0.2)


def read_wrdata(path, columns):
    """Reads an ngspice wrdata file of the given number of vectors as (time, [values])."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no wrdata output")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]
