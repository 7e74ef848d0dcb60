#!/usr/bin/env python3
"""The model's calibrated codes replayed on the transistor line, with the same seeds' mismatch.

usage: python3 benches/replay.py [--corner tt] [--seeds 1-20]
Under signoff the corner comes from the SIGNOFF_* environment.
"""

import argparse
import importlib.util
import json
import os
import sys
from pathlib import Path

import numpy as np

import mismatch
from bands import far_spacings, far_taps
from line import STAGES, lanes_body, lanes_probes, lanes_state
from measure import MeasureError, read_table
from ngspice import ROOT, BenchError, Run, corner_settings, fail, measured, report, report_cpu

sys.path.insert(0, str(ROOT))
from model.controller import Config  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

F_GHZ = 4.0
PERIOD = 1e-9 / F_GHZ
STEP = "2p"

# Every run starts from the nominal state after power-up with the seed's own trims
# and bias written over it, and the first edge comes 60 ps later, once those have settled.
FIRST_EDGE = 60e-12
STOP = FIRST_EDGE + PERIOD / 2 + 1.25 * (PERIOD + PERIOD / STAGES) + 80e-12

# After the first step along the characterised curve, up to two secant steps
# through the runs themselves bring the line within 0.2 ps of a period. The
# curve's slope alone left ff seeds 0.5 to 3.5 ps short.
REFINE = 2
DELAY_TOLERANCE = 0.2e-12

# nodes whose operating point follows the trim code or vctrl, and are set per run
BIAS_NODES = ("vctrl", "nb", "pb")


def model_codes(params):
    """Band, trims and vctrl the model calibrates to at 4 GHz for each seed."""
    codes = {}
    for seed in mismatch.SEEDS:
        plant, controller, done = model_bench.start(params, seed, F_GHZ, Config())
        codes[seed] = {"band": int(controller.out["band"]), "trims": list(controller.trims),
                       "vctrl": float(plant.vctrl), "calibrated": bool(done),
                       "model_error_ps": float(np.abs(plant.tap_spacing() - PERIOD * 1e12 / STAGES).max())}
    return codes


def bias_point(run, vctrl):
    """rbias node voltages at one vctrl, from its own operating point (it draws no DC from the line)."""
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        f"vc vctrl 0 {vctrl:.6f}",
        "xbias vctrl nb pb vdd 0 rbias",
        ".control", "op", "print v(nb) v(pb) v(xbias.x) v(xbias.mid) v(xbias.tail) v(xbias.d1)",
        'echo "analysis done"', ".endc",
    ])
    log = run.simulate(run.deck("bias_op", "* rbias operating point", body))
    nodes = ("nb", "pb", "xbias.x", "xbias.mid", "xbias.tail", "xbias.d1")
    return {node: measured(log, f"v({node})") for node in nodes} | {"vctrl": vctrl}


def starting_state(nominal, trims, bias, vdd):
    """The nominal .ic lines with the trim latches and bias of one run written over them.

    The trim inputs need no line of their own, because each one is wired to the
    set or the clear level's driver, and both drivers are in the nominal state.
    """
    values = dict(bias)
    for k, code in enumerate(trims, start=1):
        for bit in range(5):
            high = code >> bit & 1
            values[f"xline.xt{k}.m{bit}"] = (0.9 if high else 0.1) * vdd
            values[f"xline.q{k}_{bit}"] = vdd if high else 0.0
            values[f"xline.qb{k}_{bit}"] = 0.0 if high else vdd
    lines, seen = [], set()
    for line in nominal:
        node = line[len(".ic v("):line.index(")")]
        if node in values:
            line = f".ic v({node})={values[node]:.6g}"
            seen.add(node)
        lines.append(line)
    missing = sorted(set(values) - seen)
    if missing:
        raise BenchError(f"the nominal operating point has no node {', '.join(missing[:4])}")
    return lines


def line_run(run, library, seed, band, vctrl, trims, start, name):
    """One seed's line at 4 GHz: ph0, line taps and far taps on each edge."""
    head, instances, tail = lanes_body(run, band, vctrl, trims, PERIOD, run.settings["vdd"], start, FIRST_EDGE)
    instances, copies = library.apply(instances, seed)
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP} {STOP * 1e12:.0f}p",
               f"wrdata {name}.txt {lanes_probes()}", 'echo "analysis done"', ".endc"]
    title = (f"* replay of seed {seed}: delvtrand on every stage, trimsync, gate and spine device, "
             f"sigma {mismatch.SIGMA_1FIN_V * 1e3:g} mV/sqrt(nfin)")
    run.simulate(run.deck(name, title, "\n".join(head + [copies] + instances + tail + control),
                          assemblies=("line",)))
    table = read_table(run.folder / f"{name}.txt")
    vdd = run.settings["vdd"]
    return {edge: far_taps(table, STAGES, vdd / 2, edge, 0.0 if edge == "rise" else FIRST_EDGE + PERIOD / 4)
            for edge in ("rise", "fall")}


def line_delay(found):
    """ph0 to l8, the mean of both edges, as pd sees it."""
    return float(np.mean([found[edge][1][-1] - found[edge][0] for edge in found]))


def secant_vctrl(stage, band, vctrl, delay):
    """vctrl that brings the line delay to one period, along the segment of the
    characterised delay curve that holds vctrl."""
    grid = np.asarray(stage["vctrl"], float)
    curve = STAGES * np.asarray(stage["delay_ps"][str(band)], float) * 1e-12
    index = int(np.clip(np.searchsorted(grid, vctrl) - 1, 0, grid.size - 2))
    slope = (curve[index + 1] - curve[index]) / (grid[index + 1] - grid[index])
    if slope >= 0:
        raise BenchError(f"band {band}: the characterised delay does not fall with vctrl near {vctrl:.3f} V")
    target = vctrl + (PERIOD - delay) / slope
    if not grid[0] <= target <= grid[-1]:
        raise BenchError(f"band {band}: the step from {vctrl:.3f} V lands at {target:.3f} V, off the curve")
    return target


def figures(codes, errors, seeds, failed=None):
    """Printed figures (ps) and the reasons for a missing one, from the model's codes and the replayed errors.

    The row is taken on the rising far-tap edge, the one the samplers calibrate.
    A seed the model left uncalibrated has no codes to replay, and a seed in failed
    (seed: reason) could not be brought to one period on the line. Either leaves the
    row without a value, and the worst over the seeds replayed goes under its own name.
    """
    failed = failed or {}
    uncalibrated = [seed for seed in seeds if not codes[seed]["calibrated"]]
    lost = [seed for seed in seeds if codes[seed]["calibrated"] and seed not in errors and seed not in failed]
    if lost:
        raise BenchError(f"calibrated seeds {lost} have no replayed spacings")
    values = {"replay_uncalibrated": len(uncalibrated), "replay_failed": len(failed),
              "spacing_error_model_ps": max(codes[seed]["model_error_ps"] for seed in seeds)}
    replayed = [seed for seed in seeds if seed in errors]
    if replayed:
        worst = {}
        for edge in ("rise", "fall"):
            table = np.array([errors[seed][edge] for seed in replayed], float)
            if table.shape != (len(replayed), STAGES) or not np.all(np.isfinite(table)):
                raise BenchError(f"replayed {edge} spacings are not {STAGES} finite values a seed")
            worst[edge] = float(np.abs(table).max()) * 1e12
        complete = not uncalibrated and not failed
        values["spacing_error_ps" if complete else "spacing_error_replayed_ps"] = worst["rise"]
        values["spacing_error_fall_ps"] = worst["fall"]
    missing = []
    if uncalibrated:
        missing.append(f"spacing_error_ps: the model did not calibrate seeds {', '.join(map(str, uncalibrated))} "
                       f"at {F_GHZ:g} GHz, so they have no codes to replay")
    for seed, reason in sorted(failed.items()):
        missing.append(f"spacing_error_ps: seed {seed} was not replayed: {reason}")
    return values, missing


def secant_between(v1, d1, v2, d2, grid):
    """vctrl at which the straight line through two runs (vctrl, line delay) reaches one period."""
    if d1 == d2 or (d2 - d1) / (v2 - v1) >= 0:
        raise BenchError(f"the line delay does not fall with vctrl between {v1:.4f} and {v2:.4f} V")
    target = v2 + (PERIOD - d2) * (v2 - v1) / (d2 - d1)
    if not grid[0] <= target <= grid[-1]:
        raise BenchError(f"the secant from {v2:.3f} V lands at {target:.3f} V, off the curve")
    return target


def seed_list(text):
    first, _, last = text.partition("-")
    seeds = range(int(first), int(last or first) + 1)
    if seeds.start < mismatch.SEEDS.start or seeds.stop > mismatch.SEEDS.stop or not seeds:
        raise BenchError(f"seeds must lie within {mismatch.SEEDS.start} to {mismatch.SEEDS.stop - 1}")
    return seeds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--seeds", default=None, help="a shorter range while designing, for example 1-3")
    parser.add_argument("--params", type=Path, default=None,
                        help="reuse the characterised parameters in this folder (standalone runs)")
    args = parser.parse_args()
    inside = "SIGNOFF_DIR" in os.environ
    if inside and (args.corner or args.seeds or args.params):
        fail("--corner, --seeds and --params are for standalone runs; under signoff the bench "
             "characterises its own corner")
    corner = None if inside else (args.corner or "tt")
    settings = corner_settings(corner)
    folder = Path(os.environ["SIGNOFF_DIR"]) if inside else ROOT / "build" / "replay" / settings["name"]

    try:
        folder.mkdir(parents=True, exist_ok=True)
        seeds = seed_list(args.seeds) if args.seeds else mismatch.SEEDS
        source = args.params.resolve() if args.params else folder / "params"
        params = model_bench.parameters.load(source) if args.params else model_bench.characterise(source, corner)
        if params.corner != settings["name"]:
            raise BenchError(f"the parameters are for corner {params.corner}, the bench runs {settings['name']}")
        stage = json.loads((source / "stage.json").read_text())
        sigma = stage["mismatch"]["sigma_ps"]
        for edge in ("rise", "fall"):
            print(f"# spacing sigma, {edge}, spacings 1 to 8: " + " ".join(f"{x:.3f}" for x in sigma[edge]) + " ps")
        codes = model_codes(params)
        (folder / "replay_codes.json").write_text(json.dumps(codes, indent=1) + "\n")

        run = Run(folder / "line", corner=corner)
        vdd = run.settings["vdd"]
        library = mismatch.Library(Path(run.netlist).read_text() + (ROOT / "spice" / "line.sp").read_text())
        errors, states, failed = {}, {}, {}
        rows = ["seed band vctrl_model vctrl_replayed delay_first_ps delay_ps steps worst_rise_ps worst_fall_ps"]
        replayed = [seed for seed in seeds if codes[seed]["calibrated"]]
        for seed in replayed:
            band, trims, first = codes[seed]["band"], codes[seed]["trims"], codes[seed]["vctrl"]

            # one nominal state for each band the model locks in
            if band not in states:
                states[band] = lanes_state(run, f"band{band}_power_up", band, first, PERIOD, vdd)
            nominal = states[band]

            start = starting_state(nominal, trims, bias_point(run, first), vdd)
            found = line_run(run, library, seed, band, first, trims, start, f"seed{seed}_model")
            delay_first = line_delay(found)

            # vctrl walks to the period as the loop would: a first step along the
            # characterised curve, then secants through the last two runs. A line that
            # can't reach a period in the model's band is a failed seed, not a failed bench.
            points = [(first, delay_first)]
            try:
                vctrl = secant_vctrl(stage, band, first, delay_first)
                for attempt in range(1 + REFINE):
                    start = starting_state(nominal, trims, bias_point(run, vctrl), vdd)
                    found = line_run(run, library, seed, band, vctrl, trims, start, f"seed{seed}_replay{attempt}")
                    points.append((vctrl, line_delay(found)))
                    if abs(points[-1][1] - PERIOD) <= DELAY_TOLERANCE or attempt == REFINE:
                        break
                    vctrl = secant_between(*points[-2], *points[-1], stage["vctrl"])
            except BenchError as error:
                failed[seed] = f"{error} (line delay {points[-1][1] * 1e12:.2f} ps at {points[-1][0]:.4f} V)"
                print(f"# seed {seed}: {failed[seed]}", flush=True)
                continue
            errors[seed] = {edge: far_spacings(*found[edge]) - PERIOD / STAGES for edge in found}
            rows.append(f"{seed} {band} {first:.5f} {vctrl:.5f} {delay_first * 1e12:.2f} "
                        f"{points[-1][1] * 1e12:.2f} {len(points) - 1} {np.abs(errors[seed]['rise']).max() * 1e12:.3f} "
                        f"{np.abs(errors[seed]['fall']).max() * 1e12:.3f}")
            print(f"# seed {seed}: trims {trims}, line delay {points[-1][1] * 1e12:.2f} ps, rising spacing errors "
                  + " ".join(f"{x * 1e12:.2f}" for x in errors[seed]["rise"]) + " ps", flush=True)
        (folder / "replay_seeds.txt").write_text("\n".join(rows) + "\n")
        values, missing = figures(codes, errors, seeds, failed)
    except (BenchError, MeasureError, model_bench.parameters.ParameterError) as error:
        fail(str(error))

    report("spacing_sigma_ps", max(max(sigma["rise"]), max(sigma["fall"])))
    for name, value in values.items():
        report(name, value)
    for line in missing:
        print(f"# no value for {line}", file=sys.stderr, flush=True)
    report_cpu()


if __name__ == "__main__":
    main()
