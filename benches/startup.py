#!/usr/bin/env python3
"""Whole transistor DLL started from the minimum-delay preset, as HARMONIC starts it.

pre holds vctrl at vpre (0.9 vdd, the minimum-delay end of the control range)
while the reference runs, then pre falls and pd_en rises on the same controller
clock edge, each through the kit inverters that the controller's outputs are.
The band is the one that start-up must lock in at the corner's case. The run
ends once the line delay is steady, and the loop counts as locked when lockdet
holds lock and the line delay lies within T/16 of one period over the last
cycles.

With --phases the bench instead starts 21 times from a shorter preset, with
pd_en placed 0 to 20 ps ahead of one l8 edge, and counts the starts after which
vctrl has not fallen below vpre three periods after pd_en.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import char_stage
import edges
import loop
import measure
from ngspice import ROOT, BenchError, Run, fail, parse_overrides, report, report_cpu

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

# The enable's phase. pd_en crosses vdd/2 0 to 20 ps ahead of one l8 edge, 1 ps apart. These
# runs hold pre for 2.25 periods, enough for the line to carry edges, and vctrl is read three
# periods after pd_en, when the first pairings have taken it clearly one way from vpre.
AHEAD = [step * 1e-12 for step in range(21)]
SWEEP_RELEASE_PERIODS = 2.25
SWEEP_PERIODS = 3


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


def deck_body(period, band, release, vdd):
    """The dll with its reference, vpre and the two controller outputs, released at release."""
    nets = loop.static_nets(band)
    nets.update(ref="ref", vctrl="vctrl", vpre="vpre", pre="pre", pd_en="pd_en",
                lock="lock", late="late", order1="order1", order0="order0")
    return [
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
    ]


def run_startup(run, frequency, band, step):
    period = 1 / frequency
    vdd = run.settings["vdd"]
    release = START + RELEASE_PERIODS * period
    body = [*deck_body(period, band, release, vdd), *loop.analysis(STOP, step)]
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


def sweep_run(run, period, band, release, stop, step):
    """One start-up of fixed length released at release; its table's columns."""
    vectors = ["v(xdll.ph0)", "v(xdll.l8)", "v(pd_en)", "v(vctrl)"]
    body = [*deck_body(period, band, release, run.settings["vdd"]),
            loop.control("sweep.txt", vectors, stop, step)]
    deck = run.deck("sweep", f"* DLL released at {release * 1e12:.2f} ps, band {band}",
                    "\n".join(body), assemblies=("line", "dll"))
    run.simulate(deck)
    return measure.read_table(run.folder / "sweep.txt")


def enable_crossing(data, vdd):
    crossing = measure.crossings(data["time"], data["v(pd_en)"], vdd / 2)
    if crossing.size == 0:
        raise BenchError("pd_en never rises")
    return float(crossing[0])


def phase_sweep(folder, corner, overrides, frequency, band, step):
    """Start-ups with pd_en rising 0 to 20 ps ahead of one l8 edge.

    A first run finds the l8 edge after pd_en and the delay from the release to
    pd_en, and each later run moves the release to place pd_en ahead of that edge.
    """
    period = 1 / frequency
    base = Run(folder / "base", corner=corner, overrides=overrides)
    vdd = base.settings["vdd"]
    release = START + SWEEP_RELEASE_PERIODS * period
    data = sweep_run(base, period, band, release, release + period + 100e-12, step)
    enabled = enable_crossing(data, vdd)
    l8 = measure.crossings(data["time"], data["v(xdll.l8)"], vdd / 2)
    if not np.any(l8 > enabled):
        raise BenchError("no l8 edge after pd_en in the first run")
    target = float(l8[l8 > enabled][0])

    def one(ahead):
        run = Run(folder / f"ahead{round(ahead * 1e12)}", corner=corner, overrides=overrides)
        moved = release + target - enabled - ahead
        planned = target - ahead
        data = sweep_run(run, period, band, moved, planned + SWEEP_PERIODS * period + 30e-12, step)
        time = data["time"]
        on = enable_crossing(data, vdd)
        if on + SWEEP_PERIODS * period > time[-1]:
            raise BenchError(f"{run.folder.name}: pd_en rose {(on - planned) * 1e12:.1f} ps late")
        l8 = measure.crossings(time, data["v(xdll.l8)"], vdd / 2)
        ph0 = measure.crossings(time, data["v(xdll.ph0)"], vdd / 2)
        delays = edges.launch_delays(ph0, l8)
        # the edge that pd_en was placed against, which may fall a little before pd_en at 0 ps
        placed = float(l8[np.argmin(np.abs(l8 - target))])
        return {"ahead": placed - on,
                "delays": delays[ph0[:delays.size] > on - period],
                "vctrl": float(np.interp(on + SWEEP_PERIODS * period, time, data["v(vctrl)"]))}

    with ThreadPoolExecutor(max_workers=char_stage.worker_count()) as pool:
        return list(pool.map(one, AHEAD))


def wrong_way(results, vdd):
    """Starts whose vctrl has not fallen below vpre, which the first pairings of a short line must do."""
    return sum(result["vctrl"] >= VPRE * vdd for result in results)


def report_sweep(results, vdd):
    vpre = VPRE * vdd
    for result in results:
        rise = result["vctrl"] - vpre
        print(f"pd_en {result['ahead'] * 1e12:5.2f} ps ahead: vctrl {rise * 1e3:+6.1f} mV from vpre, "
              f"line delay by cycle (ps) {np.round(result['delays'] * 1e12, 1).tolist()}", file=sys.stderr)
    aheads = [result["ahead"] for result in results]
    report("phases", len(results))
    report("ahead_min_ps", min(aheads), 1e12)
    report("ahead_max_ps", max(aheads), 1e12)
    report("vctrl_rise_worst_v", max(result["vctrl"] for result in results) - vpre)
    report("wrong_way", wrong_way(results, vdd))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of the locked table (default tt outside signoff)")
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--phases", action="store_true", help="sweep pd_en's phase against l8 instead")
    parser.add_argument("--at", nargs="*", default=[], help="key=value overrides of the corner, outside signoff")
    parser.add_argument("--case", nargs=2, type=float, metavar=("GHZ", "BAND"),
                        help="reference and band in place of the corner's case, outside signoff")
    args = parser.parse_args()

    inside = "SIGNOFF_DIR" in os.environ and args.corner is None
    corner = None if inside else (args.corner or "tt")
    bench = "enable_phase" if args.phases else "startup"
    try:
        overrides = parse_overrides(args.at)
        tag = "".join(f"_{k}{v:g}" for k, v in overrides.items())
        if args.case:
            tag += f"_{args.case[0]:g}ghz_band{args.case[1]:g}"
        if inside and (overrides or args.case):
            raise BenchError("--at and --case are for runs outside signoff, with --corner")
        folder = Path(os.environ["SIGNOFF_DIR"] if inside else
                      args.folder or ROOT / "build" / bench / f"{corner}{tag}").resolve()
        run = Run(folder, corner=corner, overrides=overrides)
        name = run.settings["name"]
        if args.case:
            frequency, band = args.case[0] * 1e9, int(args.case[1])
        elif name in CASES:
            frequency, band = CASES[name]
        else:
            raise BenchError(f"no start-up case for corner {name!r}")
        if args.phases:
            results = phase_sweep(folder, corner, overrides, frequency, band, MAX_STEP)
        else:
            found = run_startup(run, frequency, band, MAX_STEP)
    except (BenchError, measure.MeasureError, edges.EdgeError) as error:
        fail(str(error))
    if args.phases:
        report("frequency_ghz", frequency, 1e-9)
        report("band", band)
        report_sweep(results, run.settings["vdd"])
        report_cpu()
        return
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
