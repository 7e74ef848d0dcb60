#!/usr/bin/env python3
"""Stage delay against vctrl for every band, and the trim step, for the phase-domain model.

usage: python3 benches/char_stage.py --out DIR [--corner tt] [--temp 25]
Writes DIR/stage.json. Under signoff the corner comes from the SIGNOFF_* environment.
"""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from bands import operating_point, stage_delay
from line import latch_start, thresholds
from measure import MeasureError, read_table
from ngspice import ROOT, BenchError, Run, fail

BANDS = (0, 1, 2, 3)
FRACTIONS = np.linspace(0.10, 0.90, 11)
PERIOD_4GHZ = 250e-12
LINE_STAGES = 8
STEP = "2p"

# A chain of four stages with their trim latches and the tap loads the line gives
# them (output gate, four small inputs). Stages 2 and 3 are measured, one rising and
# one falling output, so each figure is a stage's mean delay.
CHAIN = 4

# One transient per band walks vctrl through its steps, with one reference edge a
# step, alternately rising and falling, so the bench needs only six operating points.
SETTLE = 150e-12
WINDOW = {0: 250e-12, 1: 320e-12, 2: 480e-12, 3: 600e-12}


def chain_body(steps, vdd, code):
    """steps: (band, vctrl, window) for each reference edge, in time order."""
    times, now = [], 20e-12
    for _, _, window in steps:
        times.append(now)
        now += SETTLE + window
    pwl_vctrl, pwl_ref, pwl_b1, pwl_b0 = [], [], [], []
    level = vdd
    for index, ((band, vctrl, _), start) in enumerate(zip(steps, times)):
        for points, value in ((pwl_vctrl, vctrl), (pwl_b1, 0 if band & 2 else vdd),
                              (pwl_b0, 0 if band & 1 else vdd)):
            points += [f"{start * 1e12 - 10:.0f}p" if index else "0", points[-1] if points else f"{value:g}",
                       f"{start * 1e12:.0f}p", f"{value:g}"]
        edge = start + SETTLE
        pwl_ref += [f"{edge * 1e12:.0f}p", f"{level:g}", f"{edge * 1e12 + 15:.0f}p", f"{vdd - level:g}"]
        level = vdd - level

    def pwl(points):
        return "pwl(" + " ".join(points) + ")"

    lines = [
        ".option noopiter",
        "vdd vdd 0 {vdd}",
        f"vref src 0 {pwl(['0', f'{vdd:g}'] + pwl_ref)}",
        "n_sp ref src vdd vdd pmos_rvt l=20n nfin=3",
        "n_sn ref src 0 0 nmos_rvt l=20n nfin=3",
        "c_ref ref 0 1f",
        "xbuf ref l0 nb pb band1 band0 vdd 0 refbuf",
        f"vc vctrl 0 {pwl(pwl_vctrl)}",
        "xbias vctrl nb pb vdd 0 rbias",
        f"vb1 b1in 0 {pwl(pwl_b1)}",
        f"vb0 b0in 0 {pwl(pwl_b0)}",
    ]
    for bit in range(4, -1, -1):
        lines.append(f"vd{bit} d{bit}in 0 {0 if code >> bit & 1 else vdd:g}")
    levels = [("band1", "b1in"), ("band0", "b0in")] + [(f"d{bit}", f"d{bit}in") for bit in range(4, -1, -1)]
    for name, source in levels:
        lines += [f"n_{name}p {name} {source} vdd vdd pmos_rvt l=20n nfin=2",
                  f"n_{name}n {name} {source} 0 0 nmos_rvt l=20n nfin=2"]
    for k in range(1, CHAIN + 1):
        q = " ".join(f"q{k}_{bit}" for bit in range(4, -1, -1))
        qb = " ".join(f"qb{k}_{bit}" for bit in range(4, -1, -1))
        lines += [
            f"xs{k} l{k - 1} l{k} nb pb band1 band0 {q} vdd 0 stage",
            f"xt{k} l{k} d4 d3 d2 d1 d0 {q} {qb} vdd 0 trimsync",
            f"n_g{k}p g{k} l{k} vdd vdd pmos_rvt l=20n nfin=3",
            f"n_g{k}n g{k} l{k} 0 0 nmos_rvt l=20n nfin=3",
            *(f"n_d{k}{letter}{side} dn{k}{letter} l{k} {rail} {rail} {kind}_rvt l=20n nfin=1"
              for letter in "abcd" for side, rail, kind in (("p", "vdd", "pmos"), ("n", "0", "nmos"))),
        ]
    lines += latch_start(code, vdd, prefix="", stages=CHAIN)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP} {now * 1e12:.0f}p", "wrdata {name}.txt v(l1) v(l3)",
              'echo "analysis done"', ".endc"]
    return "\n".join(lines), times


def delays(run, name, steps, vdd, code):
    """Mean stage delay of stages 2 and 3 on each step's reference edge, in ps."""
    body, times = chain_body(steps, vdd, code)
    run.simulate(run.deck(name, "* stage characterisation chain", body.replace("{name}", name)))
    table = read_table(run.folder / f"{name}.txt")
    found = []
    for index, ((_, _, window), start) in enumerate(zip(steps, times)):
        inside = (table["time"] >= start + SETTLE) & (table["time"] <= start + SETTLE + window)
        first, third = table["v(l1)"][inside], table["v(l3)"][inside]
        if index % 2 == 0:
            # l1 and l3 fall on a rising reference edge
            first, third = vdd - first, vdd - third
        found.append(stage_delay(table["time"][inside], first, third, vdd / 2, 2) * 1e12)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args()
    inside = "SIGNOFF_DIR" in os.environ
    corner = None if inside and args.corner is None else (args.corner or "tt")
    overrides = {} if args.temp is None else {"temp": args.temp}
    folder = None
    if not inside or corner is not None:
        tag = corner + ("" if args.temp is None else f"_{args.temp:g}C")
        folder = ROOT / "build" / "char_stage" / tag

    try:
        run = Run(folder, corner=corner, overrides=overrides)
        vdd = run.settings["vdd"]
        low, high = thresholds(run)
        sweep = FRACTIONS * vdd
        middle = (low + high) / 2
        curves = {band: delays(run, f"band{band}", [(band, v, WINDOW[band]) for v in sweep], vdd, 16)
                  for band in BANDS}
        middles = [(band, middle, WINDOW[band]) for band in BANDS]
        lowest, highest = delays(run, "code0", middles, vdd, 0), delays(run, "code31", middles, vdd, 31)
        steps = {band: (highest[band] - lowest[band]) / 31 for band in BANDS}
        signs = {int(np.sign(step)) for step in steps.values()}
        if len(signs) != 1 or 0 in signs:
            raise BenchError(f"the trim moves the delay inconsistently across bands: {steps}")

        target = PERIOD_4GHZ * 1e12 / LINE_STAGES
        slopes, at_4ghz = {}, {}
        for band in BANDS:
            try:
                vctrl, slope = operating_point(sweep, curves[band], target)
                at_4ghz[str(band)] = round(vctrl, 5)
            except MeasureError:
                # 4 GHz lies outside this band: give the slope at the nearer end
                nearer = 0 if abs(curves[band][0] - target) < abs(curves[band][-1] - target) else -2
                slope = (curves[band][nearer + 1] - curves[band][nearer]) / (sweep[nearer + 1] - sweep[nearer])
                at_4ghz[str(band)] = None
            slopes[str(band)] = round(LINE_STAGES * slope, 3)
    except (BenchError, MeasureError) as error:
        fail(str(error))

    result = {
        "generated_by": "benches/char_stage.py",
        "corner": run.settings["name"],
        "temp": run.settings["temp"],
        "vdd": vdd,
        "vctrl": [round(v, 5) for v in sweep],
        "delay_ps": {str(band): [round(d, 3) for d in curves[band]] for band in BANDS},
        "trim_lsb_ps": {str(band): round(abs(steps[band]), 4) for band in BANDS},
        "trim_sign": signs.pop(),
        "vwin_lo": round(low, 5),
        "vwin_hi": round(high, 5),
        "kdl_ps_per_v": slopes,
        "vctrl_4ghz": at_4ghz,
    }
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "stage.json").write_text(json.dumps(result, indent=1) + "\n")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
