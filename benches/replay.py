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
import time
from concurrent.futures import ThreadPoolExecutor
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
# and bias written over it, and the reference is clocked from FIRST_EDGE on. The
# spacings are taken on the edge pair that follows WARM periods. The first edge
# through a line at rest ran 7 to 8 ps faster than the line in lock (seed 1 at tt
# and ff), and after four periods the spacings were within 0.05 ps of the seventh
# edge's. A `stop when` on far tap 8 and a resume ended every ff run on "Timestep
# too small" at node ref, so the stop time is fixed.
FIRST_EDGE = 30e-12
WARM = 4
STOP = FIRST_EDGE + WARM * PERIOD + PERIOD / 2 + 1.25 * (PERIOD + PERIOD / STAGES) + 80e-12

# pd compares rising edges, so the loop holds ph0 to l8 on the rising edge at one
# period. Two runs either side of it, each within SPAN, give every spacing by
# straight-line interpolation between them. Otherwise a run within CORRECTION of a
# period is scaled onto it (see at_period), and a line further off takes another run,
# RUNS at most.
SPAN = 2e-12
CORRECTION = 1.2e-12
RUNS = 4

# seeds side by side
WORKERS = 2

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


def bias_point(run, vctrl, name):
    """rbias node voltages at one vctrl, from its own operating point (it draws no DC from the line)."""
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        f"vc vctrl 0 {vctrl:.6f}",
        "xbias vctrl nb pb vdd 0 rbias",
        ".control", "op", "print v(nb) v(pb) v(xbias.x) v(xbias.mid) v(xbias.tail) v(xbias.d1)",
        'echo "analysis done"', ".endc",
    ])
    log = run.simulate(run.deck(name, "* rbias operating point", body))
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
    vdd = run.settings["vdd"]
    head, instances, tail = lanes_body(run, band, vctrl, trims, PERIOD, vdd, start, FIRST_EDGE)
    instances, copies = library.apply(instances, seed)
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP} {STOP * 1e12:.0f}p",
               f"wrdata {name}.txt {lanes_probes()}", 'echo "analysis done"', ".endc"]
    title = (f"* replay of seed {seed}: delvtrand on every stage, trimsync, gate and spine device, "
             f"sigma {mismatch.SIGMA_1FIN_V * 1e3:g} mV/sqrt(nfin)")
    run.simulate(run.deck(name, title, "\n".join(head + [copies] + instances + tail + control),
                          assemblies=("line",)))
    table = read_table(run.folder / f"{name}.txt")
    cycle = FIRST_EDGE + WARM * PERIOD
    return {edge: far_taps(table, STAGES, vdd / 2, edge, cycle if edge == "rise" else cycle + PERIOD / 4)
            for edge in ("rise", "fall")}


def line_delay(found):
    """ph0 to l8 on the rising edge, the pair pd compares."""
    ph0, line, _ = found["rise"]
    return float(line[-1] - ph0)


def at_period(found):
    """Far-tap spacing errors of a run, scaled to a line delay of exactly one period.

    Every stage delay is scaled by the period over the rising line delay, and the
    gates and spines are left as they are. Scaled from 0.3 to 1.14 ps off a period,
    the first edge's spacings agreed with the interpolation between two runs either
    side of it within 0.071 ps rising and 0.083 ps falling (eight seeds at tt), with no
    pattern by spacing, and the fifth edge's within 0.062 and 0.122 ps from 1.28 ps
    (seed 5, tt). The 2 ps step itself moves a spacing by up to 0.10 ps against 0.5 ps.
    """
    scale = PERIOD / line_delay(found)
    errors = {}
    for edge, (ph0, line, far) in found.items():
        stages = np.diff(np.concatenate([[ph0], line]))
        errors[edge] = far_spacings(ph0, line, far) + (scale - 1) * stages - PERIOD / STAGES
    return errors


def curve(stage, band):
    """vctrl grid and the characterised line delay on it (s), checked to fall with vctrl."""
    try:
        grid = np.asarray(stage["vctrl"], float)
        delays = STAGES * np.asarray(stage["delay_ps"][str(band)], float) * 1e-12
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"band {band}: no usable characterised delay curve ({error!r})") from None
    if grid.shape != delays.shape or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise BenchError(f"band {band}: the characterised delay curve is not a rising vctrl grid with a delay a point")
    if np.any(np.diff(delays) >= 0):
        raise BenchError(f"band {band}: the characterised delay does not fall with vctrl")
    return grid, delays


def curve_level(stage, band, vctrl):
    grid, delays = curve(stage, band)
    if not grid[0] <= vctrl <= grid[-1]:
        raise BenchError(f"band {band}: {vctrl:.3f} V is off the characterised curve")
    return float(np.interp(vctrl, grid, delays))


def curve_vctrl(stage, band, level):
    """vctrl at which the characterised line delay reaches level."""
    grid, delays = curve(stage, band)
    if not delays[-1] <= level <= delays[0]:
        raise BenchError(f"band {band}: a line delay of {level * 1e12:.1f} ps on the characterised curve "
                         f"is off its {delays[-1] * 1e12:.1f} to {delays[0] * 1e12:.1f} ps")
    return float(np.interp(level, delays[::-1], grid[::-1]))


def scaled_step(stage, band, vctrl, delay):
    """vctrl for one period, with the seed's line taken as the characterised curve
    scaled to pass through (vctrl, delay)."""
    return curve_vctrl(stage, band, curve_level(stage, band, vctrl) * PERIOD / delay)


def secant_between(v1, d1, v2, d2, grid):
    """vctrl at which the straight line through two runs (vctrl, line delay) reaches one period."""
    if d1 == d2 or (d2 - d1) / (v2 - v1) >= 0:
        raise BenchError(f"the line delay does not fall with vctrl between {v1:.4f} and {v2:.4f} V")
    target = v2 + (PERIOD - d2) * (v2 - v1) / (d2 - d1)
    if not grid[0] <= target <= grid[-1]:
        raise BenchError(f"the secant from {v2:.3f} V lands at {target:.3f} V, off the curve")
    return target


def spacing_errors(found):
    return {edge: far_spacings(*found[edge]) - PERIOD / STAGES for edge in found}


def between(first, second):
    """Spacing errors where the straight line through two runs puts the line delay at one period."""
    low, high = line_delay(first), line_delay(second)
    if low == high:
        raise BenchError("two runs with the same line delay can't be interpolated")
    share = (PERIOD - low) / (high - low)
    start, end = spacing_errors(first), spacing_errors(second)
    return {edge: start[edge] + share * (end[edge] - start[edge]) for edge in start}


def nearest(points):
    """The (vctrl, line delay) run closest to one period."""
    return min(points, key=lambda point: abs(point[1] - PERIOD))


def replay_seed(run, text, stage, seed, codes, nominal, first):
    """One seed on the line, from a first vctrl until its spacings at one period are found.

    The second run follows the characterised curve scaled through the first. Later runs
    take the secant through the nearest runs either side of a period, or through the two
    nearest while every run sits on one side. Returns the runs as (vctrl, line delay) and
    the spacing errors, or raises BenchError when the line can't be brought to a period.
    """
    band, trims = codes["band"], codes["trims"]
    vdd = run.settings["vdd"]
    library = mismatch.Library(text)
    runs, vctrl = [], first
    for attempt in range(RUNS):
        name = f"seed{seed}_run{attempt}"
        start = starting_state(nominal, trims, bias_point(run, vctrl, f"{name}_bias"), vdd)
        runs.append((vctrl, line_run(run, library, seed, band, vctrl, trims, start, name)))
        points = [(v, line_delay(found)) for v, found in runs]
        order = sorted(range(len(runs)), key=lambda index: abs(points[index][1] - PERIOD))
        below = [index for index in order if points[index][1] <= PERIOD]
        above = [index for index in order if points[index][1] > PERIOD]
        if below and above and max(abs(points[index][1] - PERIOD) for index in (below[0], above[0])) <= SPAN:
            return points, between(runs[below[0]][1], runs[above[0]][1])
        if abs(points[order[0]][1] - PERIOD) <= CORRECTION:
            return points, at_period(runs[order[0]][1])
        if attempt == RUNS - 1:
            break

        # a bracket is narrowed by its secant, and a line on one side steps along the curve first
        if below and above:
            vctrl = secant_between(*points[below[0]], *points[above[0]], stage["vctrl"])
        elif len(runs) == 1:
            vctrl = scaled_step(stage, band, *points[0])
        else:
            vctrl = secant_between(*points[order[1]], *points[order[0]], stage["vctrl"])
    raise BenchError(f"the line is {(points[order[0]][1] - PERIOD) * 1e12:+.2f} ps off a period "
                     f"after {RUNS} runs")


def figures(codes, errors, seeds, failed=None):
    """Printed figures (ps) and the reasons for a missing one, from the model's codes and the replayed errors.

    The row is taken on the rising far-tap edge, the one the samplers calibrate.
    A seed the model left uncalibrated has no codes to replay, and a seed in failed
    (seed: reason) could not be brought to one period on the line. Either, or a run
    over fewer than all the seeds, leaves the row without a value, and the worst over
    the seeds replayed goes under its own name.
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
        complete = not uncalibrated and not failed and set(seeds) == set(mismatch.SEEDS)
        values["spacing_error_ps" if complete else "spacing_error_replayed_ps"] = worst["rise"]
        values["spacing_error_fall_ps"] = worst["fall"]
    missing = []
    if uncalibrated:
        missing.append(f"spacing_error_ps: the model did not calibrate seeds {', '.join(map(str, uncalibrated))} "
                       f"at {F_GHZ:g} GHz, so they have no codes to replay")
    for seed, reason in sorted(failed.items()):
        missing.append(f"spacing_error_ps: seed {seed} was not replayed: {reason}")
    return values, missing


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
        print(f"# spacings are taken on the edge pair after {WARM} periods at {F_GHZ:g} GHz", flush=True)
        cpu = time.process_time()
        codes = model_codes(params)
        print(f"# the model's start-ups took {time.process_time() - cpu:.1f} CPU-s", flush=True)
        (folder / "replay_codes.json").write_text(json.dumps(codes, indent=1) + "\n")

        run = Run(folder / "line", corner=corner)
        vdd = run.settings["vdd"]
        text = Path(run.netlist).read_text() + (ROOT / "spice" / "line.sp").read_text()
        replayed = [seed for seed in seeds if codes[seed]["calibrated"]]
        bands = sorted({codes[seed]["band"] for seed in replayed})
        leaders = {band: next(seed for seed in replayed if codes[seed]["band"] == band) for band in bands}

        # one nominal state for each band the model locks in
        states = {band: lanes_state(run, f"band{band}_power_up", band, codes[leaders[band]]["vctrl"], PERIOD, vdd)
                  for band in bands}

        def attempt(seed, first):
            try:
                points, spacings = replay_seed(run, text, stage, seed, codes[seed], states[codes[seed]["band"]], first)
                return seed, first, points, spacings, None
            except (BenchError, MeasureError) as error:
                return seed, first, None, None, str(error)

        # The first seed of each band starts at the model's vctrl, where the line sat
        # about 4 ps short of a period at tt and ff. The others start where that seed's
        # lock point sits on the curve relative to its model vctrl. A line that can't
        # reach a period in the model's band is a failed seed, not a failed bench.
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda seed: attempt(seed, codes[seed]["vctrl"]), leaders.values()))
            ratios = {}
            for seed, _, points, _, _ in results:
                band = codes[seed]["band"]
                if points:
                    vctrl, delay = nearest(points)
                    locked = curve_level(stage, band, vctrl) * PERIOD / delay
                    ratios[band] = locked / curve_level(stage, band, codes[seed]["vctrl"])

            def predicted(seed):
                band, model = codes[seed]["band"], codes[seed]["vctrl"]
                if band not in ratios:
                    return model
                try:
                    return curve_vctrl(stage, band, curve_level(stage, band, model) * ratios[band])
                except BenchError:
                    return model

            followers = [seed for seed in replayed if seed not in leaders.values()]
            results += list(pool.map(lambda seed: attempt(seed, predicted(seed)), followers))

        errors, failed = {}, {}
        rows = ["seed band vctrl_model vctrl_first vctrl_nearest delay_first_ps delay_nearest_ps runs "
                "worst_rise_ps worst_fall_ps"]
        for seed, first, points, spacings, reason in sorted(results, key=lambda result: result[0]):
            if reason:
                failed[seed] = reason
                print(f"# seed {seed}: {reason}", flush=True)
                continue
            errors[seed] = spacings
            vctrl, delay = nearest(points)
            rows.append(f"{seed} {codes[seed]['band']} {codes[seed]['vctrl']:.5f} {first:.5f} {vctrl:.5f} "
                        f"{points[0][1] * 1e12:.2f} {delay * 1e12:.2f} {len(points)} "
                        f"{np.abs(spacings['rise']).max() * 1e12:.3f} {np.abs(spacings['fall']).max() * 1e12:.3f}")
            print(f"# seed {seed}: trims {codes[seed]['trims']}, {len(points)} run(s), line delay "
                  f"{delay * 1e12:.2f} ps, rising spacing errors "
                  + " ".join(f"{x * 1e12:.2f}" for x in spacings["rise"]) + " ps", flush=True)
        (folder / "replay_seeds.txt").write_text("\n".join(rows) + "\n")
        (folder / "replay_spacings.json").write_text(json.dumps(
            {seed: {edge: np.round(np.asarray(values) * 1e12, 4).tolist() for edge, values in spacings.items()}
             for seed, spacings in errors.items()}, indent=1) + "\n")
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
