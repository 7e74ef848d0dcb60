#!/usr/bin/env python3
"""Lock detector across frequency, temperature, harmonic and reference duty."""

import argparse
import itertools
import os
import resource
import sys
from pathlib import Path

import numpy as np

import measure
import edges
from ngspice import ROOT, BenchError, Run, fail, report

FREQUENCIES = (3.2e9, 4.8e9)
TEMPERATURES = (-40, 125)
HARMONICS = (1, 2)
DUTIES = (0.45, 0.55)

EDGE = 15e-12
SOURCE_OHMS = 100
START = 100e-12
CYCLES_PER_STEP = 2

# l8 offsets against ph0, in units of T/16, with the lock and late answers they must give
STEPS = ((0.0, 1, None), (0.5, 1, 1), (-0.5, 1, 0), (2.0, 0, 1), (-2.0, 0, 0))


def clock_pwl(rises, high, stop, invert=False):
    """PWL points of a clock with the given rising edges and high time."""
    top, bottom = ("0", "{vdd}") if invert else ("{vdd}", "0")
    points = [(0.0, bottom)]
    for rise in rises[rises + high + EDGE < stop]:
        points += [(rise, bottom), (rise + EDGE, top), (rise + high, top), (rise + high + EDGE, bottom)]
    points.append((stop, bottom))
    text = " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points)
    return f"pwl({text})"


def stimulus(period, harmonic):
    """Edge times of ph0 and of the line nodes l3, l5 and l8, step by step."""
    delay = harmonic * period
    cycles = len(STEPS) * CYCLES_PER_STEP + 2
    ref = START + period * np.arange(cycles + harmonic + 1)
    line = {}
    offsets = np.zeros(ref.size)
    for index, (offset, _, _) in enumerate(STEPS):
        first = 1 + index * CYCLES_PER_STEP
        offsets[first:first + CYCLES_PER_STEP] = offset * period / 16
    offsets[1 + len(STEPS) * CYCLES_PER_STEP:] = STEPS[-1][0] * period / 16
    line["l8"] = ref + delay + offsets
    line["l3"] = ref + 3 * delay / 8
    line["l5"] = ref + 5 * delay / 8
    stop = line["l8"][cycles] + period / 4
    return ref, line, stop


def deck_body(frequency, harmonic, duty):
    period = 1 / frequency
    ref, line, stop = stimulus(period, harmonic)
    high = duty * period
    sources = [
        "vsupply vdd 0 {vdd}",
        f"vph0 s0 0 {clock_pwl(ref, high, stop)}",
        f"vl8 s8 0 {clock_pwl(line['l8'], high, stop)}",
        # odd line nodes fall on the reference's rising edge
        f"vl3 s3 0 {clock_pwl(line['l3'], high, stop, invert=True)}",
        f"vl5 s5 0 {clock_pwl(line['l5'], high, stop, invert=True)}",
    ]
    for node in ("0", "8", "3", "5"):
        sources += [f"rs{node} s{node} b{node} {SOURCE_OHMS}",
                    f"xbuf{node} b{node} {'ph0' if node == '0' else 'l' + node} vdd 0 refbuf"]
    # nb and pb from the line's own bias at mid control range
    bias = ["vctrl vctrl 0 {0.5*vdd}", "xbias vctrl nb pb vdd 0 rbias"]
    # a logic input on each output, and on each line node the next stage's input
    loads = [f"cload_{out} {out} 0 0.5f" for out in ("lock", "late", "order1", "order0")]
    loads += [f"cnext_{node} {node} 0 1f" for node in ("ph0", "l3", "l5", "l8")]
    dut = ["xdet ph0 l3 l5 l8 nb pb lock late order1 order0 vdd 0 lockdet"]
    vectors = "v(l8) v(lock) v(late) v(order1) v(order0) v(xdet.ref) v(xdet.refw) v(xdet.ck) v(xdet.ckw)"
    control = [
        f".tran 2p {stop:.4e} 0 2p",
        # rshunt lets the operating point through stack nodes left between two off devices at -40 C
        ".options method=trap rshunt=1e10",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata lockdet.txt {vectors}",
        "rusage totaltime",
        'echo "analysis done"',
        ".endc",
    ]
    return "\n".join(sources + bias + loads + dut + control), line["l8"]


def judge(table, l8_rises, period, supply, order):
    """Wrong answers of one run, and its window on both sides, from the waveform."""
    time = table["time"]
    errors = {"lock": 0, "late": 0, "order": 0}
    for index, (offset, lock, late) in enumerate(STEPS):
        # read just before the first l8 edge of the next step, when the last edge of this one has settled
        last = 1 + (index + 1) * CYCLES_PER_STEP
        instant = l8_rises[last] - period / 8
        got = {}
        for name in ("lock", "late", "order1", "order0"):
            value = edges.levels_at(time, table[f"v({name})"], [instant])[0]
            got[name] = 1 if value > 0.7 * supply else 0 if value < 0.3 * supply else None
        errors["lock"] += got["lock"] != lock
        if late is not None:
            errors["late"] += got["late"] != late
        # l3 and l5 stay put while l8 moves, so order is read only where l8 is near its place
        if abs(offset) < 1:
            errors["order"] += (got["order1"], got["order0"]) != order
    rise_ref = measure.crossings(time, table["v(xdet.ref)"], supply / 2, "rise")
    rise_refw = measure.crossings(time, table["v(xdet.refw)"], supply / 2, "rise")
    rise_ck = measure.crossings(time, table["v(xdet.ck)"], supply / 2, "rise")
    rise_ckw = measure.crossings(time, table["v(xdet.ckw)"], supply / 2, "rise")
    late_side = measure.spacing(rise_ref, rise_refw, period)
    early_side = measure.spacing(rise_ck, rise_ckw, period)
    return errors, late_side, early_side


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, help="tt, ss or ff outside signoff")
    args = parser.parse_args()

    totals = {"lock": 0, "late": 0, "order": 0}
    windows = []
    cases = 0
    inside = "SIGNOFF_DIR" in os.environ and args.corner is None
    corner = None if inside else args.corner or "tt"
    for frequency, temp, harmonic, duty in itertools.product(FREQUENCIES, TEMPERATURES, HARMONICS, DUTIES):
        order = (1, 0) if harmonic == 1 else (0, 1)
        tag = f"f{frequency / 1e9:g}_t{temp}_d{harmonic}_duty{int(duty * 100)}"
        base = Path(os.environ["SIGNOFF_DIR"]) if inside else ROOT / "build" / "lockdet" / corner
        run = Run(base / tag, corner=corner, overrides={"temp": temp})
        body, l8_rises = deck_body(frequency, harmonic, duty)
        deck = run.deck("lockdet", f"* lockdet {tag}", body)
        try:
            run.simulate(deck)
            table = measure.read_table(run.folder / "lockdet.txt")
            errors, late_side, early_side = judge(table, l8_rises, 1 / frequency, run.settings["vdd"], order)
        except (BenchError, measure.MeasureError, edges.EdgeError) as error:
            fail(f"{tag}: {error}")
        cases += 1
        for key in totals:
            totals[key] += errors[key]
        windows += [late_side, early_side]
        print(f"{tag}: lock errors {errors['lock']}, late errors {errors['late']}, order errors {errors['order']}, "
              f"window +{late_side * 1e12:.1f} / -{early_side * 1e12:.1f} ps against T/16 of "
              f"{1e12 / frequency / 16:.1f} ps", file=sys.stderr, flush=True)

    windows = np.array(windows)
    report("lockdet_cases", cases)
    report("lockdet_lock_errors", totals["lock"])
    report("lockdet_late_errors", totals["late"])
    report("lockdet_order_errors", totals["order"])
    report("lockdet_window_min_ps", windows.min() * 1e12, digits=3)
    report("lockdet_window_max_ps", windows.max() * 1e12, digits=3)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("lockdet_cpu_s", cpu.ru_utime + cpu.ru_stime, digits=3)


if __name__ == "__main__":
    main()
