#!/usr/bin/env python3
"""Open-loop delay line: every band's stage delay at both control-window thresholds.

usage: python3 benches/line.py [--corner tt] [--temp -40]
Under signoff the corner comes from the SIGNOFF_* environment.
"""

import argparse
import os
import resource
import sys

from bands import band_overlap, reach, stage_delay
from measure import MeasureError, read_table
from ngspice import ROOT, BenchError, Run, fail, measured, report

BANDS = (0, 1, 2, 3)
STAGES = 8

# 2 ps agreed with 1 ps within 0.02 ps at tt and halves the run
STEP = "2p"

# The line starts from its DC state and the first reference edge runs through it,
# so every stage switches once from settled nodes, as in lock. Each transient
# stops as soon as l8 has risen, and these ceilings only bound a stuck line.
STOP_FAST = 1e-9
STOP_SLOW = 3e-9

# tap loads outside the line: the output gate everywhere (INVx1-sized), one small
# lockdet input on l3 and l5, two on l8, and the pd's fb input on l8
GATE = """n_g{k}p g{k} l{k} vdd vdd pmos_rvt l=20n nfin=3
n_g{k}n g{k} l{k} 0 0 nmos_rvt l=20n nfin=3
"""
SMALL = """n_{name}p {name} l{k} vdd vdd pmos_rvt l=20n nfin=1
n_{name}n {name} l{k} 0 0 nmos_rvt l=20n nfin=1
"""
PD_INPUT = """n_pd8p pd8 l8 vdd vdd pmos_slvt l=20n nfin=2
n_pd8n pd8 l8 0 0 nmos_slvt l=20n nfin=2
"""


def thresholds(run):
    body = """.option noopiter
vdd vdd 0 {vdd}
vc vctrl 0 {vdd/2}
vk clk 0 0
xwin vctrl clk hi lo vdd 0 vwin
.control
op
print v(xwin.th_hi) v(xwin.th_lo)
echo "analysis done"
.endc
"""
    log = run.simulate(run.deck("vwin_op", "* vwin thresholds", body))
    return measured(log, "v(xwin.th_lo)"), measured(log, "v(xwin.th_hi)")


def latch_start(code, vdd, prefix="xline.", stages=STAGES):
    """Hold every latch's storage node near its code during the operating point.

    The levels sit 10 % inside the rails: a pass gate with exactly equal ends
    carries no current and leaves its internal nodes singular.
    """
    levels = [0.9 * vdd if code >> bit & 1 else 0.1 * vdd for bit in range(5)]
    return [".ic " + " ".join(f"v({prefix}xt{k}.m{bit})={levels[bit]:.4g}" for bit in range(4, -1, -1))
            for k in range(1, stages + 1)]


def line_body(points, vdd):
    trim16 = " ".join(["one zero zero zero zero"] * STAGES)
    lines = [
        ".option noopiter",
        "vdd vdd 0 {vdd}",
        "",
        "* reference, one rising edge through a driver inverter and refbuf",
        "vref src 0 pulse({vdd} 0 20p 15p 15p 10n 20n)",
        "n_sp ref src vdd vdd pmos_rvt l=20n nfin=3",
        "n_sn ref src 0 0 nmos_rvt l=20n nfin=3",
        "c_ref ref 0 1f",
        "xbuf ref ph0 nb pb band1 band0 vdd 0 refbuf",
        "* ph0 carries the counter gate, the pd ref input and two lockdet inputs",
        GATE.format(k=0).replace("l0", "ph0").rstrip(),
        *(SMALL.format(name=f"ph0{k}", k=0).replace("l0", "ph0").rstrip() for k in "abcd"),
        "",
        "* control voltage, bias, band and trim levels",
        "vc vctrl 0 0.35",
        "xbias vctrl nb pb vdd 0 rbias",
        "vb1 b1in 0 0",
        "vb0 b0in 0 0",
    ]
    for name, source in (("band1", "b1in"), ("band0", "b0in"), ("one", "0"), ("zero", "vdd")):
        lines += [f"n_{name}p {name} {source} vdd vdd pmos_rvt l=20n nfin=2",
                  f"n_{name}n {name} {source} 0 0 nmos_rvt l=20n nfin=2"]
    lines += ["", f"xline ph0 l1 l2 l3 l4 l5 l6 l7 l8 nb pb band1 band0 {trim16} vdd 0 line", "",
              "* The latches of stages whose output starts high are closed, so the operating",
              "* point alone would leave their state open. Hold them at the input code.",
              *latch_start(16, vdd), "",
              "* tap loads outside the line"]
    for k in range(1, STAGES + 1):
        lines.append(GATE.format(k=k).rstrip())
    for name, k in (("lock3", 3), ("lock5", 5), ("lock8", 8), ("lockw8", 8)):
        lines.append(SMALL.format(name=name, k=k).rstrip())
    lines.append(PD_INPUT.rstrip())
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", f"stop when v(l8) > {0.8 * vdd:.4f}"]
    for index, (band, vctrl, stop) in enumerate(points):
        lines += [
            f"alter vc dc = {vctrl:.5f}",
            f"alter vb1 dc = {0 if band & 2 else vdd:g}",
            f"alter vb0 dc = {0 if band & 1 else vdd:g}",
            f"tran {STEP} {stop * 1e12:.0f}p",
            f"wrdata point{index}.txt v(ph0) v(l8)",
        ]
    lines += ['echo "analysis done"', ".endc"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args()
    inside = "SIGNOFF_DIR" in os.environ
    corner = None if inside and args.corner is None else (args.corner or "tt")
    overrides = {} if args.temp is None else {"temp": args.temp}
    folder = None
    if not inside or corner is not None:
        tag = corner + ("" if args.temp is None else f"_{args.temp:g}C")
        folder = ROOT / "build" / "line" / tag

    try:
        run = Run(folder, corner=corner, overrides=overrides)
        vdd = run.settings["vdd"]
        low, high = thresholds(run)
        if not 0 < low < high < vdd:
            raise BenchError(f"vwin thresholds {low:.3f} and {high:.3f} V are out of order")
        points = []
        for band in BANDS:
            points += [(band, high, STOP_FAST), (band, low, STOP_SLOW)]
        run.simulate(run.deck("line", "* line band reach", line_body(points, vdd), assemblies=("line",)))
        delays = []
        for index in range(len(points)):
            table = read_table(run.folder / f"point{index}.txt")
            delays.append(stage_delay(table["time"], table["v(ph0)"], table["v(l8)"], vdd / 2, STAGES))
        spans = [(delays[2 * b], delays[2 * b + 1]) for b in BANDS]
        overlap = band_overlap(spans)
        fastest, slowest = reach(spans)
    except (BenchError, MeasureError) as error:
        fail(str(error))

    report("vwin_lo_v", low)
    report("vwin_hi_v", high)
    for band, (fast, slow) in zip(BANDS, spans):
        report(f"band{band}_fast_ps", fast * 1e12)
        report(f"band{band}_slow_ps", slow * 1e12)
    report("band_overlap_pct", overlap)
    report("stage_delay_min_ps", fastest * 1e12)
    report("stage_delay_max_ps", slowest * 1e12)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
