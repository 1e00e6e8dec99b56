#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import os
import pathlib
import subprocess
import sys
import time
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from sporlsim import ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sporl.limits.toml"
PROJECT = ROOT / "signoff" / "sporl.toml"
CONFIG = ROOT / "build" / "crossings.toml"
RECORD = ROOT / "doc" / "crossings.md"

# Each block's shortest bench that runs it as it works in the loop. ring_cin.sp and preset_leak.sp
# are shorter for their blocks but show only loads and leakage.
DECKS = {
    "pfd": "pfd.sp",
    "lvshift": "lvshift.sp",
    "cp": "cp.sp",
    "ugb": "ugb.sp",
    "cmfb": "cmfb.sp",
    "lpf": "lpf.sp",
    "preset": "preset.sp",
    "ring": "ring_band.sp",
    "div2": "div2.sp",
    "cml2cmos": "cml2cmos.sp",
    "divm": "divm.sp",
    "fcount": "fcount.sp",
    "bgr": "bgr.sp",
    "outbuf": "outbuf.sp",
}


class CrossingError(RuntimeError):
    pass


# CORNERS
def crossings(corners):
    """The crossings that the specification's ranges allow, built from the locked corners."""
    try:
        slow, fast = corners["slow"], corners["fast"]
    except KeyError as error:
        raise CrossingError(f"the locked limits have no corner {error}") from None
    cold, hot = min(slow["temp"], fast["temp"]), max(slow["temp"], fast["temp"])
    return [
        dict(slow, name="slow_cold", temp=cold),
        dict(fast, name="fast_hot_low", temp=hot, vdd=slow["vdd"], params=dict(slow["params"])),
        dict(fast, name="fast_slow_passives", res=slow["res"], cap=slow["cap"]),
        dict(slow, name="slow_fast_passives", res=fast["res"], cap=fast["cap"]),
    ]


def about(corner):
    parts = [f"{corner['process']} transistors", f"hbt {corner.get('hbt', 'typ')}",
             f"res {corner.get('res', 'typ')}", f"cap {corner.get('cap', 'typ')}",
             f"vdd {corner['vdd']:g} V"]
    parts += [f"{key} {value:g} V" for key, value in corner.get("params", {}).items()]
    parts.append(f"{corner['temp']:g} °C")
    return ", ".join(parts)


# CONFIGURATION
def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"cannot write {value!r} to TOML")


def table(name, entries):
    return [f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in entries.items()] + [""]


def configuration(limits, project, corners):
    """A scratch configuration: the locked kind, kit and models, the crossings as its corners, the
    project's library and spice settings, one deck bench a block and the project's rows on them."""
    lines = [f"kind = {toml_value(limits['kind'])}", f"kit = {toml_value(limits['kit'])}", ""]
    lines += table("models", limits.get("models", {}))
    lines += table("library", project["library"])
    lines += table("spice", project.get("spice", {}))
    for corner in corners:
        lines += table("[corner]", corner)
    names = {bench.get("deck"): bench["name"] for bench in project.get("bench", []) if "deck" in bench}
    benches = {}
    for block, deck in DECKS.items():
        path = f"benches/{deck}"
        benches[names.get(path, pathlib.Path(deck).stem)] = block
        lines += table("[bench]", {"name": names.get(path, pathlib.Path(deck).stem), "deck": path,
                                   "minutes": 60})
    for row in project.get("spec", []):
        if row["figure"].split(".")[0] in benches:
            lines += table("[spec]", row)
    return "\n".join(lines), benches


# RUNS
def simulate(bench, corner, out):
    """One bench at one corner through signoff sim: exit code, signoff's output, wall and CPU
    seconds, and the figures that the deck printed in its log."""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner, "-j", "1",
               "--out", str(out.relative_to(ROOT))]
    started = time.monotonic()
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
    except FileNotFoundError:
        return {"code": 127, "output": "signoff is not on PATH", "wall": 0.0, "cpu": 0.0, "figures": {}}
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    process.stdout.close()
    log = out / "spec" / bench / corner / "run.log"
    return {"code": process.returncode, "output": output, "wall": time.monotonic() - started,
            "cpu": usage.ru_utime + usage.ru_stime, "figures": log_figures(log)}


def log_figures(path):
    """Every 'name = number' line of a deck's log, last value kept; none for a missing log."""
    figures = {}
    if not path.is_file():
        return figures
    for line in path.read_text(errors="replace").splitlines():
        match = ngspice.FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def verdicts(output):
    """signoff's verdict lines on the project's rows."""
    return [line.removeprefix("row ") for line in output.splitlines() if line.startswith("row ")]


def failure(result):
    lines = [line.strip() for line in result["output"].splitlines() if line.strip()]
    messages = [line.split(": ", 1)[1] for line in lines if ": " in line and not line.startswith("row ")]
    return (messages[0] if messages else lines[-1] if lines else f"exit {result['code']}").replace("|", "/")


# RECORD
def record(corners, benches, results):
    names = [corner["name"] for corner in corners]
    today = datetime.date.today().isoformat()
    lines = [
        "# Block benches at the crossings of the corners",
        "",
        f"Generated by benches/crossings.py (`make crossings`) on {today}. It writes",
        "build/crossings.toml from the locked corners of signoff/sporl.limits.toml and runs each",
        "block's bench once at each crossing with `signoff sim`, on the schematic with estimated wire",
        "loads. A run fails when the deck fails or one of the project's own rows on it is missed, and",
        "every run that failed is listed with signoff's message. Figures are read from each deck's log.",
        "",
        "| crossing | conditions |",
        "|---|---|",
    ]
    lines += [f"| {corner['name']} | {about(corner)} |" for corner in corners]
    lines += ["", "## Runs", "", "| block | bench | " + " | ".join(names) + " |",
              "|---|---|" + "---|" * len(names)]
    for bench, block in benches.items():
        cells = []
        for name in names:
            result = results[(bench, name)]
            state = "ok" if result["code"] == 0 else "**failed**"
            cells.append(f"{state}, {result['cpu']:.0f} s CPU, {result['wall']:.0f} s wall")
        lines.append(f"| {block} | {DECKS[block]} | " + " | ".join(cells) + " |")

    failed = [(bench, name) for bench in benches for name in names if results[(bench, name)]["code"] != 0]
    lines += ["", "## Failures", ""]
    lines += [f"- {benches[bench]} at {name}: {failure(results[(bench, name)])}" for bench, name in failed]
    if not failed:
        lines.append("None.")
    rows = [(bench, name, row) for bench in benches for name in names
            for row in verdicts(results[(bench, name)]["output"])]
    if rows:
        lines += ["", "## The project's rows", ""]
        lines += [f"- {benches[bench]}: {row}" for bench, name, row in rows]

    for bench, block in benches.items():
        figures = []
        for name in names:
            for figure in results[(bench, name)]["figures"]:
                if figure not in figures:
                    figures.append(figure)
        lines += ["", f"## {block} ({DECKS[block]})", ""]
        if not figures:
            lines.append("No figure at any crossing.")
            continue
        lines += ["| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
        for figure in figures:
            values = [results[(bench, name)]["figures"].get(figure) for name in names]
            lines.append(f"| {figure} | " + " | ".join("" if value is None else f"{value:.5g}"
                                                        for value in values) + " |")
    RECORD.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Each block's bench at the crossings of the corners.")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs side by side")
    parser.add_argument("--only", help="comma list of blocks, for a quick look only; writes no record")
    args = parser.parse_args()

    try:
        with open(LIMITS, "rb") as handle:
            limits = tomllib.load(handle)
        with open(PROJECT, "rb") as handle:
            project = tomllib.load(handle)
        corners = crossings({corner["name"]: corner for corner in limits.get("corner", [])})
        text, benches = configuration(limits, project, corners)
    except (OSError, tomllib.TOMLDecodeError, KeyError, CrossingError) as error:
        sys.exit(f"crossings: {error}")
    if args.only:
        wanted = args.only.split(",")
        unknown = [block for block in wanted if block not in DECKS]
        if unknown:
            sys.exit(f"crossings: no block {', '.join(unknown)}")
        benches = {bench: block for bench, block in benches.items() if block in wanted}
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(text)

    runs = [(bench, corner["name"]) for corner in corners for bench in benches]
    out = ROOT / "build" / "crossings"
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {run: pool.submit(simulate, run[0], run[1], out / f"{run[0]}_{run[1]}") for run in runs}
        results = {}
        for run, future in futures.items():
            results[run] = result = future.result()
            print(f"crossings: {run[0]} at {run[1]}: {'ok' if result['code'] == 0 else 'failed'}, "
                  f"{result['wall']:.0f} s wall, {result['cpu']:.0f} s CPU", flush=True)
    if not args.only:
        record(corners, benches, results)
        print(f"crossings: wrote {RECORD.relative_to(ROOT)}")
    failed = [run for run, result in results.items() if result["code"] != 0]
    print(f"crossings: {len(runs) - len(failed)} of {len(runs)} runs passed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
