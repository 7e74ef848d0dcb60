#!/usr/bin/env python3
"""Run one block bench deck (benches/blocks/NAME.sp) at one corner.

usage: python3 benches/block.py NAME [--corner tt] [--at temp=-40 vdd=0.665 ...]
"""

import argparse
import re
import sys

from ngspice import ROOT, BenchError, Run, parse_overrides

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:\s|$)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("block")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", nargs="*", default=[], help="key=value overrides")
    args = parser.parse_args()

    overrides = parse_overrides(args.at)
    source = ROOT / "benches" / "blocks" / f"{args.block}.sp"
    if not source.exists():
        sys.exit(f"no bench deck {source}")
    tag = args.corner + "".join(f"_{k}{v:g}" for k, v in overrides.items())
    run = Run(ROOT / "build" / "blocks" / args.block / tag, corner=args.corner, overrides=overrides)

    title, _, body = source.read_text().partition("\n")
    deck = run.deck(args.block, title, body.replace("$ROOT", str(ROOT)))
    try:
        log = run.simulate(deck)
    except BenchError as error:
        sys.exit(f"bench error: {error}")
    figures = {}
    for line in log.split("analysis done")[0].splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
