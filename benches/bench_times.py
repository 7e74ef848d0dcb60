#!/usr/bin/env python3
"""Prints each bench run's CPU time from a sign-off run folder.

usage: python3 benches/bench_times.py build/signoff/brume
"""

import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    folder = Path(sys.argv[1]) / "spec"
    logs = sorted(folder.glob("*/*/command.log"))
    if not logs:
        sys.exit(f"bench times: no bench logs under {folder}")
    total = 0.0
    print("bench CPU time (s), from each run's cpu_s")
    for log in logs:
        bench, where = log.parent.parent.name, log.parent.name
        found = CPU.findall(log.read_text(errors="replace"))
        if found:
            seconds = float(found[-1])
            total += seconds
            print(f"  {bench:8} {where:24} {seconds:9.1f}")
        else:
            print(f"  {bench:8} {where:24}   no cpu_s printed (the run failed or the bench prints none)")
    print(f"  {'total':33} {total:9.1f}")


if __name__ == "__main__":
    main()
