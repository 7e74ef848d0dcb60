#!/usr/bin/env python3
"""Loop gain per cycle at every band's lock points between 3.2 and 4.8 GHz."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import char_stage
from char_pump import c_ctrl_ff
import loopgain
import measure
from ngspice import ROOT, BenchError, Run, fail, report, report_cpu

BANDS = (0, 1, 2, 3)
STAGES = 8
FRACTIONS = np.linspace(0.10, 0.90, 17)
PERIODS = (1 / 4.8e9, 1 / 3.2e9)
WINDOW = (0.15, 0.85)
LIMIT = 0.4

# the ff walk stopped on "Timestep too small" at 2 ps, so every corner walks at 1 ps
char_stage.STEP = "1p"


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
    return np.abs(table[:, 1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of the locked table (default tt outside signoff)")
    args = parser.parse_args()
    inside = "SIGNOFF_DIR" in os.environ and args.corner is None
    corner = None if inside else (args.corner or "tt")
    folder = None if inside else ROOT / "build" / "bandgain" / corner
    try:
        run = Run(folder, corner=corner)
        vdd = run.settings["vdd"]
        vctrl = FRACTIONS * vdd
        delays = {band: np.array(char_stage.walk(run, vdd, band, vctrl)) * 1e-12 for band in BANDS}
        run.simulate(run.deck("sink", "* pump sink current against vctrl", sink_deck(vdd)))
        icp = sink_current(run.folder / "sink.txt", vctrl)
        capacitor = c_ctrl_ff() * 1e-15 * run.settings["cfac"]
        found = loopgain.band_gains(vctrl, delays, icp, capacitor, STAGES, PERIODS,
                                    (WINDOW[0] * vdd, WINDOW[1] * vdd))
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
    for band, v, k, g in found:
        print(f"band {band} at {v:.3f} V: {k * 1e12:.0f} ps/V, gain {g:.3f} a cycle", file=sys.stderr)
    band, v, k, worst = max(found, key=lambda row: row[3])
    report("gain_per_cycle_max", worst)
    report("gain_max_band", band)
    report("gain_max_vctrl_v", v)
    report("gain_per_cycle_min", min(row[3] for row in found))
    report("icp_mid_ua", float(np.interp(0.5 * vdd, vctrl, icp)), 1e6)
    report("gain_within_limit", int(worst <= LIMIT))
    report_cpu()


if __name__ == "__main__":
    main()
