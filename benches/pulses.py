"""Pulse widths of clock waveforms, for the glitch checks on gated and trimmed phases."""

import argparse
import sys

import numpy as np

from measure import MeasureError, crossings, read_table

def widths(time, value, level):
    """High and low pulse widths between consecutive crossings of level.

    Only pulses with both edges inside the record count, so the stretch
    before the first crossing and after the last one is not a pulse.
    """
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    high, low = [], []
    for (start, kind), (stop, _) in zip(edges, edges[1:]):
        (high if kind == 1 else low).append(stop - start)
    return np.array(high), np.array(low)


def runts(time, value, supply, low=0.2, high=0.8):
    """Widths of excursions that pass low (or high) but turn back before mid supply.

    Each is measured at the level it did cross, so a runt is never hidden by
    the slew bias that a width at 20 or 80 % would put on ordinary pulses.
    """
    middle = np.sort(np.r_[crossings(time, value, supply / 2, "rise"),
                           crossings(time, value, supply / 2, "fall")])
    found = []
    for level, kind in ((low * supply, 1), (high * supply, 0)):
        rises = crossings(time, value, level, "rise")
        falls = crossings(time, value, level, "fall")
        # an upward runt crosses low rising then falling with no mid crossing between
        starts, stops = (rises, falls) if kind == 1 else (falls, rises)
        for begin in starts:
            after = stops[stops > begin]
            if after.size == 0:
                continue
            end = after[0]
            if not np.any((middle > begin) & (middle < end)):
                found.append(end - begin)
    return np.array(found)


def shortest(time, value, supply, start=0.0):
    """Shortest high or low pulse after start, at mid supply, or the shortest runt.

    Returns the width and the number of high pulses seen at mid supply.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if supply <= 0:
        raise MeasureError("supply must be positive")
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples after {start:g} s")
    time, value = time[keep], value[keep]
    high, low = widths(time, value, supply / 2)
    found = np.r_[high, low, runts(time, value, supply)]
    if found.size == 0:
        raise MeasureError("no complete pulse in the record")
    return float(found.min()), high.size


def quiet_stretches(time, value, supply, longer_than):
    """Number of stretches between mid-supply crossings longer than longer_than."""
    edges = np.sort(np.r_[crossings(time, value, supply / 2, "rise"),
                          crossings(time, value, supply / 2, "fall")])
    return int(np.count_nonzero(np.diff(edges) > longer_than))


def follow_delays(causes, effects):
    """Each effect edge minus the last cause edge before it; effects before any cause are dropped."""
    causes = np.sort(np.asarray(causes, float))
    effects = np.asarray(effects, float)
    if causes.size == 0 or effects.size == 0:
        raise MeasureError("no edges to pair")
    index = np.searchsorted(causes, effects) - 1
    keep = index >= 0
    if not np.any(keep):
        raise MeasureError("no effect edge follows a cause edge")
    return effects[keep] - causes[index[keep]]


def nearest_distance(first, second):
    """Smallest distance between any edge of first and any edge of second."""
    first = np.asarray(first, float)
    second = np.asarray(second, float)
    if first.size == 0 or second.size == 0:
        raise MeasureError("no edges to compare")
    return float(np.min(np.abs(first[:, None] - second[None, :])))


def main(argv=None):
    parser = argparse.ArgumentParser(description="shortest pulse on each column of a wrdata file")
    parser.add_argument("table")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--supply", type=float, required=True, help="vdd, V")
    parser.add_argument("--start", type=float, default=0.0, help="ignore the record before this time, s")
    parser.add_argument("--min-pulses", type=int, default=1, help="fewest high pulses each column must show")
    parser.add_argument("--name", default="min_pulse_pct")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table)
        columns = [name for name in table if name != "time"]
        if not columns:
            raise MeasureError(f"{args.table}: no signal columns")
        worst = None
        for name in columns:
            width, count = shortest(table["time"], table[name], args.supply, args.start)
            if count < args.min_pulses:
                raise MeasureError(f"{name}: {count} pulses, at least {args.min_pulses} expected")
            print(f"{name}: shortest {width * 1e12:.2f} ps over {count} pulses")
            worst = width if worst is None else min(worst, width)
    except MeasureError as error:
        # ngspice's runner fails on this word, so a deck that calls us fails with us
        print(f"Error: {error}", flush=True)
        return 1
    print(f"{args.name} = {100 * worst / args.period:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
