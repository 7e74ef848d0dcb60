#!/usr/bin/env python3
"""Stage delay, trim table, far-tap offsets and mismatch of the line, for the phase-domain model.

usage: python3 benches/char_stage.py --out DIR [--corner tt] [--temp 25]
Writes DIR/stage.json. Under signoff the corner comes from the SIGNOFF_* environment.
"""

import argparse
import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import mismatch
from bands import edge_delays, far_spacings, far_taps, operating_point, stage_delay
from line import (GATE_FINS, SMALL_FINS, STAGES, WIRE, bias, lanes_body, lanes_probes, lanes_state, latch_start,
                  level, loads, reference, thresholds)
from measure import MeasureError, crossings, read_table
from ngspice import ROOT, BenchError, Run, cpu_seconds, fail, report, report_cpu

BANDS = (0, 1, 2, 3)
FRACTIONS = np.linspace(0.10, 0.90, 11)
PERIOD_4GHZ = 250e-12
CODES = 32
TRIM_MID = 16
STEP = "2p"

# The walk steps at 2 ps and the trim sweep at 1 ps, both with their crossings
# from a cubic through four samples. A sweep at 2 ps stays within 0.05 ps of 1 ps,
# but at ff the sweep of band 0 at the low threshold stopped on "Timestep too
# small" at the end of a reference edge, even with wire loads on every switching
# driver output, so the sweep keeps 1 ps.
WALK_STEP = "2p"
SWEEP_STEP = "1p"
ORDER = 3

# two ngspice runs side by side at most
WORKERS = 2

# The chain is refbuf, stages 1 to 3 with their trim latches, and a fourth stage
# as the load of the third, each tap loaded as in the line (output gate, four
# small inputs and its wire). Stage 1 stands for the line's first stage and
# stage 3 for the seven that follow a stage at mid trim, whose surroundings in
# the line are the same. Stage 2 stays at mid trim as the neighbour of both.
CHAIN = 3
MEASURED = {1: (0,), 3: tuple(range(1, STAGES))}

# The walk starts each vctrl step from its own operating point. A single transient
# that stepped vctrl and sent the edge 150 ps later read up to 0.9 ps fast on the
# steep part of the curve (band 3, tt), because rbias had not settled: nb was still
# 6.5 mV above its final value at ff. WALK_STOP only bounds a stuck chain.
WALK_EDGE = 10e-12
WALK_STOP = 1.5e-9

# Trim sweep: the reference toggles every four stage delays, as in lock, where a
# stage sees an edge every T/2. A shorter spacing moved stage 3's rising edge by
# 2 ps at tt, because the starved nodes have not recovered. After two periods at
# mid trim the stages under test take a new code every period. Each code is put on
# d in the middle of the stage's high phase, so the latch opens at the falling edge
# and the trim has a whole low phase to settle before the rising edge. A code
# written in the low phase itself moved the next edge by up to 1.4 ps. The timing
# takes the reference driver and refbuf as 2.5 stage delays: with the replica
# stage in refbuf, stage 3's output trails the reference edge by 5.5 stage delays
# (band 0 at the high threshold, tt), and at 1.0 a code reached d only 10 ps after
# stage 3 rose, while its latch was still closing.
HALF = 4

# Never a shorter half period than at 4.8 GHz. No lock point runs a stage faster than
# 26 ps, but band 0 at the high threshold does (14.7 ps at tt), and four of those left
# the trim latch, which passes a code about 47 ps after the stage output falls, too
# little of the low phase: the code arrived after the next rising edge.
SHORTEST_HALF = 4 * 26.0e-12
REFBUF_STAGES = 2.5
WARM_UP = 2
FIRST_EDGE = 20e-12

# the lanes runs start from the nominal state after power-up, and a seed gets 60 ps
# to settle its own offsets before the first edge
LANES_EDGE = 60e-12


def chain_lines(run, vdd, source, band, vctrl, trims):
    """The stage chain. trims maps (stage, bit) to the source node of that trim input."""
    # KLU lost the operating point of band 2 at the low threshold (tt), the default solver found it
    lines = [
        ".option noopiter",
        "vdd vdd 0 {vdd}",
        reference(run, source),
        vctrl if isinstance(vctrl, str) else bias(vctrl),
        f"vb1 b1in 0 {0 if band & 2 else vdd:g}",
        f"vb0 b0in 0 {0 if band & 1 else vdd:g}",
        level("band1", "b1in"),
        level("band0", "b0in"),
    ]

    # static trim bits share a driver for each level, as in the line bench
    static = {"0": "dset", "vdd": "dclear"}
    lines += [level(net, source) for source, net in static.items() if source in trims.values()]
    for k in range(1, CHAIN + 1):
        driver = "ph0" if k == 1 else f"l{k - 1}"
        lines.append(WIRE.format(net=f"l{k}"))
        if k not in MEASURED:
            # mid trim tied off, and the trim latch's clock input as one more fin of load
            lines += [f"xs{k} {driver} l{k} nb pb band1 band0 vdd 0 0 0 0 vdd 0 stage",
                      loads(f"g{k}", f"l{k}", GATE_FINS + 5 * SMALL_FINS)]
            continue
        lines.append(loads(f"g{k}", f"l{k}", GATE_FINS + 4 * SMALL_FINS))
        q = " ".join(f"q{k}_{bit}" for bit in range(4, -1, -1))
        qb = " ".join(f"qb{k}_{bit}" for bit in range(4, -1, -1))
        d = [static.get(trims[k, bit], f"d{k}_{bit}") for bit in range(4, -1, -1)]
        lines += [f"xs{k} {driver} l{k} nb pb band1 band0 {q} vdd 0 stage",
                  f"xt{k} l{k} {' '.join(d)} {q} {qb} vdd 0 trimsync"]
        lines += [level(net, trims[k, bit]) for net, bit in zip(d, range(4, -1, -1)) if net not in static.values()]
    lines += [f"xs{CHAIN + 1} l{CHAIN} l{CHAIN + 1} nb pb band1 band0 vdd 0 0 0 0 vdd 0 stage",
              loads("end", f"l{CHAIN + 1}", SMALL_FINS), WIRE.format(net=f"l{CHAIN + 1}")]

    # The one-fin load on l4 has nothing else on its output, which stopped the walk
    # at 2 ps on "Timestep too small" (band 0 at ff, named at node ref). Its wire
    # load moved no delay by more than 0.002 ps at 1 ps.
    lines.append(WIRE.format(net="end"))
    return lines


def static_trims(code):
    """Trim inputs held at one code: the inverter of a set bit has its input at 0."""
    return {(k, bit): "0" if code >> bit & 1 else "vdd" for k in MEASURED for bit in range(5)}



def pwl(points):
    return "pwl(" + " ".join(points) + ")"


def walk_deck(run, vdd, band, steps):
    """One transient a vctrl step, each from its own operating point, every trim at mid-scale.

    Even steps send a rising ph0 edge down the chain and odd steps a falling one,
    and each transient stops once l3 has passed the crossing.
    """
    high, low = f"{vdd:g}", "0"
    lines = chain_lines(run, vdd, pwl(["0", high]), band, steps[0], static_trims(TRIM_MID))
    lines += latch_start(TRIM_MID, vdd, prefix="", stages=MEASURED)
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
    """Mean delay of stages 2 and 3 at each vctrl step, in ps."""
    run.simulate(run.deck(f"walk{band}", "* stage delay against vctrl", walk_deck(run, vdd, band, steps)))
    found = []
    for index in range(len(steps)):
        table = read_table(run.folder / f"walk{band}_{index}.txt")
        first, third = table["v(l1)"], table["v(l3)"]
        if index % 2 == 0:
            # l1 and l3 fall after a rising ph0
            first, third = vdd - first, vdd - third
        found.append(stage_delay(table["time"], first, third, vdd / 2, 2, ORDER) * 1e12)
    return found


def sweep_deck(run, vdd, band, vctrl, delay, name):
    """Every code on stages 1 and 3, one code a reference period; the edge times."""
    half = max(HALF * delay, SHORTEST_HALF)
    edges = FIRST_EDGE + half * np.arange(2 * (WARM_UP + CODES) + 1)
    ref = ["0", f"{vdd:g}"]
    for index, edge in enumerate(edges):
        high = index % 2 == 0
        ref += [f"{edge * 1e12:.2f}p", f"{vdd if high else 0:g}", f"{edge * 1e12 + 15:.2f}p", f"{0 if high else vdd:g}"]

    # Period j runs from edge 2j-1 (ph0 falls, the stages under test rise) to edge 2j.
    # Code c is held in period WARM_UP + c + 1 and put on d in the high phase before it.
    trims = static_trims(TRIM_MID)
    sources = []
    for k in MEASURED:
        changes = [edges[2 * (WARM_UP + code) - 1] + (k + REFBUF_STAGES) * delay + half / 2 for code in range(CODES)]
        for bit in range(5):
            points = ["0", f"{0 if TRIM_MID >> bit & 1 else vdd:g}"]
            for code, moment in enumerate(changes):
                points += [f"{moment * 1e12:.2f}p", points[-1],
                           f"{moment * 1e12 + 10:.2f}p", f"{0 if code >> bit & 1 else vdd:g}"]
            sources.append(f"vd{k}_{bit} d{k}_{bit}in 0 {pwl(points)}")
            trims[k, bit] = f"d{k}_{bit}in"
    stop = edges[-1] + (CHAIN + 2 + REFBUF_STAGES) * delay
    probes = " ".join(["v(ph0)"] + [f"v(l{k})" for k in range(1, CHAIN + 1)]
                      + [f"v(q{k}_{bit})" for k in MEASURED for bit in range(4, -1, -1)])
    lines = chain_lines(run, vdd, pwl(ref), band, vctrl, trims) + sources
    lines += latch_start(TRIM_MID, vdd, prefix="", stages=MEASURED)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {SWEEP_STEP} {stop * 1e12:.0f}p",
              f"wrdata {name}.txt {probes}", 'echo "analysis done"', ".endc"]
    return "\n".join(lines), edges


def sweep(run, vdd, band, vctrl, delay, name):
    """Rise and fall delay of stages 1 and 3 at every code, in ps: {stage: {edge: [32]}}."""
    body, edges = sweep_deck(run, vdd, band, vctrl, delay, name)
    run.simulate(run.deck(name, "* trim sweep on a short chain", body))
    table = read_table(run.folder / f"{name}.txt")
    rises, falls = edges[2 * WARM_UP + 1::2], edges[2 * WARM_UP + 2::2]
    if len(rises) != CODES or len(falls) != CODES:
        raise BenchError(f"{name}: {len(rises)} and {len(falls)} measured periods for {CODES} codes")
    found = {}
    for k in MEASURED:
        before = "v(ph0)" if k == 1 else f"v(l{k - 1})"
        after = f"v(l{k})"

        found[k] = {edge: edge_delays(table["time"], table[before], table[after], vdd / 2, moments, edge,
                                      ORDER) * 1e12
                    for edge, moments in (("rise", rises), ("fall", falls))}

        # the latches must hold the period's code on both measured edges
        # The latch opens as the output falls and may pass the next code before the
        # output reaches vdd/2, so the code is read where the input edge crosses.
        for edge, moments in (("rise", rises), ("fall", falls)):
            outputs = crossings(table["time"], table[after], vdd / 2, edge)
            inputs = crossings(table["time"], table[before], vdd / 2, "fall" if edge == "rise" else "rise")
            for code, moment in enumerate(moments):
                output = outputs[outputs > moment][0]
                index = np.searchsorted(table["time"], inputs[inputs < output][-1])
                held = sum(1 << bit for bit in range(5) if table[f"v(q{k}_{bit})"][index] > vdd / 2)
                if held != code:
                    raise BenchError(f"{name}: stage {k} holds code {held} on its {edge} edge of code {code}")
    return found


def line_shape(nominal):
    """Each stage's delay over the mean, by the edge of ph0, from the whole line at the lock point."""
    shape = {}
    for edge, (ph0, line, _) in nominal.items():
        spacings = np.diff(np.concatenate([[ph0], line]))
        if spacings.size != STAGES or np.any(spacings <= 0):
            raise BenchError(f"the nominal line's {edge} edges do not follow each other down the line")
        shape[edge] = spacings / spacings.mean()
    return shape


def scaled_to_line(trims, shape):
    """Trim rows from stage 3's, scaled so that at code 16 the stages stand as in the whole line.

    A stage's output falls on a rising ph0 when it is odd (1, 3, ...). The chain's
    rise and fall rows at code 16 are first brought to their mean, because the
    line's own shape already holds the difference between the edges.
    """
    opposite = {"rise": "fall", "fall": "rise"}
    scaled = {}
    for band, tables in trims.items():
        scaled[band] = {edge: [] for edge in ("rise", "fall")}
        for threshold in range(2):
            reference = {edge: np.asarray(tables[edge][threshold][1], float) for edge in ("rise", "fall")}
            middle = 0.5 * (reference["rise"][TRIM_MID] + reference["fall"][TRIM_MID])
            for edge in ("rise", "fall"):
                row = reference[edge] * middle / reference[edge][TRIM_MID]
                scaled[band][edge].append([[round(float(d), 4) for d in row * shape[opposite[edge] if stage % 2 == 0
                                                                                   else edge][stage]]
                                           for stage in range(STAGES)])
    return scaled


def lock_point(curves, sweep_v, low, high):
    """The band the start-up keeps at 4 GHz and its vctrl: the fastest band whose
    4 GHz vctrl lies between the vwin thresholds."""
    target = PERIOD_4GHZ * 1e12 / STAGES
    for band in BANDS:
        try:
            vctrl, _ = operating_point(sweep_v, curves[band], target)
        except MeasureError:
            continue
        if low <= vctrl <= high:
            return band, vctrl
    raise BenchError("no band reaches 4 GHz between the vwin thresholds")


def lanes(run, vdd, band, vctrl, start, name, library=None, seed=None):
    """Line, gates and spines at 4 GHz: ph0, line taps and far taps for each edge.

    The first rising ph0 edge leaves the operating point, and the first falling
    one follows half a period later with the rising one still in the line.
    """
    stop = LANES_EDGE + PERIOD_4GHZ / 2 + 1.25 * (PERIOD_4GHZ + PERIOD_4GHZ / STAGES) + 80e-12
    head, instances, tail = lanes_body(run, band, vctrl, [TRIM_MID] * STAGES, PERIOD_4GHZ, vdd, start, LANES_EDGE)
    copies = ""
    if library is not None:
        instances, copies = library.apply(instances, seed)
        head = [f"* delvtrand on every stage, trimsync, gate and spine device: sigma "
                f"{mismatch.SIGMA_1FIN_V * 1e3:g} mV/sqrt(nfin), seed {seed}"] + head
    # Keep one whole transient. A stop once the last far tap had risen, resumed up to
    # its fall, saved 10 % but stopped on "Timestep too small" at the resume at ff.
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP} {stop * 1e12:.0f}p",
               f"wrdata {name}.txt {lanes_probes()}", 'echo "analysis done"', ".endc"]
    body = "\n".join(head + [copies] + instances + tail + control)
    run.simulate(run.deck(name, "* line, gates and spines at 4 GHz", body, assemblies=("line",)))
    table = read_table(run.folder / f"{name}.txt")
    return {edge: far_taps(table, STAGES, vdd / 2, edge, 0.0 if edge == "rise" else LANES_EDGE + PERIOD_4GHZ / 4)
            for edge in ("rise", "fall")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args()
    inside = "SIGNOFF_DIR" in os.environ
    corner = None if inside and args.corner is None else (args.corner or "tt")
    overrides = {} if args.temp is None else {"temp": args.temp}
    folder = None
    if not inside or corner is not None:
        tag = corner + ("" if args.temp is None else f"_{args.temp:g}C")
        folder = ROOT / "build" / "char_stage" / tag

    try:
        run = Run(folder, corner=corner, overrides=overrides)
        vdd = run.settings["vdd"]
        low, high = thresholds(run)

        # delay against vctrl, every band, one ngspice a band side by side
        sweep_v = FRACTIONS * vdd
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            curves = dict(zip(BANDS, pool.map(lambda band: walk(run, vdd, band, sweep_v), BANDS)))
        spent = {"walk": cpu_seconds()}

        # every code at both thresholds, every band
        def codes(job):
            band, index, vctrl = job
            delay = float(np.interp(vctrl, sweep_v, curves[band])) * 1e-12
            return sweep(run, vdd, band, vctrl, delay, f"trim{band}_{index}")

        jobs = [(band, index, vctrl) for band in BANDS for index, vctrl in enumerate((low, high))]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            sweeps = list(pool.map(codes, jobs))
        spent["sweeps"] = cpu_seconds() - spent["walk"]
        trims = {str(band): {"rise": [], "fall": []} for band in BANDS}
        for (band, _, _), found in zip(jobs, sweeps):
            for edge in ("rise", "fall"):
                rows = [None] * STAGES
                for k, stages in MEASURED.items():
                    for stage in stages:
                        rows[stage] = [round(float(d), 4) for d in found[k][edge]]
                trims[str(band)][edge].append(rows)

        # trim step and sign from the table: codes 0 and 31, mean of stages, edges and thresholds
        steps = {}
        for band in BANDS:
            ends = np.array([[[row[-1] - row[0] for row in rows] for rows in trims[str(band)][edge]]
                             for edge in ("rise", "fall")])
            steps[band] = float(ends.mean()) / (CODES - 1)
        signs = {int(np.sign(step)) for step in steps.values()}
        if len(signs) != 1 or 0 in signs:
            raise BenchError(f"the trim moves the delay inconsistently across bands: {steps}")

        slopes, at_4ghz = {}, {}
        target = PERIOD_4GHZ * 1e12 / STAGES
        for band in BANDS:
            try:
                vctrl, slope = operating_point(sweep_v, curves[band], target)
                at_4ghz[str(band)] = round(vctrl, 5)
            except MeasureError:
                # 4 GHz lies outside this band: give the slope at the nearer end
                nearer = 0 if abs(curves[band][0] - target) < abs(curves[band][-1] - target) else -2
                slope = (curves[band][nearer + 1] - curves[band][nearer]) / (sweep_v[nearer + 1] - sweep_v[nearer])
                at_4ghz[str(band)] = None
            slopes[str(band)] = round(STAGES * slope, 3)

        # far-tap offsets at the 4 GHz lock point, then the same line with mismatch
        lock_band, lock_vctrl = lock_point(curves, sweep_v, low, high)
        start = lanes_state(run, "lanes_power_up", lock_band, lock_vctrl, PERIOD_4GHZ, vdd)
        nominal = lanes(run, vdd, lock_band, lock_vctrl, start, "lanes")
        offsets = {edge: [round(float(f - l) * 1e12, 4) for l, f in zip(nominal[edge][1], nominal[edge][2])]
                   for edge in ("rise", "fall")}
        reference_spacing = {edge: far_spacings(*nominal[edge]) for edge in ("rise", "fall")}

        # The short chain's stage 1 ran 1.75 ps fast at code 16 (tt, band 0 at the 4 GHz
        # vctrl) against 0.2 ps slow in the whole line. nb and pb carry nothing but the
        # starving gates, so each stage kicks them as it switches and a stage's delay
        # follows what the stages before it have just done. The chain, with one edge
        # in flight, sees other kicks than the line, with two. So every stage takes
        # stage 3's measured code dependence, standing at code 16 as the line does.
        chain = trims
        shape = line_shape(nominal)
        trims = scaled_to_line(chain, shape)

        netlist = Path(run.netlist).read_text() + (ROOT / "spice" / "line.sp").read_text()

        # each seed draws into its own library, which keeps the draws of one deck
        def seeded(seed):
            library = mismatch.Library(netlist)
            return lanes(run, vdd, lock_band, lock_vctrl, start, f"lanes_s{seed}", library, seed)

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = dict(zip(mismatch.SEEDS, pool.map(seeded, mismatch.SEEDS)))
        seeds = {str(seed): {edge: [round(float(x) * 1e12, 4)
                                    for x in far_spacings(*found[edge]) - reference_spacing[edge]]
                             for edge in ("rise", "fall")}
                 for seed, found in runs.items()}
        sigma = {edge: np.std([seeds[str(s)][edge] for s in mismatch.SEEDS], axis=0, ddof=1)
                 for edge in ("rise", "fall")}
        spent["lanes"] = cpu_seconds() - spent["walk"] - spent["sweeps"]
    except (BenchError, MeasureError) as error:
        fail(str(error))

    result = {
        "generated_by": "benches/char_stage.py",
        "corner": run.settings["name"],
        "temp": run.settings["temp"],
        "vdd": vdd,
        "vctrl": [round(v, 5) for v in sweep_v],
        "delay_ps": {str(band): [round(d, 3) for d in curves[band]] for band in BANDS},
        "trim_lsb_ps": {str(band): round(abs(steps[band]), 4) for band in BANDS},
        "trim_sign": signs.pop(),
        "vwin_lo": round(low, 5),
        "vwin_hi": round(high, 5),
        "kdl_ps_per_v": slopes,
        "vctrl_4ghz": at_4ghz,
        "trim_table": {"vctrl_v": [round(low, 5), round(high, 5)], "bands": trims,
                       "method": "stage 3 of a chain behind refbuf, neighbours at code 16, one code a period "
                                 "through the trim latches; each stage's row is that one scaled so that at code "
                                 "16 the eight stages stand in the ratios of the whole line's tap spacings at "
                                 "the 4 GHz lock point (line_shape)",
                       "line_shape": {edge: [round(float(x), 5) for x in shape[edge]] for edge in ("rise", "fall")},
                       "stage1_chain": {band: {edge: [tables[edge][t][0] for t in range(2)]
                                               for edge in ("rise", "fall")} for band, tables in chain.items()}},
        "tap_offset_ps": offsets,
        "mismatch": {"sigma_mv_1fin": mismatch.SIGMA_1FIN_V * 1e3, "band": lock_band,
                     "vctrl_v": round(lock_vctrl, 5), "devices": "stage, trimsync, gate, spine",
                     "seeds": seeds,
                     "sigma_ps": {edge: [round(float(x), 4) for x in sigma[edge]] for edge in ("rise", "fall")}},
    }
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "stage.json").write_text(json.dumps(result, indent=1) + "\n")

    for edge in ("rise", "fall"):
        print(f"# line shape at code 16, ph0 {edge}: " + " ".join(f"{x:.4f}" for x in shape[edge]))
        print(f"# spacing sigma, {edge}: " + " ".join(f"{x:.3f}" for x in sigma[edge]) + " ps")
        print(f"# far-tap offset, {edge}: " + " ".join(f"{x:.2f}" for x in offsets[edge]) + " ps")
    print("# cpu: " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in spent.items()))
    report("spacing_sigma_ps", float(max(sigma["rise"].max(), sigma["fall"].max())))
    report_cpu()


if __name__ == "__main__":
    main()
