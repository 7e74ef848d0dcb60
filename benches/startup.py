#!/usr/bin/env python3
"""Whole transistor DLL started from the minimum-delay preset, as HARMONIC starts it.

pre holds vctrl at vpre (0.9 vdd, the minimum-delay end of the control range)
while the reference runs, then pre falls and pd_en rises on the same controller
clock edge, each through the kit inverters that the controller's outputs are.
The band is the one that start-up must lock in at the corner's case. The run
ends once the line delay is steady, and the loop counts as locked when lockdet
holds lock and the line delay lies within T/16 of one period over the last
cycles.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import edges
import loop
import measure
from ngspice import ROOT, BenchError, Run, fail, report, report_cpu

# Reference and band at each corner: the band that start-up must lock in, and in
# tt and ff a band whose shortest line delay lies below half the period.
CASES = {
    "tt": (4.0e9, 0),   # band 0's fastest line is about 8 x 14.2 ps against T/2 = 125 ps
    "ff": (3.2e9, 3),   # only band 3 holds T/8 = 39.06 ps inside the control window
    "ss": (4.8e9, 0),   # the top of the range, in the fastest band, T/8 = 26.0 ps
}

VPRE = 0.9           # vpre as a share of vdd, the minimum-delay end
# supply ramp, reference start and source edges as in the loop bench
EDGE, RAMP, START = loop.EDGE, loop.RAMP, loop.START
# pre is held for four periods after the supply ramp, so the line carries
# edges before pd_en; the release falls a quarter period after a reference edge.
RELEASE_PERIODS = 4.25
# the loop bench's step, the largest that ran at ff
MAX_STEP = loop.MAX_STEP

HOLD = 16
FIRST_CHECK = 4e-9
CHECK_PERIODS = 8
# A run is steady once the means of the two halves of its last 2 x HOLD line
# delays differ by no more than this; it ends there unless the delay is at one
# period and lockdet has not yet raised lock.
STEADY_DRIFT = 0.25e-12
STOP = 40e-9


def kit_driver(source, out):
    """A controller output: the source through the kit's INVx2 into its INVx4."""
    return [f"x{out}1 0 vdd {source} {out}_n INVx2_ASAP7_75t_R",
            f"x{out}2 0 vdd {out}_n {out} INVx4_ASAP7_75t_R",
            f"cw_{out}_n {out}_n 0 {{0.15f*wire*cfac}}",
            f"cw_{out} {out} 0 {{0.15f*wire*cfac}}"]


def figures(data, vdd, period, release):
    """Line delays after the release, lockdet's verdict over the last cycles and vctrl."""
    time = data["time"]
    ph0 = measure.crossings(time, data["v(xdll.ph0)"], vdd / 2)
    l8 = measure.crossings(time, data["v(xdll.l8)"], vdd / 2)
    delays = edges.launch_delays(ph0, l8)
    launched = ph0[:delays.size]
    after = delays[launched + delays > release]
    result = {"delays": after, "vctrl": float(data["v(vctrl)"][-1])}
    done = ph0[ph0 + period / 2 <= time[-1]]
    if after.size >= 2 * HOLD and done.size >= HOLD:
        result["detector"] = edges.held_high(time, data["v(lock)"], done[-HOLD:] + period / 2, vdd / 2)
        last = after[-2 * HOLD:]
        result["drift"] = abs(float(np.mean(last[HOLD:]) - np.mean(last[:HOLD])))
    return result


def at_period(delays, period):
    return bool(np.all(np.abs(delays[-HOLD:] - period) <= period / 16))


def run_startup(run, frequency, band, step):
    period = 1 / frequency
    vdd = run.settings["vdd"]
    release = START + RELEASE_PERIODS * period
    nets = loop.static_nets(band)
    nets.update(ref="ref", vctrl="vctrl", vpre="vpre", pre="pre", pd_en="pd_en",
                lock="lock", late="late", order1="order1", order0="order0")
    body = [
        loop.sources(period),
        *loop.driver("refsrc", "ref"),
        f"vvpre vpre 0 {{{VPRE}*vdd}}",
        # the kit inverters invert twice, so each source is the output's level
        f"vpreset presrc 0 pwl(0 0 {RAMP} {{vdd}} {release} {{vdd}} {release + EDGE} 0)",
        *kit_driver("presrc", "pre"),
        f"ven ensrc 0 pwl(0 0 {release} 0 {release + EDGE} {{vdd}})",
        *kit_driver("ensrc", "pd_en"),
        loop.dll_instance("dll", nets),
        *loop.output_loads(""),
        f".ic v(vctrl)={VPRE * vdd:.5f}",
        *loop.analysis(STOP, step),
    ]
    deck = run.deck("startup", f"* DLL from the minimum-delay preset at {frequency / 1e9:g} GHz, band {band}",
                    "\n".join(body), assemblies=("line", "dll"))
    session = loop.Session(run, deck)
    table = run.folder / "startup.txt"
    vectors = ["v(xdll.ph0)", "v(xdll.l8)", "v(lock)", "v(vctrl)"]
    # each pause falls half a period after a reference edge, so no pairing is cut
    pause = START + (round((FIRST_CHECK - START) / period) + 0.5) * period
    session.send("set noaskquit", "set wr_singlescale", "set wr_vecnames",
                 f"stop when time > {pause:.6e}", "run", f"wrdata {table.name} {' '.join(vectors)}")
    while True:
        data = measure.read_table(table)
        if data["time"][-1] >= STOP * (1 - 1e-6):
            break
        found = figures(data, vdd, period, release)
        if "drift" in found and found["drift"] <= STEADY_DRIFT:
            if found["detector"] or not at_period(found["delays"], period):
                break
        pause += CHECK_PERIODS * period
        session.send("delete all", f"stop when time > {pause:.6e}" if pause < STOP else "", "resume",
                     f"wrdata {table.name} {' '.join(vectors)}")
    session.send('echo "analysis done"')
    session.close()
    found = figures(data, vdd, period, release)
    if "detector" not in found:
        raise BenchError(f"{found['delays'].size} line delays after the release, {2 * HOLD} needed")
    found["stop"] = float(data["time"][-1])
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of the locked table (default tt outside signoff)")
    parser.add_argument("--folder", help="run folder outside signoff")
    args = parser.parse_args()

    inside = "SIGNOFF_DIR" in os.environ and args.corner is None
    corner = None if inside else (args.corner or "tt")
    folder = None if inside else Path(args.folder or ROOT / "build" / "startup" / corner).resolve()
    try:
        run = Run(folder, corner=corner)
        name = run.settings["name"]
        if name not in CASES:
            raise BenchError(f"no start-up case for corner {name!r}")
        frequency, band = CASES[name]
        found = run_startup(run, frequency, band, MAX_STEP)
    except (BenchError, measure.MeasureError, edges.EdgeError) as error:
        fail(str(error))
    period = 1 / frequency
    delays = found["delays"]
    print(f"line delay by cycle (ps): {np.round(delays * 1e12, 1).tolist()}", file=sys.stderr)
    held = at_period(delays, period)
    report("frequency_ghz", frequency, 1e-9)
    report("band", band)
    report("delay_error_ps", float(np.mean(delays[-HOLD:])) - period, 1e12)
    report("vctrl_v", found["vctrl"])
    report("detector_lock", found["detector"])
    report("delay_at_period", int(held))
    report("locked", int(held and found["detector"]))
    report("stop_ns", found["stop"], 1e9)
    report_cpu()


if __name__ == "__main__":
    main()
