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
from line import thresholds
from measure import MeasureError, read_table
from ngspice import ROOT, BenchError, Run, fail

BANDS = (0, 1, 2, 3)
FRACTIONS = np.linspace(0.10, 0.90, 11)
PERIOD_4GHZ = 250e-12
LINE_STAGES = 8
STEP = "1p"
STOP = 2e-9

# A chain of four stages with their trim latches and the tap loads the line gives
# them (output gate, two small inputs). Stages 2 and 3 are measured, one rising and
# one falling output, on the first reference edge.
CHAIN = 4


def chain_body(points, vdd):
    lines = [
        ".option noopiter",
        "vdd vdd 0 {vdd}",
        "vref src 0 pulse({vdd} 0 20p 15p 15p 10n 20n)",
        "n_sp ref src vdd vdd pmos_rvt l=20n nfin=3",
        "n_sn ref src 0 0 nmos_rvt l=20n nfin=3",
        "c_ref ref 0 1f",
        "xbuf ref l0 vdd 0 refbuf",
        "vc vctrl 0 0.35",
        "xbias vctrl nb pb vdd 0 rbias",
        "vb1 b1in 0 0",
        "vb0 b0in 0 0",
    ]
    levels = [("band1", "vb1", "b1in"), ("band0", "vb0", "b0in")]
    levels += [(f"d{bit}", f"vd{bit}", f"d{bit}in") for bit in range(4, -1, -1)]
    for bit in range(4, -1, -1):
        lines.append(f"vd{bit} d{bit}in 0 0")
    for name, _, source in levels:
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
            f"xd{k}a l{k} dn{k}a vdd 0 refbuf",
            f"xd{k}b l{k} dn{k}b vdd 0 refbuf",
        ]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"stop when v(l3) < {0.2 * vdd:.4f}"]
    for index, (band, vctrl, code) in enumerate(points):
        lines += [f"alter vc dc = {vctrl:.5f}",
                  f"alter vb1 dc = {0 if band & 2 else vdd:g}",
                  f"alter vb0 dc = {0 if band & 1 else vdd:g}"]
        lines += [f"alter vd{bit} dc = {0 if code >> bit & 1 else vdd:g}" for bit in range(5)]
        lines += [f"tran {STEP} {STOP * 1e12:.0f}p", f"wrdata point{index}.txt v(l1) v(l3)"]
    lines += ['echo "analysis done"', ".endc"]
    return "\n".join(lines)


def delay_of(folder, index, vdd):
    table = read_table(folder / f"point{index}.txt")
    # l1 and l3 fall on the reference's rising edge, so measure their complements
    return stage_delay(table["time"], vdd - table["v(l1)"], vdd - table["v(l3)"], vdd / 2, 2)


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
        points = [(band, v, 16) for band in BANDS for v in sweep]
        points += [(band, middle, code) for band in BANDS for code in (0, 31)]
        run.simulate(run.deck("chain", "* stage characterisation chain", chain_body(points, vdd)))
        delays = [delay_of(run.folder, index, vdd) * 1e12 for index in range(len(points))]
        curves = {band: delays[band * sweep.size:(band + 1) * sweep.size] for band in BANDS}
        trims = delays[len(BANDS) * sweep.size:]
        steps = {band: (trims[2 * band + 1] - trims[2 * band]) / 31 for band in BANDS}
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
