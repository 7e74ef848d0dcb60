#!/usr/bin/env python3
"""Helper oscillator bench: band ranges, band overlap, the largest fine-code step and the
accumulated jitter near 4 GHz.

Every code of every band can't be run by transient, so one transient of hdac,
helper and hbuf (loaded as by the samplers and div8) runs these segments in turn:
  - every band at code 0 and at code 511, 2 ns windows, for the ranges;
  - code pairs 0/1 in bands 15 and 0, and 63/64 and 255/256 in band 0
    (the slowest and most starved, so the most sensitive to current),
    6 ns windows, for the steps (see plan() for the order).
A count is a fixed unit current on a total that grows with the code, so its
step in ppm is largest at code 0 to 1. The carries into the thermometer
segment (63 to 64) and into the top bit (255 to 256) are where the sums of
the binary units meet a segment. The largest of those measured steps is
printed. Every other code is not simulated, and the DAC's monotonicity rests
on its structure (each count adds a unit, no unit is removed) plus these carries.
A frequency is the rising-crossing count over the window, at a 4 ps step;
with interpolated crossings it resolves about 13 ppm over 6 ns and about
60 ppm over 2 ns.

The jitter comes from helpernoise at the band and code nearest 4.004 GHz.

usage: python3 benches/helper.py [--corner tt] [--temp -40]
       (under signoff the corner comes from SIGNOFF_*)
"""

import argparse
import math
import os

import helpernoise
import measure
from ngspice import ROOT, BenchError, Run, fail, report, report_cpu

BANDS = 16
TOP = 511
DRIVE = 1e3
EDGE = 20e-12
STEP = 4e-12
SETTLE_START = 8e-9
SETTLE_BAND = 1.5e-9
SETTLE_CODE = 2e-9
SETTLE_JUMP = 3e-9
RANGE_WINDOW = 2e-9
STEP_WINDOW = 6e-9
PAIRS = [(15, 0), (0, 0), (0, 63), (0, 255)]
JITTER_GHZ = 4.004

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
    """Segments in an order that changes the band current legs least before a step pair.

    A band change switches starving legs and load capacitors in the ring, and a
    jump of many codes moves the fine bias, so both get more time to settle than
    a change of one code.
    """
    schedule = Schedule()
    first, last = PAIRS[0][0], PAIRS[1][0]
    sweep = range(first - 1, last, -1) if first > last else range(first + 1, last)
    schedule.add(first, 0, SETTLE_START, STEP_WINDOW)
    schedule.add(first, 1, SETTLE_CODE, STEP_WINDOW)
    for band in sweep:
        schedule.add(band, 0, SETTLE_BAND, RANGE_WINDOW)
    schedule.add(last, 0, SETTLE_CODE, STEP_WINDOW)
    for band, code in PAIRS[1:]:
        if code:
            schedule.add(band, code, SETTLE_JUMP, STEP_WINDOW)
        schedule.add(band, code + 1, SETTLE_CODE, STEP_WINDOW)
    for band in sorted(range(BANDS), key=lambda b: abs(b - last)):
        schedule.add(band, TOP, SETTLE_CODE if band == last else SETTLE_BAND, RANGE_WINDOW)
    return schedule


def band_deck(run, schedule):
    vdd = run.settings["vdd"]
    start = "\n".join(helpernoise.start_lines(run))
    bias_prints = "\n".join(helpernoise.BIAS_PRINTS)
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
.tran {STEP:g} {schedule.time:.5e} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata bands.txt v(hclk)
{bias_prints}
echo "analysis done"
.endc
"""
    return run.deck("helper_bands", "* helper: frequency of every band at both end codes", body)


def frequency(time, wave, start, stop, level):
    edges = measure.crossings(time, wave, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise BenchError(f"only {edges.size} rising edges between {start:.3g} and {stop:.3g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def nearest(low, high, target):
    """Band whose code range holds target nearest mid-scale, and the code there.

    Within a band the frequency is taken as log-linear in the code.
    """
    best = None
    for band in range(BANDS):
        if not low[band] <= target <= high[band]:
            continue
        code = TOP * math.log(target / low[band]) / math.log(high[band] / low[band])
        if best is None or abs(code - TOP / 2) < abs(best[1] - TOP / 2):
            best = (band, code)
    if best is None:
        raise BenchError(f"no band reaches {target / 1e9:.4f} GHz")
    return best[0], int(round(best[1]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args()
    inside = "SIGNOFF_DIR" in os.environ and args.corner is None
    overrides = {} if args.temp is None else {"temp": args.temp}
    corner = None if inside else (args.corner or "tt")
    tag = "signoff" if inside else corner + "".join(f"_{k}{v:g}" for k, v in overrides.items())
    folder = None if inside else ROOT / "build" / "helper" / tag
    run = Run(folder, corner=corner, overrides=overrides)
    level = run.settings["vdd"] / 2

    # one transient over every segment
    schedule = plan()
    bias = helpernoise.settled_bias(run.simulate(band_deck(run, schedule)))
    wave = measure.read_table(run.folder / "bands.txt")
    freq = {}
    for segment in schedule.segments:
        freq[(segment["band"], segment["code"])] = frequency(
            wave["time"], wave["v(hclk)"], segment["start"], segment["stop"], level)

    # ranges, overlap and steps
    low = [freq[(band, 0)] for band in range(BANDS)]
    high = [freq[(band, TOP)] for band in range(BANDS)]
    for band in range(BANDS):
        print(f"band{band}_low_ghz = {low[band] / 1e9:.5f}")
        print(f"band{band}_high_ghz = {high[band] / 1e9:.5f}")
        if high[band] <= low[band]:
            raise BenchError(f"band {band}: code {TOP} is not faster than code 0")
    overlap = min((min(high[b], high[b + 1]) - max(low[b], low[b + 1])) / max(low[b], low[b + 1]) * 1e6
                  for b in range(BANDS - 1))
    steps = []
    for band, code in PAIRS:
        step = (freq[(band, code + 1)] / freq[(band, code)] - 1) * 1e6
        print(f"step_band{band}_code{code}_ppm = {step:.1f}")
        if step <= 0:
            raise BenchError(f"band {band}: code {code + 1} is not faster than code {code}")
        steps.append(step)

    report("max_step_ppm", max(steps))
    report("f_min_ghz", min(low) / 1e9)
    report("f_max_ghz", max(high) / 1e9)
    report("band_overlap_ppm", overlap)

    # jitter near the calibration point
    # Where ngspice finds no DC operating point for the noise, the figure is
    # left out, so a row on it fails while the rows above keep their values.
    band, code = nearest(low, high, JITTER_GHZ * 1e9)
    try:
        noise = helpernoise.jitter(run, band, code, JITTER_GHZ * 1e9, bias)
    except helpernoise.NoOperatingPoint as error:
        print(f"# jitter_ps_100ns not measured: {error}", flush=True)
    else:
        print(f"# jitter at band {band} code {code}, {noise['f0'] / 1e9:.4f} GHz, "
              f"L(1 MHz) {noise['dbc_1mhz']:.1f} dBc/Hz (estimate from kicks and .noise)")
        print("\n".join(helpernoise.breakdown_lines(noise)), flush=True)
        report("jitter_ps_100ns", noise["sigma"] * 1e12)
    report_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
