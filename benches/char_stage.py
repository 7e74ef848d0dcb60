#!/usr/bin/env python3
"""Stage delay, trim table, far-tap offsets and mismatch of the clocked line, for the phase-domain model.

usage: python3 benches/char_stage.py --out DIR [--corner tt] [--temp 25] [--workers 2]
Writes DIR/stage.json and DIR/snapshot.json. Under signoff the corner comes from the SIGNOFF_* environment.
"""

import argparse
import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import mismatch
from bands import edge_delays, far_spacings, far_taps, operating_point, stage_delay
from line import (GATE_FINS, POWER_RAMP, POWER_UP_EDGE, POWER_UP_SETTLE, SMALL_FINS, STAGES, WIRE, bias,
                  clocked, lanes_body, lanes_probes, level, loads, reference, thresholds)
from measure import MeasureError, crossings, read_table
from ngspice import ROOT, BenchError, Run, _joined, _subckt_blocks, cpu_seconds, fail, measured, report, report_cpu

# A 6-bit trim changes TRIM_BITS and the line's deck generator, nothing else here.
TRIM_BITS = 5
CODES = 1 << TRIM_BITS
TRIM_MID = CODES // 2
BITS = (CODES - 1).bit_length()

BANDS = (0, 1, 2, 3)
FRACTIONS = np.linspace(0.10, 0.90, 11)
PERIOD_4GHZ = 250e-12
STEP = "2p"
ORDER = 3

# Eight codes for the chains at the vwin thresholds: both ends, mid-scale and
# evenly between, so that any code count keeps the same spread.
EIGHT = (*range(0, CODES - CODES // 8, CODES // 8), CODES - 1)

# Both step at 2 ps. The chain of band 0 at the low threshold gave the same
# delays at 1 ps within 0.005 ps (tt), and ran at 2 ps at ss and ff, where the
# older chain with a second latched stage had stopped on "Timestep too small".
WALK_STEP = "2p"
CHAIN_STEP = "2p"

# The chain is refbuf, stages 1 to 3 and a fourth stage as the load of the third,
# each tap loaded as in the line. Stage 3 takes the codes through its trim latch,
# and stages 1 and 2 sit at mid-scale.
CHAIN = 3
MEASURED = 3

# The walk starts each vctrl step from its own operating point, because rbias
# had not settled 150 ps after a step (nb 6.5 mV high at ff). WALK_STOP only
# bounds a stuck chain.
WALK_EDGE = 10e-12
WALK_STOP = 1.5e-9

# A chain stage sees an edge every four stage delays, as in lock, and never a
# shorter half period than at 4.8 GHz, because the trim latch passes a code about
# 47 ps after the stage output falls. Each code goes on d in the middle of the
# stage's high phase, so the latch opens at the falling edge and the trim has a
# whole low phase to settle. The driver and refbuf are taken as 2.5 stage delays.
HALF = 4
SHORTEST_HALF = 4 * 26.0e-12
REFBUF_STAGES = 2.5
CHAIN_WARM = 2
FIRST_EDGE = 20e-12

# Clocked lanes runs. A run from a line at rest needs four periods before its
# spacings hold within 0.05 ps, so the nominal run clocks WARM periods and then
# writes every node as the snapshot that seed and replay runs start from. From
# the snapshot one period was enough: the nominal line's spacings came within
# 0.04 ps of the snapshot run's own, and seed 1's within 0.05 ps of a run of four
# periods from rest (tt, band 0 at 0.1865 V).
WARM = 4
SNAPSHOT_WARM = 1
LANES_FIRST = 30e-12

# The trim deck runs from power-up, the bias settles, and then every stage takes a
# new code each period: stage k holds code (j + 4k) mod CODES in period j.
TRIM_WARM = 4
TRIM_STRIDE = 4

# ph0 trails the reference source's falling edge by about this many stage delays
# in lock (driver, refbuf and half the source edge).
PH0_STAGES = 1.5


def worker_count(requested=None):
    """Parallel ngspice runs: the flag, else BRUME_WORKERS, else 4 (the bench's share under signoff)."""
    value = requested if requested is not None else os.environ.get("BRUME_WORKERS", "4")
    try:
        count = int(value)
    except ValueError:
        raise BenchError(f"worker count {value!r} is not a number") from None
    if not 1 <= count <= 4:
        raise BenchError(f"worker count {count} is outside 1 to 4")
    return count


def bits_of(code):
    return [code >> bit & 1 for bit in range(BITS - 1, -1, -1)]


def mid_ports():
    """Trim inputs of a stage tied at mid-scale, MSB first."""
    return " ".join("vdd" if bit else "0" for bit in bits_of(TRIM_MID))


# --- static trims --------------------------------------------------------------

def static_trimsync():
    """A trimsync with its latches replaced by two inverters a bit, for decks whose codes never change.

    The clock buffer stays, so the tap sees the same input and the same devices
    take the same delvtrand draws. q follows d as in an open latch.
    """
    ports = ["ck", *(f"d{b}" for b in range(BITS - 1, -1, -1)), *(f"q{b}" for b in range(BITS - 1, -1, -1)),
             *(f"qb{b}" for b in range(BITS - 1, -1, -1)), "vdd", "vss"]
    lines = [f".subckt trimsync_static {' '.join(ports)}",
             "n_k1p ckb ck vdd vdd pmos_rvt l=20n nfin=1", "n_k1n ckb ck vss vss nmos_rvt l=20n nfin=1",
             "n_k2p ckd ckb vdd vdd pmos_rvt l=20n nfin=1", "n_k2n ckd ckb vss vss nmos_rvt l=20n nfin=1"]
    for b in range(BITS - 1, -1, -1):
        lines += [f"n_i{b}p qb{b} d{b} vdd vdd pmos_rvt l=20n nfin=1", f"n_i{b}n qb{b} d{b} vss vss nmos_rvt l=20n nfin=1",
                  f"n_o{b}p q{b} qb{b} vdd vdd pmos_rvt l=20n nfin=1", f"n_o{b}n q{b} qb{b} vss vss nmos_rvt l=20n nfin=1"]
    lines += ["cw_ckb ckb 0 {0.15f*wire*cfac}", "cw_ckd ckd 0 {0.15f*wire*cfac}", ".ends trimsync_static"]
    return "\n".join(lines)


def static_line(text):
    """The line subcircuit with every trimsync instance on trimsync_static, and that subcircuit."""
    blocks = _subckt_blocks(text)
    if "line" not in blocks:
        raise BenchError("the line netlist has no subcircuit line")
    body, count = [], 0
    for row in blocks["line"].splitlines():
        words = row.split()
        if words and words[0][0] in "xX" and words[-1] == "trimsync":
            row = " ".join(words[:-1] + ["trimsync_static"])
            count += 1
        body.append(row)
    if count != STAGES:
        raise BenchError(f"the line holds {count} trimsync instances, not {STAGES}")
    return "\n".join(body) + "\n\n" + static_trimsync() + "\n"


def line_text():
    return (ROOT / "spice" / "line.sp").read_text()


# --- vctrl walk ------------------------------------------------------------------

def chain_lines(run, vdd, source, band, vctrl, trims):
    """The stage chain. trims maps each bit of stage MEASURED to the source node of its trim input."""
    # KLU lost the operating point of band 2 at the low threshold (tt), the default solver found it
    lines = [
        ".option noopiter",
        "vdd vdd 0 {vdd}",
        reference(run, source),
        bias(vctrl),
        f"vb1 b1in 0 {0 if band & 2 else vdd:g}",
        f"vb0 b0in 0 {0 if band & 1 else vdd:g}",
        level("band1", "b1in"),
        level("band0", "b0in"),
    ]
    static = {"0": "dset", "vdd": "dclear"}
    lines += [level(net, source) for source, net in static.items() if source in trims.values()]
    for k in range(1, CHAIN + 1):
        driver = "ph0" if k == 1 else f"l{k - 1}"
        lines.append(WIRE.format(net=f"l{k}"))
        if k != MEASURED:
            # mid trim tied off, and the trim latch's clock input as one more fin of load
            lines += [f"xs{k} {driver} l{k} nb pb band1 band0 {mid_ports()} vdd 0 stage",
                      loads(f"g{k}", f"l{k}", GATE_FINS + 5 * SMALL_FINS)]
            continue
        lines.append(loads(f"g{k}", f"l{k}", GATE_FINS + 4 * SMALL_FINS))
        order = range(BITS - 1, -1, -1)
        q = " ".join(f"q{k}_{bit}" for bit in order)
        qb = " ".join(f"qb{k}_{bit}" for bit in order)
        d = [static.get(trims[bit], f"d{k}_{bit}") for bit in order]
        lines += [f"xs{k} {driver} l{k} nb pb band1 band0 {q} vdd 0 stage",
                  f"xt{k} l{k} {' '.join(d)} {q} {qb} vdd 0 trimsync"]
        lines += [level(net, trims[bit]) for net, bit in zip(d, order) if net not in static.values()]

    # The one-fin load on l4 stopped the walk at 2 ps on "Timestep too small" with
    # nothing else on its output. Its wire moved no delay by more than 0.002 ps.
    lines += [f"xs{CHAIN + 1} l{CHAIN} l{CHAIN + 1} nb pb band1 band0 {mid_ports()} vdd 0 stage",
              loads("end", f"l{CHAIN + 1}", SMALL_FINS), WIRE.format(net=f"l{CHAIN + 1}"), WIRE.format(net="end")]
    return lines


def static_trims(code):
    """Trim inputs held at one code: the inverter of a set bit has its input at 0."""
    return {bit: "0" if code >> bit & 1 else "vdd" for bit in range(BITS)}


def latch_hold(code, vdd):
    """Hold the chain's latch near its code during the operating point, 10 % inside the rails."""
    levels = [0.9 * vdd if code >> bit & 1 else 0.1 * vdd for bit in range(BITS)]
    return [".ic " + " ".join(f"v(xt{MEASURED}.m{bit})={levels[bit]:.4g}" for bit in range(BITS - 1, -1, -1))]


def pwl(points):
    return "pwl(" + " ".join(points) + ")"


def walk_deck(run, vdd, band, steps):
    """One transient a vctrl step, each from its own operating point, every trim at mid-scale.

    Even steps send a rising ph0 edge down the chain and odd steps a falling one,
    and each transient stops once l3 has passed the crossing.
    """
    high, low = f"{vdd:g}", "0"
    lines = chain_lines(run, vdd, pwl(["0", high]), band, steps[0], static_trims(TRIM_MID))
    lines += latch_hold(TRIM_MID, vdd)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, value in enumerate(steps):
        before, after = (high, low) if index % 2 == 0 else (low, high)
        stop = f"v(l3) < {0.2 * vdd:.4f}" if index % 2 == 0 else f"v(l3) > {0.8 * vdd:.4f}"
        lines += [f"alter @vc[dc] = {value:.5f}",
                  f"alter @vref[pwl] = [ 0 {before} {WALK_EDGE:g} {before} {WALK_EDGE + 15e-12:g} {after} ]",
                  "delete all", f"stop when {stop}",
                  f"tran {WALK_STEP} {WALK_STOP * 1e12:.0f}p",
                  f"wrdata walk{band}_{index}.txt v(l1) v(l3)"]
    lines += ['echo "analysis done"', ".endc"]
    return "\n".join(lines)


def walk(run, vdd, band, steps):
    """Mean delay of stages 2 and 3 at each vctrl step after one edge through a quiet chain, in ps."""
    run.simulate(run.deck(f"walk{band}", "* stage delay against vctrl", walk_deck(run, vdd, band, steps)))
    found = []
    for index in range(len(steps)):
        table = read_table(run.folder / f"walk{band}_{index}.txt")
        first, third = table["v(l1)"], table["v(l3)"]
        if index % 2 == 0:
            first, third = vdd - first, vdd - third
        found.append(stage_delay(table["time"], first, third, vdd / 2, 2, ORDER) * 1e12)
    return found


# --- clocked chain at eight codes ----------------------------------------------

def chain_deck(run, vdd, band, vctrl, delay, name):
    """Stage 3 clocked through EIGHT, one code a period after CHAIN_WARM periods at mid-scale."""
    half = max(HALF * delay, SHORTEST_HALF)
    edges = FIRST_EDGE + half * np.arange(2 * (CHAIN_WARM + len(EIGHT)) + 1)
    ref = ["0", f"{vdd:g}"]
    for index, edge in enumerate(edges):
        high = index % 2 == 0
        ref += [f"{edge * 1e12:.2f}p", f"{vdd if high else 0:g}", f"{edge * 1e12 + 15:.2f}p", f"{0 if high else vdd:g}"]

    # period j runs from edge 2j-1 (ph0 falls, stage 3 rises) to edge 2j
    changes = [edges[2 * (CHAIN_WARM + index) - 1] + (MEASURED + REFBUF_STAGES) * delay + half / 2
               for index in range(len(EIGHT))]
    trims, sources = {}, []
    for bit in range(BITS):
        points = ["0", f"{0 if TRIM_MID >> bit & 1 else vdd:g}"]
        for code, moment in zip(EIGHT, changes):
            points += [f"{moment * 1e12:.2f}p", points[-1], f"{moment * 1e12 + 10:.2f}p", f"{0 if code >> bit & 1 else vdd:g}"]
        sources.append(f"vd{bit} d{MEASURED}_{bit}in 0 {pwl(points)}")
        trims[bit] = f"d{MEASURED}_{bit}in"
    stop = edges[-1] + (CHAIN + 2 + REFBUF_STAGES) * delay
    probes = " ".join([f"v(l{MEASURED - 1})", f"v(l{MEASURED})"]
                      + [f"v(q{MEASURED}_{bit})" for bit in range(BITS - 1, -1, -1)])
    lines = chain_lines(run, vdd, pwl(ref), band, vctrl, trims) + sources + latch_hold(TRIM_MID, vdd)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {CHAIN_STEP} {stop * 1e12:.0f}p",
              f"wrdata {name}.txt {probes}", 'echo "analysis done"', ".endc"]
    return "\n".join(lines), edges


def chain_codes(run, vdd, band, vctrl, delay, name):
    """Rise and fall delay of stage 3 at each of EIGHT, in ps: {edge: [len(EIGHT)]}."""
    body, edges = chain_deck(run, vdd, band, vctrl, delay, name)
    run.simulate(run.deck(name, "* trim codes on a clocked chain", body))
    table = read_table(run.folder / f"{name}.txt")
    rises = edges[2 * CHAIN_WARM + 1::2][:len(EIGHT)]
    falls = edges[2 * CHAIN_WARM + 2::2][:len(EIGHT)]
    before, after = table[f"v(l{MEASURED - 1})"], table[f"v(l{MEASURED})"]
    found = {}
    for edge, moments in (("rise", rises), ("fall", falls)):
        found[edge] = edge_delays(table["time"], before, after, vdd / 2, moments, edge, ORDER) * 1e12
        held = held_codes(table, MEASURED, after, before, vdd, moments, edge)
        if held != list(EIGHT):
            raise BenchError(f"{name}: stage {MEASURED} held codes {held} on its {edge} edges, not {list(EIGHT)}")
    return found


def held_codes(table, k, after, before, vdd, moments, edge):
    """The code in stage k's latch at the input edge of each output edge after the given moments.

    The latch opens as the output falls and may pass the next code before the
    output reaches vdd/2, so the code is read where the input edge crosses.
    """
    outputs = crossings(table["time"], after, vdd / 2, edge)
    inputs = crossings(table["time"], before, vdd / 2, "fall" if edge == "rise" else "rise")
    codes = []
    for moment in moments:
        later = outputs[outputs > moment]
        if later.size == 0:
            raise MeasureError(f"stage {k} has no {edge} edge after {moment * 1e12:.1f} ps")
        index = np.searchsorted(table["time"], inputs[inputs < later[0]][-1])
        codes.append(sum(1 << bit for bit in range(BITS) if table[f"v(q{k}_{bit})"][index] > vdd / 2))
    return codes


# --- clocked lanes -------------------------------------------------------------

def lanes_lines(run, band, vctrl, codes, start, first, static=True):
    """Head, instances and tail of the line with its lanes; static trims run on trimsync_static."""
    vdd = run.settings["vdd"]
    head, instances, tail = lanes_body(run, band, vctrl, codes, PERIOD_4GHZ, vdd, start, first)
    text = static_line(line_text()) if static else ""
    return head, instances, tail, text


def library(run, static=True):
    """A mismatch library over the cell netlist and the line as the deck uses it."""
    text = Path(run.netlist).read_text() + (static_line(line_text()) if static else line_text())
    blocks = mismatch.EDGE_BLOCKS + (("trimsync_static",) if static else ())
    return mismatch.Library(text, blocks)


def measure_window(first, warm):
    """Start of the measured rising ph0 edge, and the stop time that leaves both edges at every far tap."""
    cycle = first + warm * PERIOD_4GHZ
    return cycle, cycle + PERIOD_4GHZ / 2 + 1.25 * (PERIOD_4GHZ + PERIOD_4GHZ / STAGES) + 80e-12


def edge_pair(table, vdd, cycle):
    """ph0, line taps and far taps of the rising ph0 edge after cycle and the falling one after it."""
    return {edge: far_taps(table, STAGES, vdd / 2, edge, cycle if edge == "rise" else cycle + PERIOD_4GHZ / 4)
            for edge in ("rise", "fall")}


def ic_lines(path):
    """.ic lines for every circuit node from the last row of a `wrdata all` file."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 3 or len(rows[0]) != len(rows[-1]):
        raise BenchError(f"{Path(path).name}: no whole state was written")
    found = []
    for column, value in zip(rows[0], rows[-1]):
        node = column[2:-1] if column.startswith("v(") else column
        # device-internal nodes, branch currents and the time column take no .ic
        if "#" in node or node.startswith("n.") or "(" in node or node == "time":
            continue
        found.append(f".ic v({node})={float(value):.6g}")
    if len(found) < 100:
        raise BenchError(f"{Path(path).name}: only {len(found)} node voltages")
    return found


def power_up(run, name, band, vctrl):
    """The static-trim line with its lanes after power-up at mid-scale, as .ic lines.

    The line with its gates and spines finds no operating point of its own, so
    the supply ramps from zero with uic and ph0 pulses once to write the gates.
    """
    head, instances, tail, text = lanes_lines(run, band, vctrl, [TRIM_MID] * STAGES, None, POWER_UP_EDGE)
    stop = POWER_UP_EDGE + POWER_UP_SETTLE
    body = "\n".join([text] + head + instances + tail
                     + [".control", "set wr_vecnames", f"tran {STEP} {stop * 1e12:.0f}p uic",
                        f"wrdata {name}.txt all", 'echo "analysis done"', ".endc"])
    run.simulate(run.deck(name, "* power-up of the line with its lanes", body))
    return ic_lines(run.folder / f"{name}.txt")


def snapshot(run, name, band, vctrl):
    """Nominal line clocked WARM periods from power-up: its edge pair and the state to start later runs from.

    The state is taken a quarter period before a falling edge of the reference
    source, so a run that starts from it with its first source edge a quarter
    period in goes on clocking in step.
    """
    vdd = run.settings["vdd"]
    rest = power_up(run, f"{name}_power_up", band, vctrl)
    head, instances, tail, text = lanes_lines(run, band, vctrl, [TRIM_MID] * STAGES, rest, LANES_FIRST)
    cycle, _ = measure_window(LANES_FIRST, WARM)
    stop = LANES_FIRST + (WARM + 3) * PERIOD_4GHZ - PERIOD_4GHZ / 4
    body = "\n".join([text] + head + instances + tail
                     + [".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP} {stop * 1e12:.0f}p",
                        f"wrdata {name}.txt {lanes_probes()}", f"wrdata {name}_state.txt all",
                        'echo "analysis done"', ".endc"])
    run.simulate(run.deck(name, "* line with its lanes clocked at 4 GHz", body))
    table = read_table(run.folder / f"{name}.txt")
    return edge_pair(table, vdd, cycle), ic_lines(run.folder / f"{name}_state.txt")


def from_snapshot(start, codes, bias_nodes, vdd):
    """Snapshot .ic lines with the static trim levels and bias of one run written over them."""
    values = dict(bias_nodes)
    for k, code in enumerate(codes, start=1):
        for bit in range(BITS):
            high = code >> bit & 1
            values[f"xline.q{k}_{bit}"] = vdd if high else 0.0
            values[f"xline.qb{k}_{bit}"] = 0.0 if high else vdd
    lines, seen = [], set()
    for line in start:
        node = line[len(".ic v("):line.index(")")]
        if node in values:
            line = f".ic v({node})={values[node]:.6g}"
            seen.add(node)
        lines.append(line)
    missing = sorted(set(values) - seen)
    if missing:
        raise BenchError(f"the snapshot has no node {', '.join(missing[:4])}")
    return lines


def clocked_run(run, name, band, vctrl, codes, start, draws=None, seed=None, warm=SNAPSHOT_WARM, falling=True):
    """A static-trim line with its lanes from the snapshot: the edge pair after warm periods.

    Without falling the run measures the rising edge alone and stops half a
    period sooner, with the same margin after the last far tap.
    """
    vdd = run.settings["vdd"]
    first = PERIOD_4GHZ / 4
    head, instances, tail, text = lanes_lines(run, band, vctrl, codes, start, first)
    copies, title = "", "* line with its lanes from the clocked snapshot"
    if draws is not None:
        instances, copies = draws.apply(instances, seed)
        title = (f"* seed {seed}: delvtrand on every stage, trimsync, gate and spine device, sigma "
                 f"{mismatch.SIGMA_1FIN_V * 1e3:g} mV/sqrt(nfin)")
    cycle, stop = measure_window(first, warm)
    if not falling:
        stop -= PERIOD_4GHZ / 2
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP} {stop * 1e12:.0f}p",
               f"wrdata {name}.txt {lanes_probes()}", 'echo "analysis done"', ".endc"]
    run.simulate(run.deck(name, title, "\n".join([text] + head + [copies] + instances + tail + control)))
    table = read_table(run.folder / f"{name}.txt")
    if not falling:
        return {"rise": far_taps(table, STAGES, vdd / 2, "rise", cycle)}
    return edge_pair(table, vdd, cycle)


def bias_point(run, vctrl, name):
    """rbias node voltages at one vctrl, from its own operating point (it draws no DC from the line)."""
    nodes = ("nb", "pb", *(f"xbias.{node}" for node in rbias_nodes()))
    body = "\n".join(["vdd vdd 0 {vdd}", f"vc vctrl 0 {vctrl:.6f}", "xbias vctrl nb pb vdd 0 rbias",
                      ".control", "op", "print " + " ".join(f"v({node})" for node in nodes),
                      'echo "analysis done"', ".endc"])
    log = run.simulate(run.deck(name, "* rbias operating point", body))
    return {"vctrl": vctrl} | {node: measured(log, f"v({node})") for node in nodes}


def rbias_nodes():
    """Internal nets of rbias, from its subcircuit."""
    text = (ROOT / "spice" / "rbias.sp").read_text()
    ports = set(_joined(text).split(".subckt", 1)[1].split("\n", 1)[0].split()[1:])
    nets = set()
    for line in _joined(text).splitlines():
        words = line.split()
        if words and words[0][0] in "nNcCrR":
            nets.update(word for word in words[1:5] if "=" not in word and not word.startswith("{"))
    return sorted(net for net in nets - ports - {"0"} if not re.match(r"^[np]mos", net))


# --- trim deck -----------------------------------------------------------------

def trim_schedule(period_index, k):
    return (period_index + TRIM_STRIDE * k) % CODES


def trim_deck(run, band, vctrl, delay):
    """The line with its lanes from power-up, then every stage through every code at 4 GHz.

    Returns the deck body and the time of the first measured period's rising ph0 edge.
    """
    vdd = run.settings["vdd"]
    period, half = PERIOD_4GHZ, PERIOD_4GHZ / 2
    clock = POWER_UP_EDGE + POWER_UP_SETTLE
    periods = TRIM_WARM + CODES + 2
    times = [0.0, POWER_RAMP, POWER_UP_EDGE, POWER_UP_EDGE + 15e-12, POWER_UP_EDGE + half,
             POWER_UP_EDGE + half + 15e-12]
    values = [0, vdd, vdd, 0, 0, vdd]
    for j in range(periods):
        edge = clock + j * period
        times += [edge, edge + 15e-12, edge + half, edge + half + 15e-12]
        values += [vdd, 0, 0, vdd]
    source = pwl([f"{t * 1e12:.2f}p {v:g}" for t, v in zip(times, values)])

    # Stage k's output falls PH0_STAGES + k stage delays after the source falls when
    # k is odd and half a period later when k is even. Its next code goes on d a
    # quarter period before that fall, in the middle of the high phase.
    lines, sources, dnets = [], [], []
    for k in range(1, STAGES + 1):
        fall = (PH0_STAGES + k) * delay + (0 if k % 2 else half)
        for bit in range(BITS - 1, -1, -1):
            first_code = trim_schedule(-TRIM_WARM, k)
            points = [f"0 {0 if first_code >> bit & 1 else vdd:g}"]
            for j in range(-TRIM_WARM + 1, CODES + 1):
                moment = clock + (j + TRIM_WARM - 1) * period + fall - period / 4
                code = trim_schedule(j, k)
                points += [f"{moment * 1e12:.2f}p {points[-1].split()[1]}",
                           f"{moment * 1e12 + 10:.2f}p {0 if code >> bit & 1 else vdd:g}"]
            sources.append(f"vd{k}_{bit} s{k}_{bit} 0 {pwl(points)}")
            lines.append(level(f"d{k}_{bit}", f"s{k}_{bit}"))
            dnets.append(f"d{k}_{bit}")

    head, instances, tail = lanes_body(run, band, vctrl, [TRIM_MID] * STAGES, period, vdd, None, POWER_UP_EDGE)
    head = [re.sub(r"^vref src 0 .*$", f"vref src 0 {source}", line, flags=re.M) for line in head
            if "dset" not in line]
    taps = " ".join(f"l{k}" for k in range(1, STAGES + 1))
    instances[0] = f"xline ph0 {taps} nb pb band1 band0 {' '.join(dnets)} vdd 0 line"
    probes = lanes_probes() + " " + " ".join(f"v(xline.q{k}_{bit})" for k in range(1, STAGES + 1)
                                             for bit in range(BITS))
    stop = clock + periods * period + 100e-12
    body = "\n".join(head + sources + lines + instances + tail
                     + [".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP} {stop * 1e12:.0f}p uic",
                        f"wrdata trim.txt {probes}", 'echo "analysis done"', ".endc"])
    return body, clock + TRIM_WARM * period


def trim_table(run, band, vctrl, delay):
    """Every stage at every code at the lock point, in ps: {edge: [stage][code]}, and far-tap lane delays."""
    vdd = run.settings["vdd"]
    body, start = trim_deck(run, band, vctrl, delay)
    run.simulate(run.deck("trim", "* every trim code on the clocked line with its lanes", body, assemblies=("line",)))
    table = read_table(run.folder / "trim.txt")
    names = ["v(ph0)"] + [f"v(l{k})" for k in range(1, STAGES + 1)]
    delays = {edge: np.full((STAGES, CODES), np.nan) for edge in ("rise", "fall")}
    lanes = {edge: np.full((STAGES, CODES), np.nan) for edge in ("rise", "fall")}
    for k in range(1, STAGES + 1):
        before, after = table[names[k - 1]], table[names[k]]
        for edge in ("rise", "fall"):
            # the first output edge of that direction whose input edge comes after start
            inputs = crossings(table["time"], before, vdd / 2, "fall" if edge == "rise" else "rise", ORDER)
            outputs = crossings(table["time"], after, vdd / 2, edge, ORDER)
            far = crossings(table["time"], table[f"v(tap{k}_4)"], vdd / 2, edge if k % 2 == 0 else
                            ("fall" if edge == "rise" else "rise"), ORDER)
            moments = inputs[inputs > start][:CODES] - 1e-12
            if moments.size != CODES:
                raise BenchError(f"trim deck: stage {k} has {moments.size} {edge} edges for {CODES} codes")
            found = edge_delays(table["time"], before, after, vdd / 2, moments, edge, ORDER)
            held = held_codes({"time": table["time"], **{f"v(q{k}_{b})": table[f"v(xline.q{k}_{b})"]
                                                         for b in range(BITS)}},
                              k, after, before, vdd, moments, edge)
            if sorted(held) != list(range(CODES)):
                raise BenchError(f"trim deck: stage {k} held codes {held} on its {edge} edges, not each code once")
            for code, value, moment in zip(held, found, moments):
                delays[edge][k - 1, code] = value * 1e12
                output = outputs[outputs > moment][0]
                lanes[edge][k - 1, code] = (far[far > output][0] - output) * 1e12
    return delays, lanes


# --- tables for the model ------------------------------------------------------

def bit_fit(rows):
    """Rows [stage][code] fitted by an offset and one weight a trim bit, and the residuals.

    In the every-code deck both neighbours change code each period, and a single
    entry moves by up to a few tenths of a ps with them. The trim itself is a
    binary cap bank, so its own code dependence is an offset plus one weight a bit.
    """
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] != CODES or not np.all(np.isfinite(rows)):
        raise BenchError(f"bit_fit needs finite rows of {CODES} codes")
    codes = np.arange(CODES)
    design = np.column_stack([np.ones(CODES)] + [codes >> bit & 1 for bit in range(BITS)]).astype(float)
    weights, *_ = np.linalg.lstsq(design, rows.T, rcond=None)
    fitted = (design @ weights).T
    return fitted, rows - fitted


def line_shape(nominal):
    """Each stage's delay over the mean of both edges, by the edge of ph0, from the whole line."""
    shape, spacings = {}, {}
    for edge, (ph0, line, _) in nominal.items():
        spacings[edge] = np.diff(np.concatenate([[ph0], line]))
        if spacings[edge].size != STAGES or np.any(spacings[edge] <= 0):
            raise BenchError(f"the nominal line's {edge} edges do not follow each other down the line")
    mean = np.mean([spacings["rise"], spacings["fall"]])
    return {edge: values / mean for edge, values in spacings.items()}


def stage_rows(shape, edge):
    """Shape by the stage's own output edge: an odd stage falls on a rising ph0."""
    other = {"rise": "fall", "fall": "rise"}
    return np.array([shape[edge if k % 2 == 0 else other[edge]][k - 1] for k in range(1, STAGES + 1)])


def code_gain(chain, table):
    """How far the chain's code dependence at one point scales the lock point's, for each edge.

    chain holds the chain stage's delays at EIGHT and table each line stage's
    at every code. Both are taken relative to their own mid-scale delay and
    fitted by least squares on the eight codes.
    """
    gains = {}
    for edge in ("rise", "fall"):
        measured = np.asarray(chain[edge], float)
        line = np.asarray(table[edge], float)
        if measured.shape != (len(EIGHT),) or line.shape != (STAGES, CODES):
            raise BenchError("code_gain needs the eight chain codes and a whole line table")
        mid = EIGHT.index(TRIM_MID)
        ours = measured / measured[mid] - 1
        theirs = (line / line[:, [TRIM_MID]] - 1).mean(axis=0)[list(EIGHT)]
        if not np.any(theirs):
            raise BenchError("the lock point's trim table does not move with the code")
        gains[edge] = float(np.dot(ours, theirs) / np.dot(theirs, theirs))
    return gains


def model_rows(level, shape, table, gains):
    """[stage][code] rows of one band and threshold: the line's shape at level, with the code dependence scaled."""
    rows = {}
    for edge in ("rise", "fall"):
        line = np.asarray(table[edge], float)
        relative = line / line[:, [TRIM_MID]] - 1
        rows[edge] = level * stage_rows(shape, edge)[:, None] * (1 + gains[edge] * relative)
    return rows


def step_and_reach(rows):
    """Largest single step (ps) and the least reach below and above mid-scale of any stage and edge."""
    table = np.concatenate([np.asarray(rows[edge], float) for edge in ("rise", "fall")])
    steps = np.abs(np.diff(table, axis=1))
    middle = table[:, TRIM_MID]
    down = middle - table[:, :TRIM_MID + 1].min(axis=1)
    up = table[:, TRIM_MID:].max(axis=1) - middle
    return float(steps.max()), float(down.min()), float(up.min())


def corrected(walked, sweep_v, low, high, ratios):
    """Walk curve scaled by the clocked chain's ratio at each threshold, linear between them and held outside."""
    share = np.clip((sweep_v - low) / (high - low), 0, 1)
    return np.asarray(walked, float) * (ratios[0] + share * (ratios[1] - ratios[0]))


def factor_point(curve, sweep_v, low, high):
    """A band's 4 GHz point on a delay curve, held between the vwin thresholds."""
    target = PERIOD_4GHZ * 1e12 / STAGES
    try:
        vctrl, _ = operating_point(sweep_v, curve, target)
    except MeasureError:
        # a higher vctrl is a shorter delay
        vctrl = high if float(np.min(curve)) > target else low
    return float(np.clip(vctrl, low, high))


def lock_point(curves, sweep_v, low, high, exclude=()):
    """The fastest band whose 4 GHz vctrl lies between the vwin thresholds, and that vctrl."""
    target = PERIOD_4GHZ * 1e12 / STAGES
    for band in BANDS:
        if band in exclude:
            continue
        try:
            vctrl, _ = operating_point(sweep_v, curves[band], target)
        except MeasureError:
            continue
        if low <= vctrl <= high:
            return band, vctrl
    raise BenchError("no band reaches 4 GHz between the vwin thresholds")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args()
    inside = "SIGNOFF_DIR" in os.environ
    corner = None if inside and args.corner is None else (args.corner or "tt")
    overrides = {} if args.temp is None else {"temp": args.temp}
    out = Path(args.out).resolve()
    base = out / "char_stage"
    spent, mark = {}, cpu_seconds()

    def lap(part):
        nonlocal mark
        now = cpu_seconds()
        spent[part] = now - mark
        mark = now

    try:
        workers = worker_count(args.workers)
        runs = {}

        def run_for(name):
            # one run folder a worker job, so that parallel decks never share files
            if name not in runs:
                runs[name] = Run(base / name, corner=corner, overrides=overrides)
            return runs[name]

        first = run_for("vwin")
        vdd = first.settings["vdd"]
        low, high = thresholds(first)
        sweep_v = FRACTIONS * vdd

        # walk shape, every band
        with ThreadPoolExecutor(max_workers=workers) as pool:
            walked = dict(zip(BANDS, pool.map(lambda band: walk(run_for(f"walk{band}"), vdd, band, sweep_v), BANDS)))
        lap("walk")

        # eight codes on the clocked chain at both thresholds of every band
        jobs = [(band, index, vctrl) for band in BANDS for index, vctrl in enumerate((low, high))]

        def eight(job):
            band, index, vctrl = job
            delay = float(np.interp(vctrl, sweep_v, walked[band])) * 1e-12
            return chain_codes(run_for(f"chain{band}_{index}"), vdd, band, vctrl, delay, f"chain{band}_{index}")

        with ThreadPoolExecutor(max_workers=workers) as pool:
            chains = dict(zip([(band, index) for band, index, _ in jobs], pool.map(eight, jobs)))
        lap("chains")

        # walk curves brought to the clocked chain at the thresholds
        ratios = {}
        for band in BANDS:
            ratios[band] = []
            for index, vctrl in enumerate((low, high)):
                middle = np.mean([chains[band, index][edge][EIGHT.index(TRIM_MID)] for edge in ("rise", "fall")])
                ratios[band].append(middle / float(np.interp(vctrl, sweep_v, walked[band])))
        chained = {band: corrected(walked[band], sweep_v, low, high, ratios[band]) for band in BANDS}

        # Each band's own clocked line factor. One factor for every band, taken on the
        # lock band, put band 1's 4 GHz point inside the window at ff, where the clocked
        # line can't bring band 1 to a period. The line alone with its tap loads,
        # clocked at 4 GHz, is taken at the band's 4 GHz point on the chain's curve,
        # held between the thresholds.
        def band_factor(band):
            vctrl = factor_point(chained[band], sweep_v, low, high)
            found = clocked(run_for(f"factor{band}"), band, vctrl, vdd, f"factor{band}")
            line_delay = np.mean([found[edge][-1] - found[edge][0] for edge in ("rise", "fall")]) * 1e12
            return vctrl, line_delay / (STAGES * float(np.interp(vctrl, sweep_v, chained[band])))

        with ThreadPoolExecutor(max_workers=workers) as pool:
            factors = dict(zip(BANDS, pool.map(band_factor, BANDS)))
        curves = {band: chained[band] * factors[band][1] for band in BANDS}
        lap("band factors")

        # Nominal clocked line with its lanes at the 4 GHz lock point, and its snapshot.
        # The lock band's factor is taken again from it, and where that moves the lock
        # point to another band, the nominal run is repeated once there. A band whose
        # own clocked line left the window stays out.
        lock_band, lock_vctrl = lock_point(curves, sweep_v, low, high)
        left = set()
        for attempt in range(2):
            nominal, start = snapshot(run_for(f"nominal{attempt}"), "nominal", lock_band, lock_vctrl)
            shape = line_shape(nominal)
            line_rise = float(nominal["rise"][1][-1] - nominal["rise"][0]) * 1e12
            chain_level = float(np.interp(lock_vctrl, sweep_v, chained[lock_band]))
            factors[lock_band] = (lock_vctrl, line_rise / (chain_level * shape["rise"].sum()))
            curves[lock_band] = chained[lock_band] * factors[lock_band][1]
            band, vctrl = lock_point(curves, sweep_v, low, high, exclude=left)
            if band == lock_band:
                break
            left.add(lock_band)
            print(f"# the clocked line with its lanes moves the 4 GHz lock point from band {lock_band} at "
                  f"{lock_vctrl:.4f} V to band {band} at {vctrl:.4f} V", flush=True)
            lock_band, lock_vctrl = band, vctrl
        else:
            raise BenchError("the 4 GHz lock point moves band again on the second clocked nominal line")
        lap("nominal")
        offsets = {edge: [round(float(f - l) * 1e12, 4) for l, f in zip(nominal[edge][1], nominal[edge][2])]
                   for edge in ("rise", "fall")}
        reference_spacing = {edge: far_spacings(*nominal[edge]) for edge in ("rise", "fall")}

        # every code on the line, and the seeds at mid-scale from the snapshot, side by side
        def seeded(seed):
            run = run_for(f"seed{seed}")
            return clocked_run(run, f"seed{seed}", lock_band, lock_vctrl, [TRIM_MID] * STAGES, start,
                               library(run), seed)

        with ThreadPoolExecutor(max_workers=workers) as pool:
            table_job = pool.submit(trim_table, run_for("trim"), lock_band, lock_vctrl, PERIOD_4GHZ / STAGES)
            found = dict(zip(mismatch.SEEDS, pool.map(seeded, mismatch.SEEDS)))
            raw_table, lane_delay = table_job.result()
        lap("trim deck and seeds")
    except (BenchError, MeasureError) as error:
        fail(str(error))

    try:
        # The far tap's lane delay moves with the stage's code too, but at ss single
        # codes moved it by up to 1.5 ps against their neighbours, so it stays out of
        # the table and is printed.
        lock_table, scatter = {}, {}
        for edge in ("rise", "fall"):
            lock_table[edge], scatter[edge] = bit_fit(raw_table[edge])
        raw_step = max(float(np.abs(np.diff(raw_table[edge], axis=1)).max()) for edge in ("rise", "fall"))
        worst_scatter = max(float(np.abs(scatter[edge]).max()) for edge in ("rise", "fall"))
        rms_scatter = float(np.sqrt(np.mean([scatter[edge] ** 2 for edge in ("rise", "fall")])))

        seeds = {str(seed): {edge: [round(float(x) * 1e12, 4) for x in far_spacings(*found[seed][edge])
                                    - reference_spacing[edge]] for edge in ("rise", "fall")}
                 for seed in mismatch.SEEDS}
        line_offsets = {str(seed): round(float((found[seed]["rise"][1][-1] - found[seed]["rise"][0])
                                               - (nominal["rise"][1][-1] - nominal["rise"][0])) * 1e12, 4)
                        for seed in mismatch.SEEDS}
        sigma = {edge: np.std([seeds[str(s)][edge] for s in mismatch.SEEDS], axis=0, ddof=1)
                 for edge in ("rise", "fall")}

        # rows for every band and threshold from the lock point's table and the chains' eight codes
        trims, gains, cover = {}, {}, {}
        for band in BANDS:
            trims[str(band)] = {"rise": [], "fall": []}
            for index, vctrl in enumerate((low, high)):
                gains[band, index] = code_gain(chains[band, index], lock_table)
                level_ps = float(np.interp(vctrl, sweep_v, curves[band]))
                rows = model_rows(level_ps, shape, lock_table, gains[band, index])
                for edge in ("rise", "fall"):
                    trims[str(band)][edge].append(np.round(rows[edge], 4).tolist())
                cover[band, index] = (level_ps, *step_and_reach(rows))

        # LSB and sign for the controller: mean end-to-end slope of every stage, edge and threshold
        lsb, signs = {}, set()
        for band in BANDS:
            ends = np.array([[row[-1] - row[0] for row in rows] for edge in ("rise", "fall")
                             for rows in trims[str(band)][edge]])
            lsb[band] = float(ends.mean()) / (CODES - 1)
            signs.add(int(np.sign(lsb[band])))
        if len(signs) != 1 or 0 in signs:
            raise BenchError(f"the trim moves the delay inconsistently across bands: {lsb}")
        lock_step, lock_down, lock_up = step_and_reach(lock_table)

        slopes, at_4ghz = {}, {}
        target = PERIOD_4GHZ * 1e12 / STAGES
        for band in BANDS:
            try:
                vctrl, slope = operating_point(sweep_v, curves[band], target)
                at_4ghz[str(band)] = round(vctrl, 5)
            except MeasureError:
                nearer = 0 if abs(curves[band][0] - target) < abs(curves[band][-1] - target) else -2
                slope = (curves[band][nearer + 1] - curves[band][nearer]) / (sweep_v[nearer + 1] - sweep_v[nearer])
                at_4ghz[str(band)] = None
            slopes[str(band)] = round(STAGES * slope, 3)
        lap("tables")
    except (BenchError, MeasureError) as error:
        fail(str(error))

    spread = max(abs(x - PERIOD_4GHZ * 1e12 / STAGES) for x in reference_spacing["rise"] * 1e12)
    result = {
        "generated_by": "benches/char_stage.py",
        "corner": first.settings["name"],
        "temp": first.settings["temp"],
        "vdd": vdd,
        "trim_bits": TRIM_BITS,
        "codes": CODES,
        "vctrl": [round(v, 5) for v in sweep_v],
        "delay_ps": {str(band): [round(float(d), 3) for d in curves[band]] for band in BANDS},
        "delay_method": "walk of one edge through a quiet chain for the shape, scaled at each vwin threshold to "
                        "stage 3 of the clocked chain at mid-scale (linear in vctrl between them), then each band "
                        "by its own factor: the lock band's from the clocked line with its lanes at the 4 GHz lock "
                        "point (rising ph0-to-l8 delay), every other band's from the line alone with its tap loads "
                        "clocked at 4 GHz at the band's 4 GHz point held between the thresholds (mean of both edges)",
        "walk_ps": {str(band): [round(d, 3) for d in walked[band]] for band in BANDS},
        "chain_ratio": {str(band): [round(r, 5) for r in ratios[band]] for band in BANDS},
        "line_factor": {str(band): round(factors[band][1], 5) for band in BANDS},
        "line_factor_vctrl": {str(band): round(factors[band][0], 5) for band in BANDS},
        "trim_lsb_ps": {str(band): round(abs(lsb[band]), 4) for band in BANDS},
        "trim_sign": signs.pop(),
        "trim_step_max_ps": {str(band): [round(cover[band, index][1], 4) for index in range(2)] for band in BANDS},
        "trim_reach_ps": {str(band): [[round(x, 4) for x in cover[band, index][2:]] for index in range(2)]
                          for band in BANDS},
        "trim_lock": {"step_max_ps": round(lock_step, 4), "reach_ps": [round(lock_down, 4), round(lock_up, 4)],
                      "step_max_unfitted_ps": round(raw_step, 4), "scatter_rms_ps": round(rms_scatter, 4),
                      "scatter_max_ps": round(worst_scatter, 4)},
        "vwin_lo": round(low, 5),
        "vwin_hi": round(high, 5),
        "kdl_ps_per_v": slopes,
        "vctrl_4ghz": at_4ghz,
        "trim_table": {
            "vctrl_v": [round(low, 5), round(high, 5)], "bands": trims,
            "method": f"every stage at every code on the clocked line with its lanes at the 4 GHz lock point "
                      f"(stage k at code (j + {TRIM_STRIDE}k) mod {CODES} in period j), each line tap's row fitted by "
                      f"an offset and a weight a bit; each band and threshold "
                      f"takes that code dependence scaled to stage {MEASURED} of a clocked chain at codes "
                      f"{list(EIGHT)}, on the line's shape at mid-scale and the band's delay curve",
            "lock": {"band": lock_band, "vctrl_v": round(lock_vctrl, 5),
                     "rise": np.round(raw_table["rise"], 4).tolist(),
                     "fall": np.round(raw_table["fall"], 4).tolist(),
                     "lane_rise": np.round(lane_delay["rise"], 4).tolist(),
                     "lane_fall": np.round(lane_delay["fall"], 4).tolist()},
            "chains": {f"{band}_{index}": {edge: np.round(chains[band, index][edge], 4).tolist()
                                           for edge in ("rise", "fall")} for band, index in chains},
            "codes_measured": list(EIGHT),
            "code_gain": {f"{band}_{index}": {edge: round(gain, 4) for edge, gain in gains[band, index].items()}
                          for band, index in gains},
            "line_shape": {edge: [round(float(x), 5) for x in shape[edge]] for edge in ("rise", "fall")},
        },
        "tap_offset_ps": offsets,
        "spacing_offset_ps": {edge: [round(float(x - PERIOD_4GHZ / STAGES) * 1e12, 4) for x in reference_spacing[edge]]
                              for edge in ("rise", "fall")},
        "line_delay_ps": round(line_rise, 4),
        "mismatch": {"sigma_mv_1fin": mismatch.SIGMA_1FIN_V * 1e3, "band": lock_band,
                     "vctrl_v": round(lock_vctrl, 5), "devices": "stage, trimsync clock buffer, gate, spine",
                     "seeds": seeds, "line_delay_offset_ps": line_offsets,
                     "sigma_ps": {edge: [round(float(x), 4) for x in sigma[edge]] for edge in ("rise", "fall")}},
    }
    out.mkdir(parents=True, exist_ok=True)
    (out / "stage.json").write_text(json.dumps(result, indent=1) + "\n")
    (out / "snapshot.json").write_text(json.dumps({
        "generated_by": "benches/char_stage.py", "corner": first.settings["name"], "band": lock_band,
        "vctrl": lock_vctrl, "first_edge": PERIOD_4GHZ / 4, "ic": start}) + "\n")

    for edge in ("rise", "fall"):
        print(f"# line shape at mid-scale, ph0 {edge}: " + " ".join(f"{x:.4f}" for x in shape[edge]))
        print(f"# spacing sigma, {edge}: " + " ".join(f"{x:.3f}" for x in sigma[edge]) + " ps")
        print(f"# far-tap offset, {edge}: " + " ".join(f"{x:.2f}" for x in offsets[edge]) + " ps")
    lanes_moved = max(float(np.ptp(lane_delay[edge], axis=1).max()) for edge in ("rise", "fall"))
    print(f"# lock point band {lock_band} at {lock_vctrl:.4f} V, clocked line {line_rise:.2f} ps, "
          f"line factor {factors[lock_band][1]:.4f}, far-tap lane delay moves up to {lanes_moved:.3f} ps over the codes")
    worst_sigma = float(max(sigma["rise"].max(), sigma["fall"].max()))
    need = 4 * worst_sigma + spread
    print(f"# every-code deck: entries scatter {rms_scatter:.3f} ps rms ({worst_scatter:.3f} ps at most) about "
          f"the bit fit; largest single step {raw_step:.3f} ps unfitted, {lock_step:.3f} ps fitted")
    print(f"# trim at the 4 GHz lock point: largest step {lock_step:.3f} ps, reach {lock_down:.2f} ps down and "
          f"{lock_up:.2f} ps up, against 4 sigma plus the spacing offsets, {4 * worst_sigma:.2f} + {spread:.2f} = "
          f"{need:.2f} ps, and the static error (printed by the model bench)")
    for band in BANDS:
        print(f"# band {band}: " + "; ".join(
            f"at {'vwin_lo' if index == 0 else 'vwin_hi'} ({cover[band, index][0]:.1f} ps a stage) largest step "
            f"{cover[band, index][1]:.3f} ps, reach {cover[band, index][2]:.2f} down and {cover[band, index][3]:.2f} "
            f"up, code gain {gains[band, index]['rise']:.3f} rising and {gains[band, index]['fall']:.3f} falling"
            for index in range(2)))
    print("# cpu: " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in spent.items()))
    report("spacing_sigma_ps", worst_sigma)
    report("trim_step_max_ps", lock_step)
    report("trim_reach_ps", min(lock_down, lock_up))
    report_cpu()


if __name__ == "__main__":
    main()
