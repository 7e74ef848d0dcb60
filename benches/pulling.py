#!/usr/bin/env python3
"""Helper pulling by sampler kickback, with the sampling phase swept by the beat.

usage: python3 benches/pulling.py [--corner tt] [--temp 25] [--offset 0.05]
"""

import argparse
import os

from calfe import PERIOD, helper_sources, set_helper
from measure import MeasureError, crossings, read_table
from ngspice import ROOT, BenchError, Run, fail, report, report_cpu
from helpernoise import HBUF_LOADS, start_lines
from ringnoise import pulling

OFFSET = 0.05
SETTLE = 4e-9
IDLE_WINDOW = 2e-9
CLOCK_START = SETTLE + IDLE_WINDOW
CLOCK_SETTLE = 0.5e-9
STEP = 1e-12
RELTOL = 1e-4
BEATS = 1.5


def body(run, band, code, stop):
    """Helper, DAC, buffers and both samplers, clocked by far taps 8 and 1.

    The taps rest low until CLOCK_START, so the samplers sit in precharge while
    the free-running frequency is taken, and then run at 4 GHz. Each sampler
    clock comes through two inverters sized as phmux's output driver, which is
    all of the mux that the sampler clock edge sees.

    The tap drivers take a sine, which they square up into the same edges at
    cka as a pulse gave. A pulse's corners are breakpoints, and each one
    restarts the integration at a point that slides along the helper cycle
    with the beat, which read as pulling.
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
            f"vt{name} t{name} 0 sin({vdd / 2:.5g} {vdd / 2:.5g} {1 / PERIOD:.6g} {delay:.6g} 0 90)",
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


def measure(run, band, code, frequency):
    """Mean pull and swing over the beat in ppm, with the helper's offset and its free frequency.

    frequency is the helper's expected frequency at this band and code, which
    sets the run's length. The free-running frequency itself is taken from the
    idle part of the same run.
    """
    vdd = run.settings["vdd"]
    epsilon = frequency * PERIOD - 1
    if not 0.005 <= epsilon <= 0.08:
        raise BenchError(f"helper expected {epsilon * 1e6:.0f} ppm from the taps, outside 0.5 to 8 %")
    stop = CLOCK_START + CLOCK_SETTLE + BEATS / epsilon * PERIOD
    run.simulate(run.deck("pulling", "* pulling: samplers idle, then clocked with the phase swept by the beat",
                          body(run, band, code, stop)))
    table = read_table(run.folder / "pull.txt")
    edges = crossings(table["time"], table["v(hclk)"], vdd / 2, order=3)
    idle = edges[(edges >= SETTLE) & (edges <= CLOCK_START)]
    if idle.size < 5:
        raise MeasureError("the helper does not run before the samplers start")
    free = (idle.size - 1) / (idle[-1] - idle[0])
    clocks = crossings(table["time"], table["v(cka)"], vdd / 2, order=3)
    clocks = clocks[clocks >= CLOCK_START]
    mean, swing = pulling(edges[edges >= CLOCK_START + CLOCK_SETTLE], clocks, free)
    return {"mean_ppm": mean, "swing_ppm": swing, "offset_ppm": (free * PERIOD - 1) * 1e6,
            "free_ghz": free / 1e9}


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
        band, code, frequency = set_helper(run, args.offset)
        result = measure(run, band, code, frequency)
    except (BenchError, MeasureError) as error:
        fail(str(error))
    report("helper_band", band)
    report("helper_code", code)
    report("helper_offset_ppm", result["offset_ppm"])
    report("pull_ppm_mean", result["mean_ppm"])
    report("pull_ppm_beat", result["swing_ppm"])
    report_cpu()


if __name__ == "__main__":
    main()
