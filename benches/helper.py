#!/usr/bin/env python3
"""Helper oscillator bench: band ranges, band overlap and the largest fine-code step.

Every code of every band can't be run by transient, so transients of hdac,
helper and hbuf (loaded as by the samplers and div8) run these segments in turn:
  - every band at code 0 and at code 511, 1.5 ns windows (2 ns in the four
    slowest bands, to hold three edges at 1.7 GHz), for the ranges;
  - code pairs 0/1 in bands 15 and 0, and 63/64 and 255/256 in band 0
    (the slowest and most starved, so the most sensitive to current),
    4 ns windows, for the steps (see plan() for the order).
A count is a fixed unit current on a total that grows with the code, so its
step in ppm is largest at code 0 to 1. The carries into the thermometer
segment (63 to 64) and into the top bit (255 to 256) are where the sums of
the binary units meet a segment. The largest of those measured steps is
printed. Every other code is not simulated, and the DAC's monotonicity rests
on its structure (each count adds a unit, no unit is removed) plus these carries.

A frequency is the slope of a line fitted to the window's rising edges (see
frequency()). The main transient runs at a 6 ps step, because 7 and 8 ps
stopped on "Timestep too small" at ff and -40 C. At tt and -40 C an 8 ps step
put every frequency 600 to 2,600 ppm below a 2 ps run, the most at the fast
bands, and read the band 0 steps within 3 ppm of a 2 ps run of the same
schedule, but band 15's step about 9 ppm low. Band 15's pair therefore has
its own transient at 4 ps, which reads it 2.7 ppm above a 1 ps run.

The helper's accumulated jitter is measured by char_helper at each corner.

usage: python3 benches/helper.py [--corner tt] [--temp -40] [--at rfac=1.2 cfac=1.2 ...]
       (under signoff the corner comes from SIGNOFF_*)
"""

import argparse
import os

import numpy as np

import helpernoise
import measure
from ngspice import ROOT, BenchError, Run, fail, parse_overrides, report, report_cpu

BANDS = 16
TOP = 511
DRIVE = 1e3
EDGE = 20e-12
STEP = 6e-12
FAST_STEP = 4e-12
SETTLE_START = 3e-9
SETTLE_BAND = 1.0e-9
SETTLE_CODE = 2e-9
SETTLE_JUMP = 3e-9
RANGE_WINDOW = 1.5e-9
SLOW_WINDOW = 2.0e-9
SLOW_BANDS = 4
STEP_WINDOW = 4e-9
PAIRS = [(15, 0), (0, 0), (0, 63), (0, 255)]
SPREAD_EDGES = 8
SPREAD = 0.5

LOADS = helpernoise.HBUF_LOADS


class Schedule:
    """Band and code of every segment of one transient, with the window to measure."""

    def __init__(self):
        self.segments = []
        self.time = 0.0

    def add(self, band, code, settle, window):
        start = self.time + settle
        self.segments.append({"band": band, "code": code, "start": start, "stop": start + window,
                              "begin": self.time})
        self.time = start + window

    def bit_source(self, name, node, level, bit, field):
        points = [(0.0, 0.0)]
        previous = None
        for segment in self.segments:
            value = level * ((segment[field] >> bit) & 1)
            if value != previous:
                t = segment["begin"]
                if previous is not None:
                    points.append((t, previous))
                points.append((t + EDGE, value))
                previous = value
        text = " ".join(f"{t:.5e} {v:.4g}" for t, v in points)
        return f"{name} {node}_src 0 pwl({text})\nr{name} {node}_src {node} {DRIVE:g}\n"


def plan():
    """Schedules of the two transients: the fastest band's step pair, and every other segment.

    A band change switches starving legs and load capacitors in the ring, and a
    jump of many codes moves the fine bias, so both get more time to settle than
    a change of one code. The ranges follow the step pairs, up through the
    bands at code 511 and back down at code 0, so that each segment changes
    one band from the one before.
    """
    fast, main = Schedule(), Schedule()
    for band, code in PAIRS:
        schedule = fast if band == BANDS - 1 else main
        schedule.add(band, code, SETTLE_JUMP if schedule.segments else SETTLE_START, STEP_WINDOW)
        schedule.add(band, code + 1, SETTLE_CODE, STEP_WINDOW)

    done = {(segment["band"], segment["code"]) for segment in fast.segments + main.segments}
    last = main.segments[-1]
    nearest = sorted(range(BANDS), key=lambda b: abs(b - last["band"]))
    for band, code in [(b, TOP) for b in nearest] + [(b, 0) for b in reversed(nearest)]:
        if (band, code) in done:
            continue
        main.add(band, code, SETTLE_CODE if code != last["code"] else SETTLE_BAND,
                 SLOW_WINDOW if band < SLOW_BANDS else RANGE_WINDOW)
        last = main.segments[-1]
    return fast, main


def band_deck(run, schedule, name="helper_bands", title="* helper: frequency of every band at both end codes",
              step=STEP, table="bands.txt", bias=False):
    """hdac, helper and hbuf stepped through the schedule's bands and codes.

    With bias set, the deck also prints the bias nodes at its end, for the
    noise deck's .nodeset.
    """
    vdd = run.settings["vdd"]
    start = "\n".join(helpernoise.start_lines(run))
    bias_prints = "\n".join(helpernoise.BIAS_PRINTS) if bias else ""
    sources = "".join(schedule.bit_source(f"vb{k}", f"band{k}", vdd, k, "band") for k in range(4))
    sources += "".join(schedule.bit_source(f"vc{k}", f"code{k}", vdd, k, "code") for k in range(9))
    body = f"""{start}
ven en_src 0 pwl(0 0 1n 0 1.02n {vdd})
ren en_src en {DRIVE:g}
{sources}
xdac code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias ifine vdd 0 hdac
xosc band3 band2 band1 band0 ibias ifine en hclk vdd 0 helper
xbuf hclk outa outb outd vdd 0 hbuf
{LOADS}
* KLU runs this deck about 10 % faster, and it needs no operating point here
.option klu
.tran {step:g} {schedule.time:.5e} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {table} v(hclk)
{bias_prints}
echo "analysis done"
.endc
"""
    return run.deck(name, title, body)


def frequency(time, wave, start, stop, level):
    """Frequency over a window, from a line fitted to its rising edges.

    On a fixed step the simulator misplaces each edge by an amount that
    depends on where the edge falls between two time points, and that
    position walks slowly along the run. Where the edges cover every position,
    one harmonic of it goes into the fit, which takes most of that error out
    of the slope. Where they bunch up, the error is nearly the same on every
    edge and the plain line holds.
    """
    edges = measure.crossings(time, wave, level, "rise", order=3)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise BenchError(f"only {edges.size} rising edges between {start:.3g} and {stop:.3g} s")
    time = np.asarray(time, float)
    index = np.searchsorted(time, edges) - 1
    position = (edges - time[index]) / (time[index + 1] - time[index])
    count = np.arange(edges.size, dtype=float)
    columns = [np.ones_like(count), count]
    if edges.size >= SPREAD_EDGES and abs(np.mean(np.exp(2j * np.pi * position))) < SPREAD:
        columns += [np.cos(2 * np.pi * position), np.sin(2 * np.pi * position)]
    fit, *_ = np.linalg.lstsq(np.array(columns).T, edges, rcond=None)
    return 1 / fit[1]


def figures(freq):
    """Row figures from the frequency at each (band, code): steps, ends and overlap.

    Returns the step of each pair in PAIRS in ppm, the lowest and highest
    frequency and the smallest overlap of adjacent bands in ppm.
    """
    low = [freq[(band, 0)] for band in range(BANDS)]
    high = [freq[(band, TOP)] for band in range(BANDS)]
    for band in range(BANDS):
        if high[band] <= low[band]:
            raise BenchError(f"band {band}: code {TOP} is not faster than code 0")
    overlap = min((min(high[b], high[b + 1]) - max(low[b], low[b + 1])) / max(low[b], low[b + 1]) * 1e6
                  for b in range(BANDS - 1))
    steps = []
    for band, code in PAIRS:
        step = (freq[(band, code + 1)] / freq[(band, code)] - 1) * 1e6
        if step <= 0:
            raise BenchError(f"band {band}: code {code + 1} is not faster than code {code}")
        steps.append(step)
    return {"steps": steps, "f_min": min(low), "f_max": max(high), "overlap": overlap}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--at", nargs="*", default=[], help="key=value overrides of the corner")
    args = parser.parse_args()
    inside = "SIGNOFF_DIR" in os.environ and args.corner is None
    overrides = ({} if args.temp is None else {"temp": args.temp}) | parse_overrides(args.at)
    corner = None if inside else (args.corner or "tt")
    tag = "signoff" if inside else corner + "".join(f"_{k}{v:g}" for k, v in overrides.items())
    folder = None if inside else ROOT / "build" / "helper" / tag
    run = Run(folder, corner=corner, overrides=overrides)
    level = run.settings["vdd"] / 2

    # the fastest band's step pair on the finer step, then every other segment
    fast, main = plan()
    freq = {}
    for schedule, name, step, table in ((fast, "helper_fast", FAST_STEP, "fast.txt"),
                                        (main, "helper_bands", STEP, "bands.txt")):
        run.simulate(band_deck(run, schedule, name, f"* helper: {len(schedule.segments)} bands and codes",
                               step, table))
        wave = measure.read_table(run.folder / table)
        for segment in schedule.segments:
            freq[(segment["band"], segment["code"])] = frequency(
                wave["time"], wave["v(hclk)"], segment["start"], segment["stop"], level)

    # ranges, overlap and steps
    for band in range(BANDS):
        print(f"band{band}_low_ghz = {freq[(band, 0)] / 1e9:.5f}")
        print(f"band{band}_high_ghz = {freq[(band, TOP)] / 1e9:.5f}")
    result = figures(freq)
    for (band, code), step in zip(PAIRS, result["steps"]):
        print(f"step_band{band}_code{code}_ppm = {step:.1f}")
    report("max_step_ppm", max(result["steps"]))
    report("f_min_ghz", result["f_min"] / 1e9)
    report("f_max_ghz", result["f_max"] / 1e9)
    report("band_overlap_ppm", result["overlap"])
    report_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
