#!/usr/bin/env python3
"""Front-end transistor run: one spacing measured through phmux, samplers and counter.

usage: python3 benches/calfe.py [--corner tt] [--offset 0.01] [--vctrl V]
"""

import argparse
import math
import resource
import sys

import numpy as np

from frontend import beat_cycles, counter_code
from measure import MeasureError, crossings, phase_errors, read_table, spacing
from ngspice import ROOT, BenchError, Run, fail, report

PERIOD = 250e-12
STAGES = 8
BAND = 1
SETTLE = 6e-9

# tap loads outside the line, as in the line bench: an INVx1-sized output gate on
# every tap we do not carry to a spine, one small lockdet input on l3, l5 and l8,
# and the pd input on l8
GATE_LOAD = """n_g{k}p g{k} l{k} vdd vdd pmos_rvt l=20n nfin=3
n_g{k}n g{k} l{k} 0 0 nmos_rvt l=20n nfin=3
"""
SMALL_LOAD = """n_{name}p {name} l{k} vdd vdd pmos_rvt l=20n nfin=1
n_{name}n {name} l{k} 0 0 nmos_rvt l=20n nfin=1
"""


def logic_level(name, high, vdd):
    """A static bit driven by a small inverter, as a logic output would be."""
    source = 0 if high else vdd
    return (f"v{name}_in {name}_in 0 {source}\n"
            f"n_{name}p {name} {name}_in vdd vdd pmos_rvt l=20n nfin=1\n"
            f"n_{name}n {name} {name}_in 0 0 nmos_rvt l=20n nfin=1\n")


def reference_and_line(vdd, vctrl, carried=()):
    """4 GHz reference through refbuf into the line, with its bias, band 1 and every trim at 16."""
    lines = [
        "* reference through a driver inverter and refbuf",
        f"vref src 0 pulse({vdd} 0 {PERIOD / 4:.4g} 15p 15p {PERIOD / 2 - 15e-12:.4g} {PERIOD:.4g})",
        "n_sp ref src vdd vdd pmos_rvt l=20n nfin=3",
        "n_sn ref src 0 0 nmos_rvt l=20n nfin=3",
        "xbuf ref ph0 nb pb band1 band0 vdd 0 refbuf",
        "",
        "* line bias from a bench control voltage, band and trims",
        f"vc vctrl 0 {vctrl:.5f}",
        "xbias vctrl nb pb vdd 0 rbias",
        logic_level("band1", BAND & 2, vdd) + logic_level("band0", BAND & 1, vdd),
        logic_level("one", True, vdd) + logic_level("zero", False, vdd),
        "xline ph0 l1 l2 l3 l4 l5 l6 l7 l8 nb pb band1 band0 "
        + " ".join(["one zero zero zero zero"] * STAGES) + " vdd 0 line",
        "",
        "* tap loads outside the line",
    ]
    for k in range(1, STAGES + 1):
        if k not in carried:
            lines.append(GATE_LOAD.format(k=k).rstrip())
    for k in (3, 5, 8):
        lines.append(SMALL_LOAD.format(name=f"lock{k}", k=k).rstrip())
    lines.append(SMALL_LOAD.format(name="pd8", k=8).rstrip())
    return "\n".join(lines)


def line_delay(run, vctrl):
    """D from ph0 to l8 in steady state at a given control voltage."""
    vdd = run.settings["vdd"]
    body = "\n".join([
        f"vdd vdd 0 pwl(0 0 100p {vdd})",
        reference_and_line(vdd, vctrl),
        ".control",
        f"tran 1p {12 * PERIOD:.4g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata lock.txt v(ph0) v(l8)",
        'echo "analysis done"',
        ".endc",
    ])
    run.simulate(run.deck("lock", "* calfe: line delay at one control voltage", body,
                          assemblies=("line",)))
    table = read_table(run.folder / "lock.txt")
    ph0 = crossings(table["time"], table["v(ph0)"], vdd / 2, "rise")
    l8 = crossings(table["time"], table["v(l8)"], vdd / 2, "rise")
    errors = phase_errors(ph0, l8[l8 > 7 * PERIOD], PERIOD)
    return PERIOD + float(np.mean(errors[-3:]))


def lock_vctrl(run):
    """Secant search on vctrl for D = T; higher vctrl shortens the line."""
    points = [(v, line_delay(run, v)) for v in (0.22, 0.27)]
    for _ in range(5):
        (v0, d0), (v1, d1) = points[-2], points[-1]
        if abs(d1 - PERIOD) < 0.2e-12:
            break
        if d1 == d0:
            raise BenchError("line delay does not move with vctrl")
        v2 = v1 + (PERIOD - d1) * (v1 - v0) / (d1 - d0)
        if not 0.0 < v2 < run.settings["vdd"]:
            raise BenchError(f"band {BAND} does not reach D = T (secant asks for vctrl = {v2:.3f} V)")
        points.append((v2, line_delay(run, v2)))
    vctrl, delay = points[-1]
    if abs(delay - PERIOD) > 0.5e-12:
        raise BenchError(f"vctrl search ended {1e12 * (delay - PERIOD):.2f} ps from D = T")
    return vctrl, delay


def helper_sources(vdd, band, code):
    lines = [logic_level("en", True, vdd)]
    lines += [logic_level(f"band{k}", (band >> k) & 1, vdd).replace(f"band{k}", f"hband{k}")
              for k in range(4)]
    lines += [logic_level(f"code{k}", (code >> k) & 1, vdd) for k in range(9)]
    lines += [
        "xdac code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias ifine vdd 0 hdac",
        "xosc hband3 hband2 hband1 hband0 ibias ifine en hclk vdd 0 helper",
        "xhbuf hclk hda hdb hdd vdd 0 hbuf",
        "xdiv hdd clk_cal vdd 0 div8",
        "cclk clk_cal 0 {5f*cfac}",
    ]
    return "\n".join(lines)


def bias_start(run):
    """Supply ramp with the helper's and hdac's bias filters already settled."""
    # helpernoise imports helper_sources from here, so it is imported only when used
    from helpernoise import start_lines
    return start_lines(run)


def helper_frequency(run, band, code):
    vdd = run.settings["vdd"]
    body = "\n".join([
        *bias_start(run),
        helper_sources(vdd, band, code),
        "cla hda 0 {0.3f*cfac}",
        "clb hdb 0 {0.3f*cfac}",
        f".tran 2p {SETTLE + 3e-9:.4g} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata helper.txt v(hclk)",
        'echo "analysis done"',
        ".endc",
    ])
    run.simulate(run.deck("helper", "* calfe: helper frequency at one band and code", body))
    table = read_table(run.folder / "helper.txt")
    edges = crossings(table["time"], table["v(hclk)"], vdd / 2, "rise")
    edges = edges[edges > SETTLE]
    if edges.size < 5:
        raise BenchError(f"helper does not run at band {band} code {code}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def set_helper(run, offset, frequency_of=None):
    """Band and fine code that put the helper about `offset` above the reference.

    At tt a band step is about 5.6 % and a code about 180 ppm, so each guess lands
    close and the loop only trims the remainder. A higher band and a higher code
    both run the helper faster. frequency_of(run, band, code) runs one guess.
    """
    frequency_of = frequency_of or helper_frequency
    target = (1 + offset) / PERIOD
    band, code = 8, 256
    for _ in range(6):
        freq = frequency_of(run, band, code)
        ratio = math.log(freq / target)
        if abs(ratio) < 0.3 * offset:
            return band, code, freq
        steps = round(ratio / 0.056)
        if steps and 0 <= band - steps <= 15 and abs(ratio) > 0.03:
            band -= steps
        else:
            code = int(min(511, max(0, code - round(ratio / 180e-6))))
    raise BenchError(f"helper ends {1e6 * ratio:.0f} ppm from its target at band {band} code {code}")


def front_end_body(start, vdd, vctrl, band, code, stop):
    counts = " ".join(f"q{i}" for i in range(11, -1, -1))
    return "\n".join([
        *start,
        reference_and_line(vdd, vctrl, carried=(1, 8)),
        "",
        "* phases 8 and 1 through their gates and spines to the far taps",
        logic_level("gate_en", True, vdd),
        "xg8 l8 gate_en k8 vdd 0 gate",
        "xg1 l1 gate_en k1 vdd 0 gate",
        "xsp8 k8 f8a f8b f8c far8 vdd 0 spine",
        "xsp1 k1 f1a f1b f1c far1 vdd 0 spine_inv",
        "",
        "* helper, DAC, buffers and the clk_cal divider",
        helper_sources(vdd, band, code),
        "",
        "* trim 1: sel = 0 sends tap 8 to sampler A and tap 1 to sampler B, no swap.",
        "* The other mux inputs are held low, so their edges do not couple in.",
        logic_level("sel2", False, vdd) + logic_level("sel1", False, vdd)
        + logic_level("sel0", False, vdd) + logic_level("swap", False, vdd),
        "",
        "* window as the logic opens it: from phase 1's beat (B) to phase 8's beat (A).",
        "* The logic synchronises both beats to clk_cal first; here they go straight in.",
        "n_wp1 wp nbb vdd vdd pmos_rvt l=20n nfin=2",
        "n_wp2 window beat_a wp vdd pmos_rvt l=20n nfin=2",
        "n_wn1 window nbb 0 0 nmos_rvt l=20n nfin=1",
        "n_wn2 window beat_a 0 0 nmos_rvt l=20n nfin=1",
        "n_wip nbb beat_b vdd vdd pmos_rvt l=20n nfin=1",
        "n_win nbb beat_b 0 0 nmos_rvt l=20n nfin=1",
        "vclr clr_in 0 pwl(0 0 1n 0 1.02n {vdd})",
        "n_clp clr clr_in vdd vdd pmos_rvt l=20n nfin=1",
        "n_cln clr clr_in 0 0 nmos_rvt l=20n nfin=1",
        "",
        "xfe far8 0 0 0 0 0 0 far1 ph0 sel2 sel1 sel0 swap window clr hda hdb beat_a beat_b",
        f"+ {counts} ovf vdd 0 calfe",
        "",
        "* outputs loaded as by the logic's input flops",
        *[f"cl_{n} {n} 0 {{1f*cfac}}" for n in ["beat_a", "beat_b", "ovf"] + counts.split()],
        "",
        ".control",
        f"tran 1p {stop:.4g} 0 2.5p uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata front.txt v(ph0) v(far8) v(far1) v(beat_a) v(beat_b) v(window) v(xfe.count_ck) "
        + " ".join(f"v({n})" for n in counts.split()),
        'echo "analysis done"',
        ".endc",
    ])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--offset", type=float, default=0.01)
    parser.add_argument("--vctrl", type=float, default=None,
                        help="run the line at this control voltage instead of searching for D = T")
    args = parser.parse_args()
    if not 0.003 <= args.offset <= 0.012:
        fail("the helper offset must lie between 0.3 and 1.2 %")
    run = Run(ROOT / "build" / "calfe" / args.corner, corner=args.corner)
    vdd = run.settings["vdd"]

    try:
        if args.vctrl is None:
            vctrl, delay = lock_vctrl(run)
        else:
            vctrl, delay = args.vctrl, line_delay(run, args.vctrl)
        print(f"line at D = T with vctrl = {vctrl:.4f} V", file=sys.stderr, flush=True)
        band, code, freq = set_helper(run, args.offset)
        print(f"helper at band {band} code {code}, {freq / 1e9:.4f} GHz", file=sys.stderr, flush=True)
        epsilon = freq * PERIOD - 1
        beat = 1 / epsilon
        stop = SETTLE + 1.7 * beat * PERIOD
        body = front_end_body(bias_start(run), vdd, vctrl, band, code, stop)
        run.simulate(run.deck("front", "* calfe: one spacing through the calibration front end", body,
                              assemblies=("line", "calfe")))
        table = read_table(run.folder / "front.txt")
        time = table["time"]

        rises = crossings(time, table["v(beat_b)"], vdd / 2, "rise")
        falls = crossings(time, table["v(beat_b)"], vdd / 2, "fall")
        n_b = beat_cycles(rises[rises > SETTLE], falls[falls > SETTLE], PERIOD)

        opens = crossings(time, table["v(window)"], vdd / 2, "rise")
        closes = crossings(time, table["v(window)"], vdd / 2, "fall")
        opens = opens[opens > SETTLE]
        if opens.size == 0 or not np.any(closes > opens[0]):
            raise MeasureError("no complete counter window")
        shut = closes[closes > opens[0]][0]
        before = counter_code(table, opens[0] - 0.2e-9, vdd / 2)
        after = counter_code(table, shut + 2e-9, vdd / 2)
        count = (after - before) % 4096

        ph8 = crossings(time, table["v(far8)"], vdd / 2, "rise")
        ph1 = crossings(time, table["v(far1)"], vdd / 2, "rise")
        direct = spacing(ph8[ph8 > SETTLE], ph1[ph1 > SETTLE], PERIOD)
    except (BenchError, MeasureError) as error:
        fail(str(error))

    estimate = count * PERIOD / n_b
    report("vctrl_locked_v", vctrl)
    report("line_delay_ps", delay * 1e12)
    report("helper_band", band)
    report("helper_code", code)
    report("helper_offset_ppm", epsilon * 1e6)
    report("beat_cycles", n_b)
    report("window_counts", count)
    report("spacing_from_counts_ps", estimate * 1e12)
    report("spacing_direct_ps", direct * 1e12)
    report("spacing_difference_ps", (estimate - direct) * 1e12)
    report("count_lsb_ps", PERIOD / n_b * 1e12)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
