#!/usr/bin/env python3
"""Helper characterisation for the phase-domain model: frequency of every band at
codes 0, 256 and 511, and an estimate of the accumulated jitter.

The jitter is an estimate of thermal noise only. We take the ring's own power
and frequency from the same transient and use the ring formula of Abidi
("Phase noise and jitter in CMOS ring oscillators", JSSC 2006, eq. 23):
L(df) = 8/(3 eta) * kT/P * (Vdd/Vchar) * (f0/df)^2, with eta = 0.9 and
Vdd/Vchar = gamma*Vdd/(Vgs - Vt) = 8, a starving device at about 0.13 V of
overdrive with gamma = 1.5 (an assumption, not a simulated figure). Flicker
noise of the starving devices and of the DAC is not in it, so the figure is a
lower bound. The accumulated jitter over tau is sqrt(L(df) df^2 / f0^2 * tau).

usage: python3 benches/char_helper.py --out DIR [--corner tt] [--temp 25]
Writes DIR/helper.json and runs ngspice in DIR/char_helper. Under signoff the
corner and temperature come from the SIGNOFF_* environment unless --corner is given.
"""

import argparse
import json
import math
import os
from pathlib import Path

import measure
from helper import BANDS, SETTLE_BAND, SETTLE_CODE, SETTLE_START, STEP, TOP, Schedule, frequency
from ngspice import BenchError, Run, fail, report

CODES = (0, 256, TOP)
WINDOW = 3e-9
NOISE_BAND = 8
BOLTZMANN = 1.380649e-23
ETA = 0.9
VDD_OVER_VCHAR = 8.0
TAU = 100e-9
OFFSET = 1e6


def deck(run, schedule):
    vdd = run.settings["vdd"]
    sources = "".join(schedule.bit_source(f"vb{k}", f"band{k}", vdd, k, "band") for k in range(4))
    sources += "".join(schedule.bit_source(f"vc{k}", f"code{k}", vdd, k, "code") for k in range(9))
    body = f"""vdd vdd 0 pwl(0 0 100p {vdd})
vosc vddosc 0 pwl(0 0 100p {vdd})
ven en_src 0 pwl(0 0 1n 0 1.02n {vdd})
ren en_src en 1k
{sources}
xdac code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias vdd 0 hdac
xosc band3 band2 band1 band0 ibias en hclk vddosc 0 helper
xbuf hclk outa outb outd vdd 0 hbuf
cld outd 0 1f
cla outa 0 2f
clb outb 0 2f
.tran {STEP:g} {schedule.time:.5e} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata char.txt v(hclk) i(vosc)
echo "analysis done"
.endc
"""
    return run.deck("char_helper", "* helper: every band at three codes", body)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args()
    inside = "SIGNOFF_DIR" in os.environ and args.corner is None
    corner = None if inside else args.corner or "tt"
    overrides = {} if args.temp is None else {"temp": args.temp}
    out = Path(args.out).resolve()
    run = Run(out / "char_helper", corner=corner, overrides=overrides)
    vdd = run.settings["vdd"]

    schedule = Schedule()
    first = True
    for code in CODES:
        for band in range(BANDS):
            settle = SETTLE_START if first else SETTLE_CODE if band == 0 else SETTLE_BAND
            schedule.add(band, code, settle, WINDOW)
            first = False
    run.simulate(deck(run, schedule))
    wave = measure.read_table(run.folder / "char.txt")

    bands = {str(b): {"codes": list(CODES), "f_ghz": []} for b in range(BANDS)}
    noise = None
    for segment in schedule.segments:
        f0 = frequency(wave["time"], wave["v(hclk)"], segment["start"], segment["stop"], vdd / 2)
        bands[str(segment["band"])]["f_ghz"].append(round(f0 / 1e9, 6))
        if segment["band"] == NOISE_BAND and segment["code"] == 256:
            inside = (wave["time"] >= segment["start"]) & (wave["time"] <= segment["stop"])
            current = -float(measure.np.mean(wave["i(vosc)"][inside]))
            noise = (f0, current * vdd)
    if noise is None or noise[1] <= 0:
        raise BenchError("no ring power for the jitter estimate")

    f0, power = noise
    kelvin = run.settings["temp"] + 273.15
    phase_noise = 8 / (3 * ETA) * BOLTZMANN * kelvin / power * VDD_OVER_VCHAR * (f0 / OFFSET) ** 2
    jitter = math.sqrt(phase_noise * OFFSET ** 2 / f0 ** 2 * TAU)
    method = (f"estimate, thermal only: Abidi ring formula with eta {ETA}, Vdd/Vchar {VDD_OVER_VCHAR:g} "
              f"(assumed), ring power {power * 1e6:.1f} uW and f0 {f0 / 1e9:.3f} GHz simulated at band "
              f"{NOISE_BAND}, code 256, {run.settings['name']} {run.settings['temp']:g} C; "
              f"L(1 MHz) {10 * math.log10(phase_noise):.1f} dBc/Hz; flicker not included")

    result = {"corner": run.settings["name"], "temp": run.settings["temp"], "bands": bands,
              "jitter_ps_100ns": round(jitter * 1e12, 3), "jitter_method": method}
    (out / "helper.json").write_text(json.dumps(result, indent=1) + "\n")
    report("jitter_ps_100ns", jitter * 1e12)
    report("ring_power_uw", power * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
