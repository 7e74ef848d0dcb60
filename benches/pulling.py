#!/usr/bin/env python3
"""Helper pulling by sampler kickback, with the sampling phase swept by the beat.

usage: python3 benches/pulling.py [--corner tt] [--offset 0.01]
"""

import argparse
import resource
import sys

import numpy as np

from calfe import PERIOD, SETTLE, helper_sources, logic_level, set_helper
from frontend import mean_frequency
from measure import MeasureError, crossings, read_table
from ngspice import ROOT, BenchError, Run, fail, report


def body(vdd, band, code, clocked, stop):
    """Helper, buffers, phmux and both samplers; the far taps run only when clocked."""
    lines = [f"vdd vdd 0 pwl(0 0 100p {vdd})", helper_sources(vdd, band, code), ""]
    lines.append("* far taps: eight phases T/8 apart through tap-like drivers into a lane load")
    for k in range(1, 9):
        if clocked:
            start = SETTLE / 2 + k * PERIOD / 8
            lines.append(f"vt{k} t{k} 0 pulse({vdd} 0 {start:.5g} 15p 15p {PERIOD / 2 - 15e-12:.5g} {PERIOD:.5g})")
        else:
            lines.append(f"vt{k} t{k} 0 {vdd}")
        lines += [f"n_t{k}p ph{k} t{k} vdd vdd pmos_rvt l=20n nfin=24",
                  f"n_t{k}n ph{k} t{k} 0 0 nmos_rvt l=20n nfin=16",
                  f"cl{k} ph{k} 0 {{30f*cfac}}"]
    lines += [
        "",
        logic_level("sel2", False, vdd) + logic_level("sel1", False, vdd)
        + logic_level("sel0", False, vdd) + logic_level("swap", False, vdd),
        "xmux ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 sel2 sel1 sel0 swap cka ckb vdd 0 phmux",
        "xsa cka hda beat_a vdd 0 sampler",
        "xsb ckb hdb beat_b vdd 0 sampler",
        "cba beat_a 0 {1f*cfac}",
        "cbb beat_b 0 {1f*cfac}",
        "",
        ".control",
        f"tran 1p {stop:.5g} 0 2p uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pull.txt v(hclk) v(beat_b)",
        'echo "analysis done"',
        ".endc",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--offset", type=float, default=0.01)
    args = parser.parse_args()
    run = Run(ROOT / "build" / "pulling" / args.corner, corner=args.corner)
    vdd = run.settings["vdd"]

    try:
        band, code, _ = set_helper(run, args.offset)
        stop = SETTLE + 1.6 / args.offset * PERIOD

        # the same circuit twice: samplers idle, then clocked through the beat
        idle_stop = SETTLE + 5e-9
        run.simulate(run.deck("idle", "* pulling: samplers idle", body(vdd, band, code, False, idle_stop)))
        idle = read_table(run.folder / "pull.txt")
        free = mean_frequency(crossings(idle["time"], idle["v(hclk)"], vdd / 2), SETTLE, idle_stop)
        run.simulate(run.deck("clocked", "* pulling: samplers clocked, phase swept by the beat",
                              body(vdd, band, code, True, stop)))
        table = read_table(run.folder / "pull.txt")

        # one whole beat, from one rise of sampler B's output to the next
        beats = crossings(table["time"], table["v(beat_b)"], vdd / 2, "rise")
        beats = beats[beats > SETTLE]
        if beats.size < 2:
            raise MeasureError("fewer than two beat edges in the clocked run")
        edges = crossings(table["time"], table["v(hclk)"], vdd / 2)
        edges = edges[(edges >= beats[-2]) & (edges <= beats[-1])]
        pulled = mean_frequency(edges, beats[-2], beats[-1])
        periods = np.diff(edges)
        run_mean = np.convolve(periods, np.ones(10) / 10, mode="valid")
    except (BenchError, MeasureError) as error:
        fail(str(error))

    epsilon = free * PERIOD - 1
    beat = (beats[-1] - beats[-2]) / PERIOD
    report("helper_offset_ppm", epsilon * 1e6)
    report("pulling_mean_ppm", (pulled / free - 1) * 1e6)
    report("pulling_swing_ppm", (run_mean.max() - run_mean.min()) / run_mean.mean() * 1e6)
    report("beat_cycles", beat)
    report("beat_error_pct", (beat * epsilon - 1) * 100)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
