#!/usr/bin/env python3
"""Runs one block bench deck at one corner and prints its figures."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from sporlsim import cells, kit, ngspice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=pathlib.Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=pathlib.Path, default=kit.ROOT / "build" / "benches")
    args = parser.parse_args()

    if not args.deck.is_file():
        sys.exit(f"block: no deck {args.deck}")
    lines = args.deck.read_text().splitlines()
    if not lines:
        sys.exit(f"block: {args.deck} is empty")
    folder = (args.out / args.deck.stem / args.corner).resolve()
    body = "\n".join(lines[1:])
    try:
        header = cells.header(folder, args.corner)
        netlist = cells.netlist(folder, extra=body)
        deck = ngspice.compose(lines[0], body, header.name, netlist.name)
        figures, _ = ngspice.run(deck, folder, name=args.deck.stem)
    except (kit.KitError, ngspice.SimulationError) as error:
        sys.exit(f"block: {error}")
    if not figures:
        sys.exit(f"block: {args.deck} printed no figure; see {folder}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
