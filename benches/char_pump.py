#!/usr/bin/env python3
"""Phase detector and pump figures for the phase-domain model (pump.json)."""

import argparse
import json
import os
import re
import resource
from pathlib import Path

import numpy as np

import measure
import pulses
import pumpcharge
from ngspice import ROOT, BenchError, Run, fail, measured, report

PERIOD = 250e-12
EDGE = 15e-12
SOURCE_OHMS = 100
START = 100e-12
ENABLE_AT = START + 0.5 * PERIOD
VCTRL_FRACTION = 0.5
VPRE_FRACTION = 0.9

# fb skew against ref and cycles for each segment. pd takes ref only after the first fb edge that
# follows en, so fb starts well ahead and the first pairing is a plain dn pulse.
SEGMENTS = ((-50e-12, 2), (-5e-12, 8), (0.0, 6), (5e-12, 6))
SETTLED = 3

# the pump current follows vctrl, so it is also swept at these shares of vdd
FRACTIONS = np.linspace(0.10, 0.90, 17)


def clock_pwl(rises, stop):
    points = ["0 0"]
    for rise in rises:
        if rise + PERIOD / 2 + EDGE >= stop:
            break
        points += [f"{rise * 1e12:.3f}p 0", f"{(rise + EDGE) * 1e12:.3f}p {{vdd}}",
                   f"{(rise + PERIOD / 2) * 1e12:.3f}p {{vdd}}", f"{(rise + PERIOD / 2 + EDGE) * 1e12:.3f}p 0"]
    points.append(f"{stop * 1e12:.3f}p 0")
    return "pwl(" + " ".join(points) + ")"


def driver(source, out, supply):
    """Two kit inverters, a 1+1 fin into a 2+2 fin, from the source resistor to out."""
    return [f"x{out}1 0 {supply} {source} {out}_n INVxp33_ASAP7_75t_R",
            f"x{out}2 0 {supply} {out}_n {out} INVxp67_ASAP7_75t_R"]


def pump_deck(supply):
    skew = np.concatenate([np.full(count, value) for value, count in SEGMENTS])
    cycles = skew.size + 1
    ref = START + PERIOD * np.arange(cycles + 1)
    fb = ref[:skew.size] + skew
    stop = START + cycles * PERIOD
    body = [
        "vsupply vdd 0 {vdd}",
        "vdrive drive 0 {vdd}",
        f"vref sref 0 {clock_pwl(ref, stop)}",
        f"vfb sfb 0 {clock_pwl(fb, stop)}",
        f"ven sen 0 pwl(0 0 {ENABLE_AT * 1e12:.1f}p 0 {(ENABLE_AT + EDGE) * 1e12:.1f}p {{vdd}})",
        f"rref sref bref {SOURCE_OHMS}",
        f"rfb sfb bfb {SOURCE_OHMS}",
        f"ren sen ben {SOURCE_OHMS}",
        *driver("bref", "ref", "drive"),
        *driver("bfb", "fb", "drive"),
        *driver("ben", "en", "drive"),
        "xpd ref fb en up upb dn dnb vdd 0 pd",
        "xcp up upb dn dnb 0 vdd vctrl pb vdd 0 cp",
        "xbias vctrl nb pb vdd 0 rbias",
        f"vvctrl vctrl 0 {VCTRL_FRACTION * supply:.4f}",
        f".tran 1p {stop * 1e12:.1f}p",
        # rshunt lets the operating point through stack nodes left between two off devices at -40 C
        ".options method=trap rshunt=1e10",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata pump.txt i(vvctrl) i(vsupply) v(upb) v(dn)",
        'echo "analysis done"',
        ".endc",
    ]
    windows = []
    end = START
    for _, count in SEGMENTS:
        end += count * PERIOD
        windows.append((end - SETTLED * PERIOD, end))
    return "\n".join(body), windows[1:]


def preset_deck(supply):
    body = [
        "vsupply vdd 0 {vdd}",
        f"vpre spre 0 pwl(0 0 {START * 1e12:.1f}p 0 {(START + EDGE) * 1e12:.1f}p {{vdd}})",
        f"rpre spre bpre {SOURCE_OHMS}",
        *driver("bpre", "pre", "vdd"),
        f"vvpre vpre 0 {VPRE_FRACTION * supply:.4f}",
        "xcp 0 vdd 0 vdd pre vpre vctrl pb vdd 0 cp",
        "xbias vctrl nb pb vdd 0 rbias",
        # vctrl starts held at 0.1 vdd and is let go as pre rises
        f"vhold hold 0 {0.1 * supply:.4f}",
        f"vlet let 0 pwl(0 1 {(START - 2 * EDGE) * 1e12:.1f}p 1 {(START - EDGE) * 1e12:.1f}p 0)",
        "shold vctrl hold let 0 holdswitch",
        ".model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12",
        ".tran 1p 4n",
        # rshunt lets the operating point through stack nodes left between two off devices at -40 C
        ".options method=trap rshunt=1e10",
        ".control",
        "run",
        "meas tran vctrl_end find v(vctrl) at=4n",
        f"meas tran settle when v(vctrl)={VPRE_FRACTION * supply - 0.005:.4f} rise=1",
        'echo "analysis done"',
        ".endc",
    ]
    return "\n".join(body)


def sink_deck(vdd):
    """The pump's sink current against vctrl, with dn held on and both up switches off."""
    return "\n".join([
        "vsupply vdd 0 {vdd}",
        f"vhold vctrl 0 {0.5 * vdd:.4f}",
        "xbias vctrl nb pb vdd 0 rbias",
        f"xcp vdd vdd vdd 0 0 {0.5 * vdd:.4f} vctrl pb vdd 0 cp",
        ".options rshunt=1e10",
        f".dc vhold {FRACTIONS[0] * vdd:.6f} {FRACTIONS[-1] * vdd + 1e-5:.6f} {(FRACTIONS[1] - FRACTIONS[0]) * vdd:.6f}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata sink.txt i(vhold)",
        'echo "analysis done"',
        ".endc",
    ])


def sink_current(path, vctrl):
    """Sink current at each control voltage from the DC sweep's table, in A."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[0] != vctrl.size or table.shape[1] != 2 or not np.allclose(table[:, 0], vctrl, atol=1e-4):
        raise measure.MeasureError(f"{path} does not hold the sweep's {vctrl.size} points")
    if not np.all(np.isfinite(table[:, 1])):
        raise measure.MeasureError(f"{path} holds a current that is not finite")
    return np.abs(table[:, 1])


def gate_widths(table, start, stop, supply):
    """Mean upb low time and dn high time in [start, stop], the on times of the switches into vctrl."""
    keep = (table["time"] >= start) & (table["time"] <= stop)
    time = table["time"][keep]
    _, upb_low = pulses.widths(time, table["v(upb)"][keep], supply / 2)
    dn_high, _ = pulses.widths(time, table["v(dn)"][keep], supply / 2)
    # the low stretches of dn and high stretches of upb between pulses are long; keep the pulses
    upb_low = upb_low[upb_low < PERIOD / 2]
    dn_high = dn_high[dn_high < PERIOD / 2]
    if upb_low.size == 0 or dn_high.size == 0:
        raise measure.MeasureError("no upb or dn pulse in the window")
    return float(upb_low.mean()), float(dn_high.mean())


def c_ctrl_ff():
    """C_ctrl as written in spice/cp.sp, so the model never carries a stale copy."""
    found = re.search(r"^c_ctrl\s+vctrl\s+vss\s+\{([0-9.]+)f\*cfac\}", (ROOT / "spice" / "cp.sp").read_text(), re.M)
    if not found:
        raise BenchError("no c_ctrl line in spice/cp.sp")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()

    inside = "SIGNOFF_DIR" in os.environ and args.corner is None
    corner = None if inside else args.corner or "tt"
    folder = Path(os.environ["SIGNOFF_DIR"]) / "pump" if inside else ROOT / "build" / "pump" / corner
    try:
        run = Run(folder, corner=corner)
        supply = run.settings["vdd"]
        body, windows = pump_deck(supply)
        run.simulate(run.deck("pump", "* pd and cp charge per cycle", body))
        table = measure.read_table(run.folder / "pump.txt")
        late, zero, early = (pumpcharge.charge_per_cycle(table["time"], table["i(vvctrl)"], *windows[i], PERIOD)
                             for i in (2, 1, 0))
        up_width, dn_width = gate_widths(table, *windows[1], supply)
        drawn = -pumpcharge.charge_per_cycle(table["time"], table["i(vsupply)"], *windows[1], PERIOD) / PERIOD
        c_ctrl = c_ctrl_ff()
        preset = run.simulate(run.deck("preset", "* cp preset switch", preset_deck(supply)))
        vpre = measured(preset, "vctrl_end")
        settle = measured(preset, "settle") - START
        sweep_v = FRACTIONS * supply
        run.simulate(run.deck("sink", "* pump sink current against vctrl", sink_deck(supply)))
        sink = sink_current(run.folder / "sink.txt", sweep_v)
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))

    step = SEGMENTS[3][0]
    icp_up = (late - zero) / step
    icp_dn = (zero - early) / step
    reset = dn_width
    # what the current mismatch over the reset pulse does not explain goes to the detector's own offset
    pd_offset = (zero - (icp_up - icp_dn) * reset) / icp_up
    # the loop settles where the charge per cycle is zero; positive means fb settles late
    static = -zero / (0.5 * (icp_up + icp_dn))
    if min(icp_up, icp_dn) <= 0:
        fail(f"pump currents are not positive (up {icp_up:.3e} A, dn {icp_dn:.3e} A)")

    figures = {
        "corner": run.settings["name"],
        "icp_up_ua": icp_up * 1e6,
        "icp_dn_ua": icp_dn * 1e6,
        "c_ctrl_ff": c_ctrl * run.settings["cfac"],
        "vpre_v": vpre,
        "reset_ps": reset * 1e12,
        "pd_offset_ps": pd_offset * 1e12,
        # icp_up_ua and icp_dn_ua hold at 0.5 vdd only; the sink's current moves with the voltage across it
        "icp_track": {"vctrl_v": [round(float(v), 5) for v in sweep_v],
                      "icp_ua": [round(float(i) * 1e6, 3) for i in sink],
                      "reference_v": round(VCTRL_FRACTION * supply, 5),
                      "source": "sink current with dn held on, DC sweep of vctrl through rbias"},
    }
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "pump.json").write_text(json.dumps(figures, indent=2) + "\n")
    for key, value in figures.items():
        if key not in ("corner", "icp_track"):
            report(key, value)
    report("pump_static_offset_ps", static * 1e12)
    report("pd_width_difference_ps", (up_width - dn_width) * 1e12)
    report("preset_settle_ps", settle * 1e12)
    report("pd_cp_power_uw", drawn * supply * 1e6)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("char_pump_cpu_s", cpu.ru_utime + cpu.ru_stime, digits=3)


if __name__ == "__main__":
    main()
