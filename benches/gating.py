#!/usr/bin/env python3
"""Shortest pulse at the lane taps at 4 GHz while the phase gates open and close and while trims change."""

import argparse
import os

import numpy as np

import measure
import muxsigma
import pulses
from line import GATE_FINS
from ngspice import ROOT, BenchError, Run, fail, report, report_cpu

PERIOD = 250e-12
EDGE = 20e-12
SETTLE = 1.0e-9
# The en sweep runs at 2.5 ps, which moved its shortest pulse at tt by 0.03 ps
# against 2 ps. The line decks stopped at ff on "Timestep too small" at node refin
# at 2.5 ps, so they stay at 2 ps.
STEP = 2.5e-12

# en edges land on each ck edge and just beside it, then on a coarse sweep of the period
FINE = (-2e-12, -0.5e-12, 0.0, 0.5e-12, 2e-12)
COARSE = tuple(k * PERIOD / 8 + PERIOD / 16 for k in range(8))
SPACING = 3

PHASES = {"even": "spine", "odd": "spine_inv"}

# trim change: stages 2 and 3 swing between codes 0 and 31 while the rest hold 16
TRIMMED = {2: "spine", 3: "spine_inv"}
TRIM_HELD = 16
TRIM_TOGGLES = 6
TRIM_STEP = 2e-12
# The line has settled from the supply step by PROBE_SETTLE. The trim run waits a
# whole number of periods, so that its trims change at the same phases of the
# reference as after the 1 ns it waited before.
PROBE_SETTLE = 0.6e-9
TRIM_SETTLE = 3 * PERIOD
# the trims are changed with the line near one period of delay, found band by band
PROBE_BAND = 1
# vctrl points as shares of vdd, inside the window that vwin leaves unflagged (15 to 85 %)
PROBE_VCTRL = (0.2, 0.5, 0.8)
PROBE_PERIODS = 2
# codes 0 and 31 lie several ps apart, so a move under 1 ps means the trim never reached the stage
TRIM_MOVE = 1e-12

STAGE = """
.subckt stagelike in out vdd vss pb nb
n_sp sp pb vdd vdd pmos_rvt l=40n nfin=3
n_p out in sp vdd pmos_rvt l=20n nfin=2
n_n out in sn vss nmos_rvt l=20n nfin=2
n_sn sn nb vss vss nmos_rvt l=40n nfin=2
cw_sp sp 0 {0.15f*wire*cfac}
cw_sn sn 0 {0.15f*wire*cfac}
cnext out 0 {0.6f*wire*cfac}
.ends stagelike
"""


def pwl(edges, start_high):
    """PWL text for a source that starts high or low and switches at each edge time."""
    level = 1 if start_high else 0
    points = [(0.0, level)]
    for time in edges:
        points.append((time - EDGE / 2, level))
        level = 1 - level
        points.append((time + EDGE / 2, level))
    return " ".join(f"{t:.4e} {{{v}*vdd}}" for t, v in points)


def deck_body(schedule, stop, mux_input):
    """Two phases, each a stage-like clock, a gate with its own en and its spine into phmux's input."""
    lines = [STAGE, mux_input,
             "vdd vdd 0 {vdd}",
             "vpb pb 0 {vdd-0.55}",
             "vnb nb 0 0.55",
             f"vref src 0 pulse(0 {{vdd}} 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             f"vrefb srcb 0 pulse({{vdd}} 0 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             "rsrc src ckin_even 200",
             "rsrcb srcb ckin_odd 200",
             "cw_ckin_even ckin_even 0 {1f*wire*cfac}",
             "cw_ckin_odd ckin_odd 0 {1f*wire*cfac}"]
    for phase, spine in PHASES.items():
        lines += [
            f"xck_{phase} ckin_{phase} ck_{phase} vdd 0 pb nb stagelike",
            f"ven_{phase} ensrc_{phase} 0 pwl({pwl(schedule[phase], True)})",
            f"ren_{phase} ensrc_{phase} enin_{phase} 200",
            f"cw_enin_{phase} enin_{phase} 0 {{1f*wire*cfac}}",
            f"xen_{phase} enin_{phase} en_{phase} vdd 0 pb nb stagelike",
            f"xgate_{phase} ck_{phase} en_{phase} q_{phase} vdd 0 gate",
            f"xspine_{phase} q_{phase} {' '.join(f'{phase}{k}' for k in range(1, 5))} vdd 0 {spine}",
            f"xmux_{phase} {phase}4 vdd 0 muxinput",
            f"cw_q_{phase} q_{phase} 0 {{0.15f*wire*cfac}}",
        ]
    probes = " ".join(f"v(ck_{p}) v(en_{p}) " + " ".join(f"v({p}{k})" for k in range(1, 5))
                      for p in PHASES)
    lines += [
        "* uic skips the operating point, whose gmin stepping can stop on a singular matrix with the latches",
        ".option klu",
        f".tran {STEP} {stop} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata waves.txt {probes}",
        'echo "analysis done"',
        ".endc",
    ]
    return "\n".join(lines)


def ck_edges(table, phase, supply):
    time, value = table["time"], table[f"v(ck_{phase})"]
    keep = time > SETTLE
    return (measure.crossings(time[keep], value[keep], supply / 2, "rise"),
            measure.crossings(time[keep], value[keep], supply / 2, "fall"))


def en_delays(table, phase, supply, source_edges):
    """Delay from the en source's switching to the en pin, for a rising and a falling pin."""
    time, value = table["time"], table[f"v(en_{phase})"]
    rises = measure.crossings(time, value, supply / 2, "rise")
    falls = measure.crossings(time, value, supply / 2, "fall")
    if rises.size != 1 or falls.size != 1:
        raise BenchError(f"en_{phase} made {rises.size} rises and {falls.size} falls, one each expected")
    # the source starts high and the stage inverts, so the pin rises on the first edge
    return rises[0] - source_edges[0], falls[0] - source_edges[1]


def schedule_for(rise_edges, fall_edges, delay_up, delay_down):
    """Source edge times that put the en pin on each target offset from a ck edge.

    Every target is taken once by a rising and once by a falling en, and the
    toggles sit SPACING periods apart so each en state shows whole pulses.
    """
    first_rise = rise_edges[0]
    first_fall = fall_edges[fall_edges > first_rise][0]
    targets = [(edge, offset) for edge in (first_rise, first_fall) for offset in FINE]
    targets += [(first_rise, offset) for offset in COARSE]
    plan = targets + targets[1:] + targets[:1]
    times = []
    for index, (edge, offset) in enumerate(plan):
        pin = edge + (index + 1) * SPACING * PERIOD + offset
        times.append(pin - (delay_up if index % 2 == 0 else delay_down))
    return times


def gating_half(run, supply):
    """Shortest tap pulse, in s, with en switched on and beside every ck edge."""
    mux_input = muxsigma.input_load_cell(run.netlist.read_text())
    probe = {phase: [SETTLE + 0.3e-9, SETTLE + 0.9e-9] for phase in PHASES}
    run.simulate(run.deck("gating_probe", "* gating: ck edges and en delays",
                          deck_body(probe, SETTLE + 1.3e-9, mux_input)))
    table = measure.read_table(run.folder / "waves.txt")
    schedule = {}
    for phase in PHASES:
        rises, falls = ck_edges(table, phase, supply)
        delay_up, delay_down = en_delays(table, phase, supply, probe[phase])
        schedule[phase] = schedule_for(rises, falls, delay_up, delay_down)

    stop = max(max(times) for times in schedule.values()) + SPACING * PERIOD
    run.simulate(run.deck("gating", "* gating: en switched across the ck period",
                          deck_body(schedule, stop, mux_input)))
    table = measure.read_table(run.folder / "waves.txt")
    keep = table["time"] > SETTLE
    worst = None
    for phase in PHASES:
        time = table["time"]
        en = np.r_[measure.crossings(time, table[f"v(en_{phase})"], supply / 2, "rise"),
                   measure.crossings(time, table[f"v(en_{phase})"], supply / 2, "fall")]
        approach = pulses.nearest_distance(en, np.r_[ck_edges(table, phase, supply)])
        ck_width, _ = pulses.shortest(table["time"][keep], table[f"v(ck_{phase})"][keep], supply)
        print(f"{phase}: closest en edge to a ck edge {approach * 1e12:.2f} ps, "
              f"shortest ck pulse {ck_width * 1e12:.2f} ps")
        for k in range(1, 5):
            name = f"v({phase}{k})"
            width, count = pulses.shortest(table["time"][keep], table[name][keep], supply)
            stretches = pulses.quiet_stretches(table["time"][keep], table[name][keep], supply, 1.5 * PERIOD)
            # the last off window runs to the end of the record, so it has no closing edge
            expected = len(schedule[phase]) // 2 - 1
            if stretches < expected:
                raise BenchError(f"{name} was gated off {stretches} times, {expected} expected")
            print(f"{name}: shortest {width * 1e12:.2f} ps over {count} pulses, gated off {stretches} times")
            worst = width if worst is None else min(worst, width)
    return worst


def trim_body(stop, vctrl, band, toggles, analysis, mux_input):
    """Reference, refbuf and the line, with gates and spines on l2 and l3 and their trims switched."""
    moving = TRIMMED if toggles else {}
    trims = []
    for stage in range(1, 9):
        for bit in range(4, -1, -1):
            if stage in moving:
                trims.append(f"trim{stage}_{bit}")
            else:
                trims.append("vdd" if (TRIM_HELD >> bit) & 1 else "0")
    lines = [STAGE, mux_input,
             "vdd vdd 0 {vdd}",
             "vpb pb_src 0 {vdd-0.55}",
             "vnb nb_src 0 0.55",
             f"vref src 0 pulse({{vdd}} 0 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             "rref src refin 200",
             "cw_refin refin 0 {1f*wire*cfac}",
             "n_ref_p ref refin vdd vdd pmos_rvt l=20n nfin=3",
             "n_ref_n ref refin 0 0 nmos_rvt l=20n nfin=3",
             "cw_ref ref 0 {1f*wire*cfac}",
             "xrefbuf ref ph0 nb pb band1 band0 vdd 0 refbuf",
             f"vctrl vctrl 0 {vctrl:.5f}",
             "xbias vctrl nb pb vdd 0 rbias",
             f"vband1 band1 0 {{{(band >> 1) & 1}*vdd}}",
             f"vband0 band0 0 {{{band & 1}*vdd}}",
             "xline ph0 " + " ".join(f"l{k}" for k in range(1, 9)) + " nb pb band1 band0",
             "+ " + " ".join(trims) + " vdd 0 line"]

    # trim codes switch between 0 and 31, 3/8 of a period later each time, each bit from an
    # INVx1-sized inverter because the trim latch inputs are pass gates that a starved driver cannot hold
    for stage in moving:
        edges = [TRIM_SETTLE + (3 * i + 1) * PERIOD + i * 3 * PERIOD / 8 for i in range(toggles)]
        lines += [f"vtrim{stage} trimsrc{stage} 0 pwl({pwl(edges, True)})",
                  f"rtrim{stage} trimsrc{stage} trimin{stage} 200",
                  f"cw_trimin{stage} trimin{stage} 0 {{1f*wire*cfac}}"]
        for bit in range(5):
            net = f"trim{stage}_{bit}"
            lines += [f"n_{net}_p {net} trimin{stage} vdd vdd pmos_rvt l=20n nfin=3",
                      f"n_{net}_n {net} trimin{stage} 0 0 nmos_rvt l=20n nfin=3",
                      f"cw_{net} {net} 0 {{1f*wire*cfac}}"]

    # gate and spine on the phases under test, the input of a gate on every other tap
    for stage, spine in TRIMMED.items():
        taps = " ".join(f"p{stage}_{k}" for k in range(1, 5))
        lines += [f"xgate{stage} l{stage} vdd q{stage} vdd 0 gate",
                  f"xspine{stage} q{stage} {taps} vdd 0 {spine}",
                  f"xmux{stage} p{stage}_4 vdd 0 muxinput",
                  f"cw_q{stage} q{stage} 0 {{0.15f*wire*cfac}}"]
    for stage in range(1, 9):
        if stage not in TRIMMED:
            lines += [f"n_g{stage}_p g{stage} l{stage} vdd vdd pmos_rvt l=20n nfin={GATE_FINS}",
                      f"n_g{stage}_n g{stage} l{stage} 0 0 nmos_rvt l=20n nfin={GATE_FINS}"]

    # wire loads of the line's nets, as in the DLL
    lines += [f"cw_{net} {net} 0 {{0.15f*wire*cfac}}" for net in ["ph0", "nb", "pb"] + [f"l{k}" for k in range(1, 9)]]

    # lockdet and pd inputs, which the line expects outside it
    for name, stage in (("k3", 3), ("k5", 5), ("k8", 8), ("p8", 8)):
        lines += [f"n_{name}_p {name} l{stage} vdd vdd pmos_rvt l=20n nfin=1",
                  f"n_{name}_n {name} l{stage} 0 0 nmos_rvt l=20n nfin=1"]

    probes = "v(ph0) " + " ".join(f"v(l{k})" for k in range(1, 9)) + " "
    probes += " ".join(f"v(trim{s}_4) " + " ".join(f"v(p{s}_{k})" for k in range(1, 5)) for s in moving)
    lines += ["* uic skips the operating point, whose gmin stepping can stop on a singular matrix with the latches",
              "* and KLU, which lost the line's operating point, needs none to find",
              ".option klu",
              ".control", *analysis(probes), 'echo "analysis done"', ".endc"]
    return "\n".join(lines)


def line_delay(table, supply, start):
    """ph0 to l8 through the eight stages, from the mean delay of each."""
    keep = table["time"] > start
    time = table["time"][keep]
    nodes = ["v(ph0)"] + [f"v(l{k})" for k in range(1, 9)]
    rising = [measure.crossings(time, table[n][keep], supply / 2, "rise") for n in nodes]
    falling = [measure.crossings(time, table[n][keep], supply / 2, "fall") for n in nodes]
    # stages invert, so a rise at ph0 reaches the odd taps as a fall
    total = sum(measure.spacing(rising[k] if k % 2 == 0 else falling[k],
                                falling[k + 1] if k % 2 == 0 else rising[k + 1], PERIOD)
                for k in range(8))
    return total, rising, falling


def probe_delays(run, supply, band, points, name):
    """Line delay at each vctrl point in one deck, inf where pulses are lost."""
    stop = PROBE_SETTLE + PROBE_PERIODS * PERIOD

    def analysis(probes):
        steps = ["set wr_singlescale", "set wr_vecnames"]
        for index, vctrl in enumerate(points):
            steps += [f"alter vctrl dc = {vctrl:.5f}", f"tran {TRIM_STEP} {stop} uic",
                      f"wrdata probe{index}.txt {probes}"]
        return steps

    body = trim_body(stop, points[0], band, 0, analysis, muxsigma.input_load_cell(run.netlist.read_text()))
    run.simulate(run.deck(name, "* gating: line delay across the control window", body, assemblies=("line",)))
    delays = []
    for index in range(len(points)):
        table = measure.read_table(run.folder / f"probe{index}.txt")
        # a line too slow for 4 GHz swallows pulses, which reads as longer than any period
        delays.append(line_delay(table, supply, PROBE_SETTLE)[0] if full_swing(table, supply) else np.inf)
    return delays


def operating_point(run, supply):
    """Band and vctrl that put the line delay near one period.

    Each band is run at a few vctrl values across the control window, and the
    period is found between two of them. A band that is faster than a period
    at the bottom of the window hands over to the next slower band after that
    one probe, and one slower than a period even at the top to the next faster band.
    """
    points = [share * supply for share in PROBE_VCTRL]
    band, tried = PROBE_BAND, set()
    while 0 <= band <= 3 and band not in tried:
        tried.add(band)
        # the slow end alone shows a band that is too fast, and saves the other probes
        delays = probe_delays(run, supply, band, points[:1], f"gating_line{band}")
        if delays[0] >= PERIOD:
            delays += probe_delays(run, supply, band, points[1:], f"gating_line{band}_rest")
        else:
            print(f"band {band}: line delay {delays[0] * 1e12:.1f} ps at vctrl {points[0]:.3f} V")
            band += 1
            continue
        shown = ", ".join("pulses lost" if np.isinf(d) else f"{d * 1e12:.1f} ps" for d in delays)
        print(f"band {band}: line delay {shown} at vctrl " + ", ".join(f"{v:.3f}" for v in points) + " V")
        if delays[-1] > PERIOD:
            band -= 1
            continue
        for index in range(len(points) - 1):
            slow, fast = delays[index], delays[index + 1]
            if slow >= PERIOD >= fast:
                if np.isinf(slow):
                    return band, points[index + 1]
                guess = points[index] + (points[index + 1] - points[index]) * (slow - PERIOD) / (slow - fast)

                # The delay bends with vctrl, so the line is run once more at the guess and
                # one secant step is taken towards the probe point on the other side of a period.
                (delay,) = probe_delays(run, supply, band, [guess], f"gating_secant{band}")
                print(f"band {band}: line delay {delay * 1e12:.1f} ps at vctrl {guess:.3f} V")
                if np.isinf(delay):
                    return band, points[index + 1]
                other = index if delay < PERIOD else index + 1
                return band, guess + (points[other] - guess) * (PERIOD - delay) / (delays[other] - delay)
        raise BenchError(f"band {band}: the line delay does not fall steadily with vctrl")
    raise BenchError("no band puts the line delay at one period inside the control window")


def full_swing(table, supply):
    """True when every tap passes as many rising edges as ph0, so no pulse was swallowed."""
    keep = table["time"] > PROBE_SETTLE
    count = measure.crossings(table["time"][keep], table["v(ph0)"][keep], supply / 2, "rise").size
    return all(measure.crossings(table["time"][keep], table[f"v(l{k})"][keep], supply / 2, "rise").size
               >= count - 1 for k in range(1, 9))


def trim_half(run, supply):
    """Shortest tap pulse, in s, while the trims of a gated-on even and odd stage change."""
    band, vctrl = operating_point(run, supply)
    stop = TRIM_SETTLE + (3 * TRIM_TOGGLES + 2) * PERIOD

    def analysis(probes):
        return [f"tran {TRIM_STEP} {stop} uic", "set wr_singlescale", "set wr_vecnames",
                f"wrdata trim_waves.txt {probes}"]

    body = trim_body(stop, vctrl, band, TRIM_TOGGLES, analysis, muxsigma.input_load_cell(run.netlist.read_text()))
    run.simulate(run.deck("gating_trim", "* gating: trim changes on gated-on phases", body, assemblies=("line",)))
    table = measure.read_table(run.folder / "trim_waves.txt")
    delay, rising, falling = line_delay(table, supply, TRIM_SETTLE)
    print(f"line delay {delay * 1e12:.1f} ps at vctrl {vctrl:.3f} V, band {band}")
    keep = table["time"] > TRIM_SETTLE
    time = table["time"][keep]
    for stage in TRIMMED:
        switched = measure.crossings(time, table[f"v(trim{stage}_4)"][keep], supply / 2, "rise").size
        if switched != TRIM_TOGGLES // 2:
            raise BenchError(f"trim{stage} rose {switched} times, {TRIM_TOGGLES // 2} expected")
        span = max(np.ptp(pulses.follow_delays(rising[stage - 1], falling[stage])),
                   np.ptp(pulses.follow_delays(falling[stage - 1], rising[stage])))
        print(f"stage {stage} delay moved {span * 1e12:.2f} ps with its trim")
        if span < TRIM_MOVE:
            raise BenchError(f"stage {stage} moved {span * 1e12:.2f} ps, so its trim did not act")

    worst = None
    for stage in TRIMMED:
        for k in range(1, 5):
            name = f"v(p{stage}_{k})"
            width, count = pulses.shortest(time, table[name][keep], supply)
            print(f"{name}: shortest {width * 1e12:.2f} ps over {count} pulses")
            worst = width if worst is None else min(worst, width)
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff outside signoff")
    args = parser.parse_args()
    inside = "SIGNOFF_DIR" in os.environ and args.corner is None
    folder = None if inside else ROOT / "build" / "gating" / (args.corner or "tt")
    try:
        run = Run(folder, corner=None if inside else (args.corner or "tt"))
        supply = float(run.settings["vdd"])
        gating = gating_half(run, supply)
        report("gating_min_pulse_pct", 100 * gating / PERIOD)
        trim = trim_half(run, supply)
        report("trim_min_pulse_pct", 100 * trim / PERIOD)
        report("min_pulse_pct", 100 * min(gating, trim) / PERIOD)
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
    report_cpu()


if __name__ == "__main__":
    main()
