#!/usr/bin/env python3
"""Helper pulling by sampler kickback, with the sampling phase swept by the beat.

usage: python3 benches/pulling.py [--corner tt] [--temp 25] [--offset 0.05]
"""

import argparse
import math
import os

from calfe import PERIOD, helper_sources, set_helper
from measure import MeasureError, crossings, read_table
from ngspice import ROOT, BenchError, Run, fail, report, report_cpu
from helpernoise import HBUF_LOADS, free_period, start_lines
from ringnoise import pulling

OFFSET = 0.05

# The floating band plates settle for tens of ns after the ring starts (ss and
# 125 C: 146 ppm, convex), and a straight line between the idle windows lies
# above that curve. Short windows after a longer settle keep the line near it.
SETTLE = 6e-9
IDLE_WINDOW = 1.25e-9
CLOCK_START = SETTLE + IDLE_WINDOW
CLOCK_SETTLE = 0.5e-9
STEP = 1e-12
RELTOL = 1e-4
BEATS = 1.5


def clock_stop(epsilon):
    """End of the clocked part, a whole number of reference periods after CLOCK_START."""
    return CLOCK_START + math.ceil((CLOCK_SETTLE + BEATS / epsilon * PERIOD) / PERIOD) * PERIOD


def body(run, band, code, stop, clocks_off):
    """Helper, DAC, buffers and both samplers, clocked by far taps 8 and 1 between two idle windows.

    The taps rest low until CLOCK_START and again from clocks_off, so the
    samplers sit in precharge while the free-running frequency is taken
    before and after the beat, and run at 4 GHz between. Each sampler clock
    comes through two inverters sized as phmux's output driver, which is all
    of the mux that the sampler clock edge sees.

    The tap drivers take a sine, which they square up into the same edges at
    cka as a pulse gave. A pulse's corners are breakpoints, and each one
    restarts the integration at a point that slides along the helper cycle
    with the beat, which read as pulling. A second sine in series, started a
    whole number of periods later in opposite phase, cancels the first and
    stops the clocks with one breakpoint.
    """
    vdd = run.settings["vdd"]

    # div8 itself is left out to save time: its kickback is locked to the helper
    # and pulls no phase, so its input gates stand in for it
    sources = [line for line in helper_sources(vdd, band, code).splitlines()
               if not line.startswith(("xdiv", "cclk"))]
    lines = [*start_lines(run), *sources,
             *[line.replace("outd", "hdd") for line in HBUF_LOADS.splitlines() if "outd" in line], ""]
    lines.append("* far taps 8 and 1, T/8 apart, through tap drivers into a lane load")
    for name, k in (("a", 8), ("b", 1)):
        delay = CLOCK_START + k * PERIOD / 8 - PERIOD / 4
        lines += [
            f"vt{name} t{name} u{name} sin({vdd / 2:.5g} {vdd / 2:.5g} {1 / PERIOD:.6g} {delay:.6g} 0 90)",
            f"vu{name} u{name} 0 sin({vdd / 2:.5g} {-vdd / 2:.5g} {1 / PERIOD:.6g} "
            f"{delay + clocks_off - CLOCK_START:.6g} 0 90)",
            f"n_t{name}p far{name} t{name} vdd vdd pmos_rvt l=20n nfin=24",
            f"n_t{name}n far{name} t{name} 0 0 nmos_rvt l=20n nfin=16",
            f"cl{name} far{name} 0 {{30f*wire*cfac}}",
            f"n_m{name}1p drv{name} far{name} vdd vdd pmos_rvt l=20n nfin=6",
            f"n_m{name}1n drv{name} far{name} 0 0 nmos_rvt l=20n nfin=6",
            f"n_m{name}2p ck{name} drv{name} vdd vdd pmos_rvt l=20n nfin=12",
            f"n_m{name}2n ck{name} drv{name} 0 0 nmos_rvt l=20n nfin=12",
            f"cw_drv{name} drv{name} 0 {{0.15f*wire*cfac}}",
            f"cw_ck{name} ck{name} 0 {{1f*wire*cfac}}",
        ]
    lines += [
        "",
        "xsa cka hda beat_a vdd 0 sampler",
        "xsb ckb hdb beat_b vdd 0 sampler",
        "cba beat_a 0 {1f*cfac}",
        "cbb beat_b 0 {1f*cfac}",
        "cwa hda 0 {1f*wire*cfac}",
        "cwb hdb 0 {1f*wire*cfac}",
        "",
        f".option reltol={RELTOL:g} klu",
        ".control",
        f"tran 1p {stop:.5g} 0 {STEP:g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pull.txt v(hclk) v(cka)",
        'echo "analysis done"',
        ".endc",
    ]
    return "\n".join(lines)


def idle_frequency(edges, start, stop, where):
    """Free-running frequency from the helper edges between start and stop, and the window's centre."""
    idle = edges[(edges >= start) & (edges <= stop)]
    if idle.size < 5:
        raise MeasureError(f"the helper does not run {where}")
    return (idle.size - 1) / (idle[-1] - idle[0]), 0.5 * (idle[0] + idle[-1])


def measure(run, band, code, frequency):
    """Mean pull and swing over the beat in ppm, the helper's offset, free frequency and own drift.

    frequency is the helper's expected frequency at this band and code, which
    sets the run's length. The free-running frequency is taken in idle windows
    before and after the clocked beat, and the drift between them is taken out
    of the pull.
    """
    vdd = run.settings["vdd"]
    epsilon = frequency * PERIOD - 1
    if not 0.005 <= epsilon <= 0.08:
        raise BenchError(f"helper expected {epsilon * 1e6:.0f} ppm from the taps, outside 0.5 to 8 %")
    clocks_off = clock_stop(epsilon)
    stop = clocks_off + CLOCK_SETTLE + IDLE_WINDOW
    run.simulate(run.deck("pulling", "* pulling: samplers idle, clocked with the phase swept by the beat, idle again",
                          body(run, band, code, stop, clocks_off)))
    table = read_table(run.folder / "pull.txt")
    if table["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run ends at {table['time'][-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")
    edges = crossings(table["time"], table["v(hclk)"], vdd / 2, order=3)
    before, early = idle_frequency(edges, SETTLE, CLOCK_START, "before the samplers start")
    after, late = idle_frequency(edges, clocks_off + CLOCK_SETTLE, stop, "after the samplers stop")
    drift = (after - before) / (late - early)
    clocks = crossings(table["time"], table["v(cka)"], vdd / 2, order=3)
    clocks = clocks[(clocks >= CLOCK_START) & (clocks < clocks_off)]
    clocked = edges[(edges >= CLOCK_START + CLOCK_SETTLE) & (edges <= clocks_off)]
    mean, swing = pulling(clocked, clocks, before, drift=drift, at=early)
    return {"mean_ppm": mean, "swing_ppm": swing, "offset_ppm": (before * PERIOD - 1) * 1e6,
            "free_ghz": before / 1e9, "drift_ppm": (after / before - 1) * 1e6,
            "drift_ns": (late - early) * 1e9}


def settled_frequency(run, band, code):
    """Free-running helper frequency with its filters already settled."""
    return 1 / free_period(run, band, code, 2.5 * PERIOD)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--offset", type=float, default=OFFSET)
    args = parser.parse_args()
    inside = "SIGNOFF_DIR" in os.environ and args.corner is None
    corner = None if inside else args.corner or "tt"
    overrides = {} if args.temp is None else {"temp": args.temp}
    folder = None if inside else ROOT / "build" / "pulling" / (corner + "".join(
        f"_{k}{v:g}" for k, v in overrides.items()))
    run = Run(folder, corner=corner, overrides=overrides)
    try:
        band, code, frequency = set_helper(run, args.offset, settled_frequency)
        result = measure(run, band, code, frequency)
    except (BenchError, MeasureError) as error:
        fail(str(error))
    report("helper_band", band)
    report("helper_code", code)
    report("helper_offset_ppm", result["offset_ppm"])
    report("helper_drift_ppm", result["drift_ppm"])
    report("pull_ppm_mean", result["mean_ppm"])
    report("pull_ppm_beat", result["swing_ppm"])
    report_cpu()


if __name__ == "__main__":
    main()
