#!/usr/bin/env python3
"""Own delay sigma of one far tap's phmux input branch, from seeded delvtrand draws.

Every seed gets its own copy of the branch (the tap's input inverter and its
tristates into both paths) on its own two buses and output drivers, all driven
by one far tap each, so 20 seeds run in one transient. The swap can't cancel a
branch that belongs to the phase, so its delay averaged over both paths is what
counts.

usage: python3 benches/muxsigma.py [--corner tt] [--at temp=-40 vdd=0.665 ...]
"""

import argparse
import math
import re
import zlib

import numpy as np

from measure import MeasureError, crossings, read_table
from ngspice import ROOT, BenchError, Run, _subckt_blocks, fail, parse_overrides, report, report_cpu

SIGMA_1FIN_V = 0.020
SEEDS = range(1, 21)
TAP = 1
PERIOD = 250e-12
EDGE_AT = 200e-12
# The second rising edge is measured, because the branch's pb and bus nodes must
# come back within the low half period, and a first edge from rest hides a slow reset.
MEASURED_EDGE = 2
STOP = EDGE_AT + (MEASURED_EDGE - 1) * PERIOD + 160e-12
STEP = 1e-12
# a low-threshold input can switch cka before the tap reaches vdd/2
LEAD = -40e-12
LAG = 150e-12


def draw(seed, name, nfin):
    """delvtrand in volts, from the seed and the device name only."""
    if nfin < 1:
        raise BenchError(f"{name}: nfin {nfin} is below one")
    generator = np.random.default_rng([seed, zlib.crc32(name.encode())])
    return SIGMA_1FIN_V / math.sqrt(nfin) * float(generator.standard_normal())


def branch_cell(netlist, seed, tap=TAP):
    """A subcircuit `muxbranch_s<seed>` (ports ph cka ckb vdd vss) cut from phmux.

    It keeps the tap's own branch with both paths enabled, the other seven taps'
    tristates held off as bus loads, both output drivers and the wire loads of
    the nets it keeps. Only the tap's own devices get a draw.
    """
    blocks = _subckt_blocks(netlist)
    if "phmux" not in blocks:
        raise BenchError("the netlist has no phmux")
    own = re.compile(rf"^n_(i{tap}[pn]|[ab]{tap}(p|pe|n|ne))$")
    other = re.compile(r"^n_([ab])(\d)(p|pe|n|ne)$")
    driver = re.compile(r"^n_d[ab][12][pn]$")
    kept, nets, found = [], set(), set()
    for line in blocks["phmux"].splitlines()[1:-1]:
        words = line.split()
        if not words or not words[0].lower().startswith("n_"):
            continue
        name = words[0]
        if own.match(name):
            fins = re.search(r"\bnfin=(\d+)", line)
            if not fins:
                raise BenchError(f"phmux {name} has no nfin")
            line = line.split("$")[0].rstrip() + f" delvtrand={draw(seed, name, int(fins.group(1))):.6f}"
            found.add(name)
        elif other.match(name) and other.match(name).group(2) != str(tap):
            pass
        elif not driver.match(name):
            continue
        kept.append(line.split("$")[0].rstrip())
        nets.update(words[1:4])
    if len(found) != 10:
        raise BenchError(f"phmux tap {tap} branch has {len(found)} of its 10 devices")
    static = {f"ph{tap}": "ph", "vss": "vss", "vdd": "vdd"}
    for j in range(1, 9):
        if j == tap:
            static.update({f"ena{j}": "vdd", f"enb{j}": "vdd", f"disa{j}": "vss", f"disb{j}": "vss"})
        else:
            static.update({f"ena{j}": "vss", f"enb{j}": "vss", f"disa{j}": "vdd", f"disb{j}": "vdd",
                           f"pb{j}": "vdd"})
    body = []
    for line in kept:
        words = line.split()
        words[1:5] = [static.get(w, w) for w in words[1:5]]
        body.append(" ".join(words))
    wires = sorted(n for n in nets if n not in static and n not in ("cka", "ckb"))
    body += [f"cw_{n} {n} 0 {{0.15f*wire*cfac}}" for n in wires]
    return "\n".join([f".subckt muxbranch_s{seed} ph cka ckb vdd vss", *body, f".ends muxbranch_s{seed}"])


def input_load_cell(netlist, tap=TAP):
    """A subcircuit `muxinput` (ports ph vdd vss) that loads a far tap as phmux does.

    It keeps the tap's input inverter and its four tristates, disabled onto
    grounded buses, so that pb carries the gates it drives. No device gets a draw.
    """
    blocks = _subckt_blocks(netlist)
    if "phmux" not in blocks:
        raise BenchError("the netlist has no phmux")
    own = re.compile(rf"^n_(i{tap}[pn]|[ab]{tap}(p|pe|n|ne))$")
    static = {f"ph{tap}": "ph", f"disa{tap}": "vdd", f"disb{tap}": "vdd",
              f"ena{tap}": "vss", f"enb{tap}": "vss", "busa": "vss", "busb": "vss"}
    body, nets = [], set()
    for line in blocks["phmux"].splitlines()[1:-1]:
        words = line.split("$")[0].split()
        if not words or not own.match(words[0]):
            continue
        words[1:5] = [static.get(w, w) for w in words[1:5]]
        nets.update(words[1:4])
        body.append(" ".join(words))
    if len(body) != 10:
        raise BenchError(f"phmux tap {tap} branch has {len(body)} of its 10 devices")
    body += [f"cw_{n} {n} 0 {{0.15f*wire*cfac}}" for n in sorted(nets - {"ph", "vdd", "vss"})]
    return "\n".join([".subckt muxinput ph vdd vss", *body, ".ends muxinput"])


def deck_body(netlist, vdd, seeds=SEEDS):
    spine = "spine_inv" if TAP % 2 else "spine"
    cells, lines = [], [f"vdd vdd 0 pwl(0 0 100p {vdd})",
                        f"vs src 0 pulse(0 {vdd} {EDGE_AT:.4g} 15p 15p {PERIOD / 2 - 15e-12:.4g} {PERIOD:.4g})"]
    for seed in seeds:
        cells.append(branch_cell(netlist, seed))
        lines += [
            f"n_s{seed}p g{seed} src vdd vdd pmos_rvt l=20n nfin=6",
            f"n_s{seed}n g{seed} src 0 0 nmos_rvt l=20n nfin=4",
            f"xsp{seed} g{seed} n{seed}a n{seed}b n{seed}c far{seed} vdd 0 {spine}",
            f"xbr{seed} far{seed} cka{seed} ckb{seed} vdd 0 muxbranch_s{seed}",
            f"n_la{seed}p la{seed} cka{seed} vdd vdd pmos_rvt l=20n nfin=11",
            f"n_la{seed}n la{seed} cka{seed} 0 0 nmos_rvt l=20n nfin=11",
            f"n_lb{seed}p lb{seed} ckb{seed} vdd vdd pmos_rvt l=20n nfin=11",
            f"n_lb{seed}n lb{seed} ckb{seed} 0 0 nmos_rvt l=20n nfin=11",
        ]
    probes = " ".join(f"v(far{s}) v(cka{s}) v(ckb{s})" for s in seeds)
    lines += [".option klu", ".control", f"tran {STEP / 2:.4g} {STOP:.4g} 0 {STEP:.4g} uic",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata muxsigma.txt {probes}", 'echo "analysis done"', ".endc"]
    return "\n".join(cells + [""] + lines)


def branch_delays(table, vdd, seeds=SEEDS):
    """Delay from each seed's far tap to its cka and ckb (rising), in s."""
    time = table["time"]
    delays = []
    for seed in seeds:
        row = []
        taps = crossings(time, table[f"v(far{seed})"], vdd / 2, "rise", order=3)
        taps = taps[taps > EDGE_AT]
        if taps.size < MEASURED_EDGE:
            raise MeasureError(f"seed {seed}: {taps.size} far-tap edges, {MEASURED_EDGE} expected")
        tap = taps[MEASURED_EDGE - 1]
        for path in ("cka", "ckb"):
            out = crossings(time, table[f"v({path}{seed})"], vdd / 2, "rise", order=3)
            out = out[out > tap + LEAD]
            if out.size == 0 or out[0] - tap > LAG:
                raise MeasureError(f"seed {seed}: no {path} edge near the tap's")
            row.append(out[0] - tap)
        delays.append(row)
    return np.array(delays)


def own_sigma(delays):
    """Sample sigma over seeds of the branch delay averaged over both paths."""
    delays = np.asarray(delays, float)
    if delays.ndim != 2 or delays.shape[1] != 2 or delays.shape[0] < 5:
        raise MeasureError("need both paths' delays for at least 5 seeds")
    if not np.all(np.isfinite(delays)):
        raise MeasureError("a branch delay is missing")
    return float(np.std(delays.mean(axis=1), ddof=1))


def measure(run):
    """Own branch sigma (s) and the mean path delay (s) of the tap at the run's corner."""
    vdd = run.settings["vdd"]
    netlist = run.netlist.read_text()
    deck = run.deck("muxsigma", "* phmux: own branch delay of one far tap over 20 seeds",
                    deck_body(netlist, vdd))
    run.simulate(deck)
    delays = branch_delays(read_table(run.folder / "muxsigma.txt"), vdd)
    return own_sigma(delays), float(delays.mean())


def main():
    parser = argparse.ArgumentParser(description="phmux branch sigma at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", nargs="*", default=[], help="key=value overrides")
    args = parser.parse_args()
    overrides = parse_overrides(args.at)
    tag = args.corner + "".join(f"_{k}{v:g}" for k, v in overrides.items())
    try:
        run = Run(ROOT / "build" / "muxsigma" / tag, corner=args.corner, overrides=overrides)
        sigma, delay = measure(run)
    except (BenchError, MeasureError) as error:
        fail(str(error))
    report("mux_sigma_ps", sigma * 1e12)
    report("mux_delay_ps", delay * 1e12)
    report_cpu()


if __name__ == "__main__":
    main()
