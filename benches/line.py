#!/usr/bin/env python3
"""Delay line: every band's stage delay at both vwin thresholds, and the tap spacing at the 4 GHz lock point.

usage: python3 benches/line.py [--corner tt] [--temp -40]
Under signoff the corner comes from the SIGNOFF_* environment.
"""

import argparse
import os
from pathlib import Path

import numpy as np

from bands import (at_target, band_overlap, current_fit, first_band, reach, scaled_vctrl, spacing_spread,
                   steady_taps, tap_times)
from measure import MeasureError, crossings, read_table
from ngspice import ROOT, BenchError, Run, _subckt_blocks, fail, measured, report, report_cpu

BANDS = (0, 1, 2, 3)
STAGES = 8
TRIM_MID = 16

# 2 ps agreed with 1 ps within 0.02 ps at tt and halves the run
STEP = "2p"

# The line starts from its DC state and one reference edge runs through it, so
# every stage switches once from settled nodes, as in lock. The falling edge
# follows once l8 has risen, and the run stops once l8 has fallen. These ceilings
# only bound a stuck line, and hold both edges at ss, 125 C.
STOP_FAST = 1.5e-9
STOP_SLOW = 4e-9

# The clocked spread is taken at the 4 GHz lock point, on ph0's rising edge after
# WARM_UP periods from the operating point and the falling edge before it. The first
# edge through a line at rest ran 8 ps of line delay short at tt, and the spacings of
# the third to fifth edges agreed within 0.1 ps.
PERIOD = 250e-12
WARM_UP = 4
CLOCK_EDGE = 20e-12
SPREAD_TARGET_PS = 1.0

# The lock point is searched for in at most three clocked runs. The spacings are
# interpolated between two runs either side of one period, or taken from a run
# within NEAR of it.
LOCK_RUNS = 3
NEAR = 1.2e-12

# A power-up ramps the supply in 100 ps, pulses ph0 200 ps later and ends once the
# bias has settled. The RC feeds of refbuf's replica and the dummy stages slow nb
# down, which was still 14 mV off after 1 ns at tt. After 2.5 ns nb and the feeds
# are within 2 mV at every corner.
POWER_RAMP = 100e-12
POWER_UP_EDGE = 300e-12
POWER_UP_SETTLE = 2.5e-9

# wire of the nets dll.sp adds around the line
WIRE = "cw_{net} {net} 0 {{0.15f*wire*cfac}}"

# loads on the taps outside the line: the output gate on every tap (its 12+12-fin
# clock pair and 1+1-fin latch clock inverter), one lockdet input on l3 and l5,
# two on l8 and ph0, and the pd's input on l8 and ph0
GATE_FINS = 13
SMALL_FINS = 1

# The pd's first inverter has diode loads and a gain near 2. A bare inverter in its
# place switched its output early and loaded l8 through its Miller charge, about
# 0.3 ps more than two small inputs (tt, 4 GHz lock point).
PD_INPUT = """n_{name}p {name} {node} vdd vdd pmos_slvt l=20n nfin=2
n_{name}n {name} {node} 0 0 nmos_slvt l=20n nfin=2
n_{name}dp {name} {name} vdd vdd pmos_slvt l=40n nfin=1
n_{name}dn {name} {name} 0 0 nmos_slvt l=40n nfin=1
cw_{name} {name} 0 {{0.15f*wire*cfac}}"""


def loads(name, node, fins):
    """Inverter inputs on one node, as one inverter of their summed fins.

    The outputs carry nothing but their own drains, so parallel inverters switch
    alike and one wide inverter loads the node exactly as they do, for fewer
    devices to evaluate.
    """
    return (f"n_{name}p {name} {node} vdd vdd pmos_rvt l=20n nfin={fins}\n"
            f"n_{name}n {name} {node} 0 0 nmos_rvt l=20n nfin={fins}")


def ports(netlist, master):
    """Port names of a subcircuit in a netlist file."""
    text = Path(netlist).read_text()
    blocks = _subckt_blocks(text)
    if master not in blocks:
        raise BenchError(f"{Path(netlist).name} has no subcircuit {master}")
    return blocks[master].splitlines()[0].split()[2:]


def instance(run, master, name, nets):
    """An X line that connects a block by its port names."""
    names = ports(run.netlist, master)
    missing = [port for port in names if port not in nets]
    if missing:
        raise BenchError(f"{name}: no net given for {master} port(s) {', '.join(missing)}")
    return f"{name} {' '.join(nets[port] for port in names)} {master}"


def level(name, source):
    """A static or stepped logic level from a small inverter, as brume_ctrl would drive it."""
    return (f"n_{name}p {name} {source} vdd vdd pmos_rvt l=20n nfin=2\n"
            f"n_{name}n {name} {source} 0 0 nmos_rvt l=20n nfin=2")


def reference(run, source):
    """Reference source through a driver inverter and refbuf to ph0, with ph0's loads in the IP."""
    nets = {"in": "ref", "out": "ph0", "nb": "nb", "pb": "pb", "band1": "band1", "band0": "band0",
            "vdd": "vdd", "vss": "0"}
    return "\n".join([
        f"vref src 0 {source}",
        "n_sp ref src vdd vdd pmos_rvt l=20n nfin=3",
        "n_sn ref src 0 0 nmos_rvt l=20n nfin=3",
        "c_ref ref 0 1f",
        instance(run, "refbuf", "xbuf", nets),
        "* the counter gate, two lockdet inputs and the pd ref input",
        loads("g0", "ph0", GATE_FINS + 2 * SMALL_FINS),
        PD_INPUT.format(name="pd0", node="ph0"),
        WIRE.format(net="ph0"),
    ])


def bias(vctrl):
    return "\n".join([f"vc vctrl 0 {vctrl:.5f}", "xbias vctrl nb pb vdd 0 rbias",
                      WIRE.format(net="nb"), WIRE.format(net="pb")])


def tap_loads(taps=range(1, STAGES + 1), gates=True):
    """Loads dll.sp puts on the line taps: gate, lockdet, pd fb and the wire."""
    lockdet = {3: 1, 5: 1, 8: 2}
    lines = []
    for k in taps:
        fins = (GATE_FINS if gates else 0) + lockdet.get(k, 0) * SMALL_FINS
        if fins:
            lines.append(loads(f"g{k}" if gates else f"lock{k}", f"l{k}", fins))
        lines.append(WIRE.format(net=f"l{k}"))
    if STAGES in taps:
        lines.append(PD_INPUT.format(name="pd8", node=f"l{STAGES}"))
    return "\n".join(lines)


def thresholds(run):
    body = """.option noopiter
vdd vdd 0 {vdd}
vc vctrl 0 {vdd/2}
vk clk 0 0
xwin vctrl clk hi lo vdd 0 vwin
.control
op
print v(xwin.th_hi) v(xwin.th_lo)
echo "analysis done"
.endc
"""
    log = run.simulate(run.deck("vwin_op", "* vwin thresholds", body))
    low, high = measured(log, "v(xwin.th_lo)"), measured(log, "v(xwin.th_hi)")
    if not 0 < low < high < run.settings["vdd"]:
        raise BenchError(f"vwin thresholds {low:.3f} and {high:.3f} V are out of order")
    return low, high


def latch_start(codes, vdd, prefix="xline.", stages=range(1, STAGES + 1)):
    """Hold every latch's storage node near its code during the operating point.

    codes is one code for every stage or a list with one a stage. The levels sit
    10 % inside the rails: a pass gate with exactly equal ends carries no current
    and leaves its internal nodes singular.
    """
    stages = list(stages)
    if isinstance(codes, int):
        codes = [codes] * len(stages)
    lines = []
    for k, code in zip(stages, codes):
        levels = [0.9 * vdd if code >> bit & 1 else 0.1 * vdd for bit in range(5)]
        lines.append(".ic " + " ".join(f"v({prefix}xt{k}.m{bit})={levels[bit]:.4g}" for bit in range(4, -1, -1)))
    return lines


def trim_levels(codes):
    """Static trim inputs of the line and the line's trim nets in port order.

    Every set bit shares one driver and every clear bit the other. A d input only
    feeds a latch's pass gate, which sees the same level on both ends once written,
    so the drivers carry no current in steady state and need not be one a bit.
    """
    lines = [level("dset", "0"), level("dclear", "vdd")]
    nets = ["dset" if code >> bit & 1 else "dclear" for code in codes for bit in range(4, -1, -1)]
    return "\n".join(lines), " ".join(nets)


def line_body(run, band, vctrl, stop, vdd):
    """The line from DC: ph0 rises, and once l8 has followed, ph0 falls."""
    trims, nets = trim_levels([TRIM_MID] * STAGES)
    taps = " ".join(f"l{k}" for k in range(1, STAGES + 1))
    return "\n".join([
        ".option noopiter",
        "vdd vdd 0 {vdd}",
        "",
        "* reference, rising now and falling once l8 has risen",
        reference(run, f"pwl(0 {vdd:g} 20p {vdd:g} 35p 0 {stop * 1e12:.0f}p 0 {stop * 1e12 + 15:.0f}p {vdd:g})"),
        "",
        "* bias, band and trims",
        bias(vctrl),
        f"vb1 b1in 0 {0 if band & 2 else vdd:g}",
        f"vb0 b0in 0 {0 if band & 1 else vdd:g}",
        level("band1", "b1in"),
        level("band0", "b0in"),
        trims,
        "",
        f"xline ph0 {taps} nb pb band1 band0 {nets} vdd 0 line",
        "",
        "* The latches of stages whose output starts high are closed, so the operating",
        "* point alone would leave their state open. Hold them at the input code.",
        *latch_start(TRIM_MID, vdd),
        "",
        "* tap loads outside the line",
        tap_loads(),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop when v(l8) > {0.8 * vdd:.4f}",
        f"tran {STEP} {stop * 1e12:.0f}p",
        "",
        "* The falling edge is moved to just after the stop, so it starts from a settled",
        "* line without simulating idle time or a second operating point.",
        "let fall = time[length(time) - 1] + 5e-12",
        "let fallen = fall + 15e-12",
        f"alter @vref[pwl] = [ 0 {vdd:g} 20e-12 {vdd:g} 35e-12 0 $&fall 0 $&fallen {vdd:g} ]",
        "delete all",
        f"stop when v(l8) < {0.2 * vdd:.4f}",
        "resume",
        f"wrdata {{name}}.txt v(ph0) {' '.join(f'v(l{k})' for k in range(1, STAGES + 1))}",
        'echo "analysis done"',
        ".endc",
    ])


def clocked_body(run, band, vctrl, vdd, name):
    """The line from its operating point, clocked at PERIOD, every trim at mid-scale."""
    trims, nets = trim_levels([TRIM_MID] * STAGES)
    taps = " ".join(f"l{k}" for k in range(1, STAGES + 1))
    half = PERIOD / 2 * 1e12
    stop = CLOCK_EDGE + (WARM_UP + 1.75) * PERIOD
    return "\n".join([
        ".option noopiter",
        "vdd vdd 0 {vdd}",
        "",
        "* reference",
        reference(run, f"pulse({vdd:g} 0 {CLOCK_EDGE * 1e12:.0f}p 15p 15p {half - 15:.1f}p {PERIOD * 1e12:.1f}p)"),
        "",
        "* bias, band and trims",
        bias(vctrl),
        level("band1", "0" if band & 2 else "vdd"),
        level("band0", "0" if band & 1 else "vdd"),
        trims,
        "",
        f"xline ph0 {taps} nb pb band1 band0 {nets} vdd 0 line",
        *latch_start(TRIM_MID, vdd),
        "",
        "* tap loads outside the line",
        tap_loads(),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP} {stop * 1e12:.0f}p",
        f"wrdata {name}.txt v(ph0) {' '.join(f'v(l{k})' for k in range(1, STAGES + 1))}",
        'echo "analysis done"',
        ".endc",
    ])


def starving_current(run, vdd):
    """A stage's NMOS starving current against vctrl, drain at mid-supply."""
    body = f""".option noopiter
vdd vdd 0 {{vdd}}
vc vctrl 0 0
xbias vctrl nb pb vdd 0 rbias
vprobe drain 0 {{vdd/2}}
n_probe drain nb 0 0 nmos_rvt l=40n nfin=20
.control
set wr_singlescale
set wr_vecnames
dc vc 0 {vdd:g} 5m
let current = -i(vprobe)
wrdata current.txt current
echo "analysis done"
.endc
"""
    run.simulate(run.deck("current", "* starving current against vctrl", body))
    rows = [line.split() for line in (run.folder / "current.txt").read_text().splitlines() if line.strip()]
    if len(rows) < 100 or rows[0][-1] != "current":
        raise BenchError("the starving current sweep was not written")
    try:
        values = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError:
        raise BenchError("a row of the starving current sweep is not numeric") from None
    return values[:, 0], values[:, -1]


def clocked(run, band, vctrl, vdd, name):
    """Tap crossing times by ph0's edge: its rising edge after WARM_UP periods and the falling one before."""
    body = clocked_body(run, band, vctrl, vdd, name)
    run.simulate(run.deck(name, "* line clocked at 4 GHz", body, assemblies=("line",)))
    table = read_table(run.folder / f"{name}.txt")
    rises = crossings(table["time"], table["v(ph0)"], vdd / 2, "rise")
    falls = crossings(table["time"], table["v(ph0)"], vdd / 2, "fall")
    if rises.size <= WARM_UP:
        raise MeasureError(f"{name}: ph0 rose {rises.size} times, not {WARM_UP + 1}")
    falls = falls[(falls > rises[0]) & (falls < rises[WARM_UP])]
    if falls.size != WARM_UP:
        raise MeasureError(f"{name}: ph0 fell {falls.size} times between its first rise and the measured one")
    after = {"rise": rises[WARM_UP] - PERIOD / STAGES, "fall": falls[-1] - PERIOD / STAGES}
    return {edge: steady_taps(table, STAGES, vdd / 2, edge, after[edge]) for edge in ("rise", "fall")}


def lanes_body(run, band, vctrl, codes, period, vdd, start=None, first=20e-12):
    """Deck lines of the line with its gates and spines at the lanes, clocked at one period.

    Returns (head, instances, tail), the instances apart so that a mismatch draw
    can retarget them. start holds .ic lines for every node. Without it the
    supply ramps up from zero and ph0 pulses once, which writes every trim and
    gate latch (see settled). Far tap k is tap{k}_4.
    """
    trims, nets = trim_levels(codes)
    taps = " ".join(f"l{k}" for k in range(1, STAGES + 1))
    ps = {"first": first * 1e12, "half": period / 2 * 1e12, "period": period * 1e12, "ramp": POWER_RAMP * 1e12}
    if start is None:
        supply = f"pwl(0 0 {ps['ramp']:.0f}p {vdd:g})"
        source = (f"pwl(0 0 {ps['ramp']:.0f}p {vdd:g} {ps['first']:.1f}p {vdd:g} {ps['first'] + 15:.1f}p 0 "
                  f"{ps['first'] + ps['half']:.1f}p 0 {ps['first'] + ps['half'] + 15:.1f}p {vdd:g})")
    else:
        supply = "{vdd}"
        source = f"pulse({vdd:g} 0 {ps['first']:.1f}p 15p 15p {ps['half'] - 15:.1f}p {ps['period']:.1f}p)"
    head = [
        ".option klu" if start else ".option noopiter",
        f"vdd vdd 0 {supply}",
        "",
        "* reference",
        reference(run, source),
        "",
        "* bias, band, trims and gate enable",
        bias(vctrl),
        level("band1", "0" if band & 2 else "vdd"),
        level("band0", "0" if band & 1 else "vdd"),
        level("gate_en", "0"),
        trims,
    ]
    instances = [f"xline ph0 {taps} nb pb band1 band0 {nets} vdd 0 line"]
    for k in range(1, STAGES + 1):
        spine = "spine_inv" if k % 2 else "spine"
        instances += [f"xgate{k} l{k} gate_en g{k} vdd 0 gate",
                      f"xspine{k} g{k} tap{k}_1 tap{k}_2 tap{k}_3 tap{k}_4 vdd 0 {spine}"]
    tail = [
        "",
        "* lockdet and pd inputs on the taps, and the wire dll.sp adds",
        tap_loads(gates=False),
        *(WIRE.format(net=f"g{k}") for k in range(1, STAGES + 1)),
        "",
        *(start or []),
    ]
    return head, instances, tail


def lanes_probes():
    return "v(ph0) " + " ".join(f"v(l{k}) v(tap{k}_4)" for k in range(1, STAGES + 1))


def lanes_state(run, name, band, vctrl, period, vdd):
    """The line with its lanes after power-up, every trim at mid-scale, as .ic lines."""
    head, instances, tail = lanes_body(run, band, vctrl, [TRIM_MID] * STAGES, period, vdd, first=POWER_UP_EDGE)
    return settled(run, name, head + instances + tail, POWER_UP_EDGE + POWER_UP_SETTLE)


def settled(run, name, lines, stop):
    """The state of a deck after power-up, as .ic lines for every node.

    The line with its gates and spines found no operating point at some points
    (gmin and source stepping both failed at tt), and a plain op can leave a
    latch either way. So the supply ramps up from zero with uic, where every
    node, the devices' internal ones included, starts consistent, and ph0 pulses
    once to write the latches. With every node held at the state reached, Newton
    converges at once, and a later run starts from there once the nodes are
    released.
    """
    body = "\n".join(lines + [".control", "set wr_vecnames", f"tran {STEP} {stop * 1e12:.0f}p uic",
                               f"wrdata {name}.txt all", 'echo "analysis done"', ".endc"])
    run.simulate(run.deck(name, "* power-up", body, assemblies=("line",)))
    rows = [line.split() for line in (run.folder / f"{name}.txt").read_text().splitlines() if line.strip()]
    if len(rows) < 3 or len(rows[0]) != len(rows[-1]):
        raise BenchError(f"{name}: the power-up was not written")
    found = []
    for column, value in zip(rows[0], rows[-1]):
        node = column[2:-1] if column.startswith("v(") else column
        # device-internal nodes (n.X.Y#di), branch currents and the time columns take no .ic
        if "#" in node or node.startswith("n.") or "(" in node or node == "time":
            continue
        found.append(f".ic v({node})={float(value):.6g}")
    if len(found) < 100:
        raise BenchError(f"{name}: only {len(found)} node voltages after power-up")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args()
    inside = "SIGNOFF_DIR" in os.environ
    corner = None if inside and args.corner is None else (args.corner or "tt")
    overrides = {} if args.temp is None else {"temp": args.temp}
    folder = None
    if not inside or corner is not None:
        tag = corner + ("" if args.temp is None else f"_{args.temp:g}C")
        folder = ROOT / "build" / "line" / tag

    try:
        run = Run(folder, corner=corner, overrides=overrides)
        vdd = run.settings["vdd"]
        low, high = thresholds(run)

        # each band at each threshold, both reference edges
        delays = {}
        for band in BANDS:
            for vctrl, stop, end in ((high, STOP_FAST, "fast"), (low, STOP_SLOW, "slow")):
                name = f"band{band}_{end}"
                body = line_body(run, band, vctrl, stop, vdd).replace("{name}", name)
                run.simulate(run.deck(name, "* line from DC, one reference pulse", body, assemblies=("line",)))
                table = read_table(run.folder / f"{name}.txt")
                for edge in ("rise", "fall"):
                    times = tap_times(table, STAGES, vdd / 2, edge)
                    delays[band, end, edge] = (times[-1] - times[0]) / STAGES

        # a band's reach is its mean stage delay over both edges
        spans = [(np.mean([delays[b, "fast", e] for e in ("rise", "fall")]),
                  np.mean([delays[b, "slow", e] for e in ("rise", "fall")])) for b in BANDS]
        overlap = band_overlap(spans)
        fastest, slowest = reach(spans)

        # 4 GHz lock point, first guessed from the band ends and the starving current
        lock_band = first_band(spans, PERIOD / STAGES)
        sweep_v, current = starving_current(run, vdd)
        fast, slow = spans[lock_band]
        fit = current_fit(sweep_v, current, [(high, fast * STAGES), (low, slow * STAGES)])
        vctrl = scaled_vctrl(sweep_v, fit, high, fast * STAGES, PERIOD)
        runs = []
        for index in range(LOCK_RUNS):
            found = clocked(run, lock_band, vctrl, vdd, f"clocked{index}")
            line_delay = found["rise"][-1] - found["rise"][0]
            runs.append((line_delay, np.concatenate([[vctrl], np.diff(found["rise"]), np.diff(found["fall"])])))
            print(f"# clocked run {index}: band {lock_band}, vctrl {vctrl:.5f} V, rising line delay "
                  f"{line_delay * 1e12:.2f} ps")
            try:
                at_lock = at_target(runs, PERIOD, NEAR)
                break
            except MeasureError:
                if index == LOCK_RUNS - 1:
                    raise
            vctrl = scaled_vctrl(sweep_v, fit, vctrl, line_delay, PERIOD)
        lock_vctrl = at_lock[0]
        clocked_spacings = {"rise": at_lock[1:STAGES + 1], "fall": at_lock[STAGES + 1:]}
        spreads = {edge: spacing_spread(np.concatenate([[0.0], np.cumsum(spacings)]))
                   for edge, spacings in clocked_spacings.items()}
    except (BenchError, MeasureError) as error:
        fail(str(error))

    report("vwin_lo_v", low)
    report("vwin_hi_v", high)
    for band in BANDS:
        for end in ("fast", "slow"):
            for edge in ("rise", "fall"):
                report(f"band{band}_{end}_{edge}_ps", delays[band, end, edge] * 1e12)
    for band, (fast, slow) in zip(BANDS, spans):
        report(f"band{band}_fast_ps", fast * 1e12)
        report(f"band{band}_slow_ps", slow * 1e12)
    report("band_overlap_pct", overlap)
    report("stage_delay_min_ps", fastest * 1e12)
    report("stage_delay_max_ps", slowest * 1e12)
    report("lock_band", lock_band)
    report("lock_vctrl_v", lock_vctrl)
    for edge in ("rise", "fall"):
        mean = clocked_spacings[edge].mean()
        print(f"# spacings at the lock point, ph0 {edge}, from the mean: "
              + " ".join(f"{(x - mean) * 1e12:+.2f}" for x in clocked_spacings[edge]) + " ps")
    report("spacing_spread_ps", spreads["rise"] * 1e12)
    report("spacing_spread_fall_ps", spreads["fall"] * 1e12)
    verdict = "meets" if spreads["rise"] * 1e12 <= SPREAD_TARGET_PS else "misses"
    print(f"# spacing_spread_ps {verdict} its target of {SPREAD_TARGET_PS:g} ps, which is no limit row")
    report_cpu()


if __name__ == "__main__":
    main()
