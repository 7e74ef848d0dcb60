#!/usr/bin/env python3
"""Lock detector across frequency, temperature, harmonic and reference duty."""

import argparse
import itertools
import os
import sys
from pathlib import Path

import numpy as np

import measure
import edges
from ngspice import ROOT, BenchError, Run, fail, parse_overrides, report, report_cpu

FREQUENCIES = (3.2e9, 4.8e9)
TEMPERATURES = (-40, 125)
HARMONICS = (1, 2)
DUTIES = (0.45, 0.55)

EDGE = 15e-12
SOURCE_OHMS = 100
START = 100e-12
# the first edge of a step follows a shortened or stretched cycle, so each step is read on its second edge
CYCLES_PER_STEP = 3

# l8 offsets against ph0, in units of the detector's own window, with the lock and late answers they must give
STEPS = ((0.0, 1, None), (0.5, 1, 1), (-0.5, 1, 0), (2.0, 0, 1), (-2.0, 0, 0))

OUTPUTS = ("lock", "late", "order1", "order0")
# a line node's other inputs and wire, in fF
NEXT_LOAD = "1f"

# band 1 and trims at 16 for the window's stage and for the refbuf drivers, on the same nb and pb
BAND = (0, 1)
TRIM = (1, 0, 0, 0, 0)


def clock_pwl(rises, high, stop, invert=False):
    """PWL points of a clock with the given rising edges and high time."""
    top, bottom = ("0", "{vdd}") if invert else ("{vdd}", "0")
    points = [(0.0, bottom)]
    for rise in rises[rises + high + EDGE < stop]:
        points += [(rise, bottom), (rise + EDGE, top), (rise + high, top), (rise + high + EDGE, bottom)]
    points.append((stop, bottom))
    text = " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points)
    return f"pwl({text})"


def driver(node, out):
    """Two kit inverters from the source resistor at b<node>, then refbuf on the line's bias and band.

    Every input then arrives with a stage's own edge, as ph0 and the line nodes
    do in the DLL.
    """
    band1, band0 = ("vdd" if bit else "0" for bit in BAND)
    return [f"xbuf{node}a 0 vdd b{node} m{node} INVxp33_ASAP7_75t_R",
            f"xbuf{node}b 0 vdd m{node} e{node} INVxp67_ASAP7_75t_R",
            f"xrefbuf{node} e{node} {out} nb pb {band1} {band0} vdd 0 refbuf",
            f"cw_m{node} m{node} 0 {{0.15f*wire*cfac}}",
            f"cw_e{node} e{node} 0 {{0.15f*wire*cfac}}",
            f"cw_b{node} b{node} 0 {{0.15f*wire*cfac}}"]


def output_loads():
    """A logic input on each detector output, and the wire of each driven node."""
    lines = [f"xin_{out} 0 vdd {out} {out}_in INVxp33_ASAP7_75t_R" for out in OUTPUTS]
    return lines + [f"cw_{out} {out} 0 {{0.15f*wire*cfac}}" for out in OUTPUTS]


def window_body():
    """A short run that gives the detector's window and a stage delay at the same bias."""
    period = 250e-12
    levels = " ".join("vdd" if bit else "0" for bit in BAND + TRIM)
    lines = [
        "vsupply vdd 0 {vdd}",
        f"vph0 s0 0 pulse(0 {{vdd}} {START * 1e12:.0f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
        f"{(period / 2 - EDGE) * 1e12:.0f}p {period * 1e12:.0f}p)",
        f"rs0 s0 b0 {SOURCE_OHMS}",
        *driver("0", "ph0"),
        "vctrl vctrl 0 {0.5*vdd}",
        "xbias vctrl nb pb vdd 0 rbias",
        f"xs1 ph0 l1 nb pb {levels} vdd 0 stage",
        f"xs2 l1 l2 nb pb {levels} vdd 0 stage",
        f"xs3 l2 l3 nb pb {levels} vdd 0 stage",
        f"cnext l3 0 {{{NEXT_LOAD}*wire*cfac}}",
        "xdet ph0 ph0 ph0 ph0 nb pb lock late order1 order0 vdd 0 lockdet",
        *output_loads(),
        f".tran 1p {(START + 3 * period) * 1e12:.0f}p",
        ".options method=trap rshunt=1e9",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata window.txt v(l1) v(l2) v(xdet.ref) v(xdet.refw) v(xdet.ck) v(xdet.ckw)",
        'echo "analysis done"',
        ".endc",
    ]
    return "\n".join(lines)


def window_and_stage(table, supply):
    """Late and early sides of the window, and the mean of a stage's rising and falling delay."""
    time = table["time"]
    period = 250e-12

    def rises(name):
        return measure.crossings(time, table[name], supply / 2, "rise")

    late_side = measure.spacing(rises("v(xdet.ref)"), rises("v(xdet.refw)"), period)
    early_side = measure.spacing(rises("v(xdet.ck)"), rises("v(xdet.ckw)"), period)
    # l1 falls as l2 rises and the other way round
    falls_l1 = measure.crossings(time, table["v(l1)"], supply / 2, "fall")
    rises_l1 = rises("v(l1)")
    stage = 0.5 * (measure.spacing(falls_l1, rises("v(l2)"), period)
                   + measure.spacing(rises_l1, measure.crossings(time, table["v(l2)"], supply / 2, "fall"), period))
    return late_side, early_side, stage


def stimulus(period, harmonic, window):
    """Edge times of ph0 and of the line nodes l3, l5 and l8, step by step."""
    delay = harmonic * period
    cycles = len(STEPS) * CYCLES_PER_STEP + 2
    ref = START + period * np.arange(cycles + harmonic + 1)
    line = {}
    offsets = np.zeros(ref.size)
    for index, (offset, _, _) in enumerate(STEPS):
        first = 1 + index * CYCLES_PER_STEP
        offsets[first:first + CYCLES_PER_STEP] = offset * window
    offsets[1 + len(STEPS) * CYCLES_PER_STEP:] = STEPS[-1][0] * window
    line["l8"] = ref + delay + offsets
    line["l3"] = ref + 3 * delay / 8
    line["l5"] = ref + 5 * delay / 8
    stop = line["l8"][cycles] + period / 4
    return ref, line, stop


def deck_body(frequency, harmonic, duty, window):
    period = 1 / frequency
    ref, line, stop = stimulus(period, harmonic, window)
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
                    *driver(node, "ph0" if node == "0" else "l" + node)]
    # nb and pb from the line's own bias at mid control range
    bias = ["vctrl vctrl 0 {0.5*vdd}", "xbias vctrl nb pb vdd 0 rbias"]
    # a logic input on each output, and on each line node the rest of its load
    loads = output_loads()
    loads += [f"cnext_{node} {node} 0 {{{NEXT_LOAD}*wire*cfac}}" for node in ("ph0", "l3", "l5", "l8")]
    dut = ["xdet ph0 l3 l5 l8 nb pb lock late order1 order0 vdd 0 lockdet"]
    vectors = "v(l8) v(lock) v(late) v(order1) v(order0)"
    control = [
        f".tran 2p {stop:.4e} 0 2p",
        # rshunt lets the operating point through stack nodes left between two off devices at -40 C
        ".options method=trap rshunt=1e9",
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
    """Wrong answers of one run, from the waveform."""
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
        # l3 and l5 stay put while l8 moves, so order is read where l8 sits at D exactly
        if offset == 0:
            errors["order"] += (got["order1"], got["order0"]) != order
    return errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, help="tt, ss or ff outside signoff")
    parser.add_argument("--at", nargs="*", default=[], help="key=value overrides; temp= runs that end alone")
    args = parser.parse_args()
    overrides = parse_overrides(args.at)
    temperatures = (overrides.pop("temp"),) if "temp" in overrides else TEMPERATURES
    tag_at = "".join(f"_{k}{v:g}" for k, v in overrides.items())

    totals = {"lock": 0, "late": 0, "order": 0}
    windows, ratios = [], []
    cases = 0
    inside = "SIGNOFF_DIR" in os.environ and args.corner is None
    corner = None if inside else args.corner or "tt"
    base = Path(os.environ["SIGNOFF_DIR"]) if inside else ROOT / "build" / "lockdet" / (corner + tag_at)
    for temp in temperatures:
        run = Run(base / f"window_t{temp:g}", corner=corner, overrides={**overrides, "temp": temp})
        try:
            run.simulate(run.deck("window", f"* lockdet window at {temp:g} C", window_body()))
            table = measure.read_table(run.folder / "window.txt")
            late_side, early_side, stage = window_and_stage(table, run.settings["vdd"])
        except (BenchError, measure.MeasureError) as error:
            fail(f"window at {temp} C: {error}")
        window = 0.5 * (late_side + early_side)
        windows += [late_side, early_side]
        ratios += [late_side / stage, early_side / stage]
        print(f"{temp:g} C: window +{late_side * 1e12:.1f} / -{early_side * 1e12:.1f} ps, stage {stage * 1e12:.1f} ps",
              file=sys.stderr, flush=True)

        for frequency, harmonic, duty in itertools.product(FREQUENCIES, HARMONICS, DUTIES):
            order = (1, 0) if harmonic == 1 else (0, 1)
            tag = f"f{frequency / 1e9:g}_t{temp:g}_d{harmonic}_duty{int(duty * 100)}"
            run = Run(base / tag, corner=corner, overrides={**overrides, "temp": temp})
            body, l8_rises = deck_body(frequency, harmonic, duty, window)
            try:
                run.simulate(run.deck("lockdet", f"* lockdet {tag}", body))
                table = measure.read_table(run.folder / "lockdet.txt")
                errors = judge(table, l8_rises, 1 / frequency, run.settings["vdd"], order)
            except (BenchError, measure.MeasureError, edges.EdgeError) as error:
                fail(f"{tag}: {error}")
            cases += 1
            for key in totals:
                totals[key] += errors[key]
            print(f"{tag}: lock errors {errors['lock']}, late errors {errors['late']}, "
                  f"order errors {errors['order']}", file=sys.stderr, flush=True)

    windows = np.array(windows)
    report("lockdet_cases", cases)
    report("lockdet_lock_errors", totals["lock"])
    report("lockdet_late_errors", totals["late"])
    report("lockdet_order_errors", totals["order"])
    report("lockdet_window_min_ps", windows.min() * 1e12, digits=3)
    report("lockdet_window_max_ps", windows.max() * 1e12, digits=3)
    report("lockdet_window_to_stage_min", min(ratios), digits=3)
    report("lockdet_window_to_stage_max", max(ratios), digits=3)
    report_cpu()


if __name__ == "__main__":
    main()
