#!/usr/bin/env python3
"""Writes the datasheet's plots from bench outputs.

usage: python3 doc/plots.py --stage STAGE.json --helper HELPER.json --startup STARTUP.txt
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import edges  # noqa: E402
import measure  # noqa: E402


def stage_tuning(path, out):
    data = json.loads(Path(path).read_text())
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    for band, delays in sorted(data["delay_ps"].items()):
        axes.plot(data["vctrl"], delays, marker=".", label=f"band {band}")
    axes.axvspan(data["vwin_lo"], data["vwin_hi"], color="0.92", zorder=0, label="vwin window")
    axes.axhline(26.0, color="0.4", lw=0.8, ls="--")
    axes.axhline(39.1, color="0.4", lw=0.8, ls="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("stage delay (ps)")
    axes.set_title(f"Stage delay, {data['corner']} {data['temp']} C, trims at 16", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def helper_tuning(path, out):
    data = json.loads(Path(path).read_text())
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    for band, points in sorted(data["bands"].items(), key=lambda item: int(item[0])):
        axes.plot(points["codes"], points["f_ghz"], marker=".", lw=0.8)
    axes.axhspan(3.2, 4.806, color="0.92", zorder=0)
    axes.set_xlabel("fine code")
    axes.set_ylabel("helper frequency (GHz)")
    axes.set_title(f"Helper, 16 bands, {data['corner']} {data['temp']} C", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def lock_transient(path, out):
    """Line delay and vctrl of the start-up bench's run, from the minimum-delay preset."""
    table = measure.read_table(path)
    time = table["time"]
    vdd = float(np.max(table["v(xdll.ph0)"]))
    ph0 = measure.crossings(time, table["v(xdll.ph0)"], vdd / 2)
    l8 = measure.crossings(time, table["v(xdll.l8)"], vdd / 2)
    period = float(np.median(np.diff(ph0)))
    delays = edges.launch_delays(ph0, l8)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    top.plot((ph0[:delays.size] + delays) * 1e9, delays * 1e12, marker=".", lw=0.8)
    top.axhline(period * 1e12, color="0.4", lw=0.8, ls="--")
    top.set_ylabel("line delay D (ps)")
    bottom.plot(time * 1e9, table["v(vctrl)"], lw=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    corner = Path(path).parent.name
    top.set_title(f"Start-up from the minimum-delay end, {corner}, {1e-9 / period:.1f} GHz, transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stage", required=True)
    parser.add_argument("--helper", required=True)
    parser.add_argument("--startup", required=True)
    args = parser.parse_args()
    stage_tuning(args.stage, ROOT / "doc" / "stage_tuning.png")
    helper_tuning(args.helper, ROOT / "doc" / "helper_tuning.png")
    lock_transient(args.startup, ROOT / "doc" / "lock_transient.png")


if __name__ == "__main__":
    main()
