"""The model's calibrated codes replayed on the transistor line with the same seeds' mismatch."""

import json
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import char_stage
import mismatch
from bands import far_spacings
from line import STAGES
from measure import MeasureError
from ngspice import BenchError, Run

F_GHZ = 4.0
PERIOD = 1e-9 / F_GHZ

# pd compares rising edges, so the loop holds ph0 to l8 on the rising edge at one
# period. Two runs either side of it, each within SPAN, give every spacing by
# straight-line interpolation between them. Otherwise a run within CORRECTION of a
# period is scaled onto it (see at_period), and a line further off takes another run,
# RUNS at most.
SPAN = 2e-12
CORRECTION = 1.2e-12
RUNS = 4

# A replayed seed changes the trims and vctrl of the snapshot, which takes longer
# to settle than the seeds' mismatch alone. Seed 5 at tt (codes 17 to 9, vctrl 33 mV
# below the snapshot's) came within 0.03 ps of four periods after two, but was
# 0.12 ps off after one, and seed 10 at the snapshot's vctrl 0.09 ps.
WARM = 2

# odd stages fall on the reference's rising edge
CHAIN_EDGES = tuple("fall" if k % 2 else "rise" for k in range(1, STAGES + 1))


def model_codes(path):
    """Band, trims, vctrl and calibrated flag of each seed at 4 GHz, from the model run's codes file."""
    try:
        document = json.loads(Path(path).read_text())
        seeds = document["seeds"]
        if float(document["f_ghz"]) != F_GHZ:
            raise BenchError(f"{Path(path).name} holds codes at {document['f_ghz']} GHz, not {F_GHZ:g}")
        codes = {}
        for seed in mismatch.SEEDS:
            entry = seeds[str(seed)]
            trims = [int(code) for code in entry["trims"]]
            if len(trims) != STAGES or not all(0 <= code < char_stage.CODES for code in trims):
                raise BenchError(f"seed {seed}: trims {trims} are not {STAGES} codes of 0 to {char_stage.CODES - 1}")
            codes[seed] = {"band": int(entry["band"]), "trims": trims, "vctrl": float(entry["vctrl"]),
                           "calibrated": bool(entry["calibrated"])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no usable model codes in {path}: {error!r}") from None
    return codes


def curve(stage, band):
    """vctrl grid and the characterised line delay on it (s), checked to fall with vctrl."""
    try:
        grid = np.asarray(stage["vctrl"], float)
        delays = STAGES * np.asarray(stage["delay_ps"][str(band)], float) * 1e-12
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"band {band}: no usable characterised delay curve ({error!r})") from None
    if grid.shape != delays.shape or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise BenchError(f"band {band}: the characterised delay curve is not a rising vctrl grid with a delay a point")
    # Under the line's slowest point the walk can rise a little (ff, band 2: 37.07 and
    # 37.22 ps at the two lowest points), so the curve starts there.
    top = int(np.argmax(delays))
    grid, delays = grid[top:], delays[top:]
    if grid.size < 2 or np.any(np.diff(delays) >= 0):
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


def predicted_line(stage, band, trims, seed, vctrl):
    """Rising line delay (s) the characterisation gives a seed at its codes and vctrl.

    Each stage is the band's curve times its trim row's share, taken linearly in
    vctrl between the thresholds and held outside, and the seed's far-tap
    spacing offsets are carried as a share of the delay where they were measured.
    This is the model's own line.
    """
    try:
        table = stage["trim_table"]
        low, high = (float(v) for v in table["vctrl_v"])
        rows = {edge: np.asarray(table["bands"][str(band)][edge], float) for edge in ("rise", "fall")}
        offsets = np.asarray(stage["mismatch"]["seeds"][str(seed)]["rise"], float)
        measured_at = curve_level(stage, stage["mismatch"]["band"], stage["mismatch"]["vctrl_v"]) / STAGES
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"seed {seed}: the characterisation lacks what the prediction needs ({error!r})") from None
    if offsets.shape != (STAGES,) or any(rows[edge].shape[:2] != (2, STAGES) for edge in rows):
        raise BenchError(f"seed {seed}: the trim table or offsets have the wrong shape")
    share = min(max((vctrl - low) / (high - low), 0.0), 1.0)
    base = curve_level(stage, band, vctrl) / STAGES
    total = 0.0
    for k, (edge, code) in enumerate(zip(CHAIN_EDGES, trims)):
        ratios = [rows[edge][index, k, code] * 1e-12 / (curve_level(stage, band, point) / STAGES)
                  for index, point in enumerate((low, high))]
        total += base * (ratios[0] + share * (ratios[1] - ratios[0]))
    return total + base * offsets.sum() * 1e-12 / measured_at


def predicted_vctrl(stage, band, trims, seed, correction=None):
    """vctrl at which the predicted line delay is one period, by bisection over the curve's range.

    correction, when given, is added to the prediction at each vctrl (s).
    """
    grid, _ = curve(stage, band)
    low, high = float(grid[0]), float(grid[-1])

    def line(vctrl):
        return predicted_line(stage, band, trims, seed, vctrl) + (correction(vctrl) if correction else 0.0)

    short, long = line(high), line(low)
    if not short <= PERIOD <= long:
        raise BenchError(f"seed {seed}: the predicted line runs {short * 1e12:.1f} to {long * 1e12:.1f} ps "
                         f"over the vctrl range of band {band}, which misses a period")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if line(middle) > PERIOD:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def correction_from(misses):
    """The prediction's miss as a straight line in vctrl, from (vctrl, measured less predicted line delay) pairs.

    The characterised curve is piecewise linear on a coarse vctrl grid, and at tt
    its slope at band 0's lock point was about 1.5 times the clocked line's, so
    every first run fell 0.5 to 6 ps short. The seeds replayed first measure
    that miss for the others.

    The line holds its end values outside the span of the misses, because the
    leaders' runs cover a few tens of mV and a slope carried to the ends of the
    vctrl range added tens of ps there (ss).
    """
    if not misses:
        return None
    points = np.array(misses, float)
    if np.ptp(points[:, 0]) < 1e-4:
        offset = float(points[:, 1].mean())
        return lambda vctrl: offset
    slope, offset = np.polyfit(points[:, 0], points[:, 1], 1)
    low, high = float(points[:, 0].min()), float(points[:, 0].max())
    return lambda vctrl: float(offset + slope * min(max(vctrl, low), high))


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


def line_run(run, draws, seed, band, vctrl, trims, snapshot, name):
    """One seed's line at 4 GHz from the snapshot, with its codes and vctrl written in."""
    vdd = run.settings["vdd"]
    bias = char_stage.bias_point(run, vctrl, f"{name}_bias")
    start = char_stage.from_snapshot(snapshot, trims, bias, vdd)
    # the row is on the rising far taps, so the run stops before the falling edge gets there
    return char_stage.clocked_run(run, name, band, vctrl, trims, start, draws, seed, WARM, falling=False)


def replay_seed(run, draws, stage, seed, codes, snapshot, first):
    """One seed on the line, from a first vctrl until its spacings at one period are found.

    The second run follows the characterised curve scaled through the first. Later runs
    take the secant through the nearest runs either side of a period, or through the two
    nearest while every run sits on one side. Returns the runs as (vctrl, line delay) and
    the spacing errors, or raises BenchError when the line can't be brought to a period.
    """
    band, trims = codes["band"], codes["trims"]
    runs, vctrl = [], first
    for attempt in range(RUNS):
        runs.append((vctrl, line_run(run, draws, seed, band, vctrl, trims, snapshot, f"seed{seed}_run{attempt}")))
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
    """Printed figures (ps) and the reasons for a missing one, from the replayed errors.

    The row is taken on the rising far-tap edges, which carry the phases and which
    the samplers calibrate. A seed the model left uncalibrated has no codes to
    replay, and a seed in failed (seed: reason) could not be replayed. Either, or a
    run over fewer than all the seeds, leaves the row without a value, and the worst
    over the seeds replayed goes under its own name.
    """
    failed = failed or {}
    uncalibrated = [seed for seed in seeds if not codes[seed]["calibrated"]]
    lost = [seed for seed in seeds if codes[seed]["calibrated"] and seed not in errors and seed not in failed]
    if lost:
        raise BenchError(f"calibrated seeds {lost} have no replayed spacings")
    values = {"replay_uncalibrated": len(uncalibrated), "replay_failed": len(failed)}
    replayed = [seed for seed in seeds if seed in errors]
    if replayed:
        try:
            table = np.array([errors[seed]["rise"] for seed in replayed], float)
        except (KeyError, TypeError, ValueError):
            table = None
        if table is None or table.shape != (len(replayed), STAGES) or not np.all(np.isfinite(table)):
            raise BenchError(f"replayed rise spacings are not {STAGES} finite values a seed")
        complete = not uncalibrated and not failed and set(seeds) == set(mismatch.SEEDS)
        values["replay_spacing_error_ps" if complete else "replay_spacing_error_replayed_ps"] = \
            float(np.abs(table).max()) * 1e12
    missing = []
    if uncalibrated:
        missing.append(f"replay_spacing_error_ps: the model did not calibrate seeds "
                       f"{', '.join(map(str, uncalibrated))} at {F_GHZ:g} GHz, so they have no codes to replay")
    for seed, reason in sorted(failed.items()):
        missing.append(f"replay_spacing_error_ps: seed {seed} was not replayed: {reason}")
    return values, missing


def replay(params, codes, folder, corner, workers):
    """Every calibrated seed on the line from the characterisation's snapshot.

    Returns (figures, reasons for a missing figure, one row a seed). A band
    without a snapshot gets its own from power-up, at the first vctrl of the
    seed that needs it.
    """
    stage = json.loads((params / "stage.json").read_text())
    shot = json.loads((params / "snapshot.json").read_text())
    if shot.get("corner") != stage.get("corner") or not shot.get("ic"):
        raise BenchError("snapshot.json is not from the same characterisation as stage.json")
    snapshots = {int(shot["band"]): shot["ic"]}
    replayed = [seed for seed in mismatch.SEEDS if codes[seed]["calibrated"]]

    making = threading.Lock()

    def run_for(name):
        return Run(folder / name, corner=corner)

    def starting(seed, correction):
        # a prediction only places the first run, so a failed one falls back, never fails the seed
        for fix in (correction, None):
            try:
                return predicted_vctrl(stage, codes[seed]["band"], codes[seed]["trims"], seed, fix)
            except BenchError:
                continue
        return codes[seed]["vctrl"]

    def attempt(seed, correction=None):
        try:
            first = starting(seed, correction)
            band = codes[seed]["band"]
            with making:
                if band not in snapshots:
                    _, snapshots[band] = char_stage.snapshot(run_for(f"band{band}"), f"band{band}", band, first)
            run = run_for(f"seed{seed}")
            points, spacings = replay_seed(run, char_stage.library(run), stage, seed, codes[seed],
                                           snapshots[band], first)
            return seed, first, points, spacings, None
        except (BenchError, MeasureError) as error:
            return seed, None, None, None, str(error)

    # The first seeds start where the prediction from their offsets and codes puts
    # them, and their runs correct that prediction for the rest of their band.
    leaders = {}
    for seed in replayed:
        leaders.setdefault(codes[seed]["band"], [])
        if len(leaders[codes[seed]["band"]]) < workers:
            leaders[codes[seed]["band"]].append(seed)
    leading = [seed for seeds in leaders.values() for seed in seeds]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(attempt, leading))
        corrections = {}
        for band, seeds in leaders.items():
            misses = []
            for seed, _, points, _, _ in results:
                if seed not in seeds or not points:
                    continue
                try:
                    misses += [(vctrl, delay - predicted_line(stage, band, codes[seed]["trims"], seed, vctrl))
                               for vctrl, delay in points]
                except BenchError:
                    continue
            corrections[band] = correction_from(misses)
        followers = [seed for seed in replayed if seed not in leading]
        results += list(pool.map(lambda seed: attempt(seed, corrections[codes[seed]["band"]]), followers))

    failed, first = {}, {}
    errors, rows = {}, ["seed band trims vctrl_model vctrl_predicted vctrl_nearest delay_first_ps "
                        "delay_nearest_ps runs worst_rise_ps"]
    for seed, start, points, spacings, reason in sorted(results, key=lambda result: result[0]):
        if reason:
            failed[seed] = reason
            continue
        errors[seed] = spacings
        first[seed] = start
        vctrl, delay = nearest(points)
        rows.append(f"{seed} {codes[seed]['band']} {','.join(map(str, codes[seed]['trims']))} "
                    f"{codes[seed]['vctrl']:.5f} {first[seed]:.5f} {vctrl:.5f} {points[0][1] * 1e12:.2f} "
                    f"{delay * 1e12:.2f} {len(points)} {np.abs(spacings['rise']).max() * 1e12:.3f}")
    (folder / "replay_spacings.json").write_text(json.dumps(
        {seed: {edge: np.round(np.asarray(values) * 1e12, 4).tolist() for edge, values in spacings.items()}
         for seed, spacings in errors.items()}, indent=1) + "\n")
    values, missing = figures(codes, errors, mismatch.SEEDS, failed)
    return values, missing, rows
