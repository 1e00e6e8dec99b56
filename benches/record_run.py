#!/usr/bin/env python3
"""Writes the figures that a command bench printed in a signoff run as a record under doc/."""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^[a-z][a-z0-9_]* = [-+0-9.eE]+$|^[a-z][a-z0-9_]* = (nan|inf)$")


def figures(log):
    """The bench's 'name = number' lines, in the order it printed them."""
    if not log.is_file():
        sys.exit(f"record_run: no log {log}")
    found = [line.strip() for line in log.read_text().splitlines() if FIGURE.match(line.strip())]
    if not found:
        sys.exit(f"record_run: {log} holds no figure")
    return found


def commit(folder):
    done = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"record_run: {folder} is not a git checkout")
    return done.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("checkout", type=pathlib.Path, help="the checkout whose signoff run is recorded")
    parser.add_argument("bench")
    parser.add_argument("corner")
    parser.add_argument("--date", required=True, help="the day of the run, as YYYY-MM-DD")
    parser.add_argument("--how", default="", help="a sentence on what the bench runs")
    args = parser.parse_args()

    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", args.date):
        parser.error("--date takes YYYY-MM-DD")
    log = args.checkout / "build" / "signoff" / "sporl" / "spec" / args.bench / args.corner / "command.log"
    lines = figures(log)
    text = [f"# {args.bench} at {args.corner}", "",
            f"Printed by benches/{args.bench}.py under `signoff run signoff/sporl.toml` in .ci/run on a "
            f"clean clone of commit {commit(args.checkout)} on {args.date}, on the schematic with "
            f"estimated wire loads. {args.how}".rstrip(),
            f"Written by benches/record_run.py from the run's command.log.", "",
            "```", *lines, "```", ""]
    target = ROOT / "doc" / "runs" / f"{args.bench}_{args.corner}.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(text))
    print(target.relative_to(ROOT))


if __name__ == "__main__":
    main()
