#!/usr/bin/env python3
"""Helper characterisation for the phase-domain model: every band at codes 0, 256 and 511,
the jitter over 100 ns and over one spacing window, the pulling by the samplers, the phmux
branch sigma and the start-up ramp of the bias filters.

usage: python3 benches/char_helper.py --out DIR [--corner tt] [--temp 25]
Writes DIR/helper.json and runs ngspice in DIR/char_helper. Under signoff the
corner and temperature come from the SIGNOFF_* environment unless --corner is given.
"""

import argparse
import json
import math
import os
from pathlib import Path

import helpernoise
import measure
import muxsigma
import pulling
from helper import BANDS, TOP, Schedule, band_deck, frequency
from ngspice import BenchError, Run, fail, report, report_cpu

CODES = (0, 256, TOP)

# The table runs at 6 ps, because 8 ps stopped on "Timestep too small" at ff
# and -40 C. At tt it reads every frequency 150 to 920 ppm below the earlier
# 5 ps table, the most in the fast bands. Each window holds at least three
# rising edges of its band at ss and 125 C, where band 0 starts at 1.83 GHz and
# band b starts at least 1.055^b times higher.
SLOWEST_HZ = 1.8e9
BAND_RATIO = 1.055
EDGES = 3.2
SETTLE_START = 3e-9
SETTLE = 0.7e-9
TABLE_STEP = 6e-12
REFERENCE_GHZ = 4.0

# STEER ends with N_b between 867 and 1,146. The window is taken at the long
# end, where the helper has the most time to wander, and the jitter at the
# band and code that put the helper there.
WINDOW_BEATS = 1146
WINDOW = WINDOW_BEATS / 8 / (REFERENCE_GHZ * 1e9)
PULL_OFFSET = pulling.OFFSET


def setting(bands, target):
    """Band and code that put the helper nearest `target` Hz, the band's code nearest mid-scale.

    Within a band the frequency is taken as log-linear between the measured codes.
    """
    best = None
    for band, entry in bands.items():
        logs = [math.log(f * 1e9) for f in entry["f_ghz"]]
        if not logs[0] <= math.log(target) <= logs[-1]:
            continue
        code = float(measure.np.interp(math.log(target), logs, entry["codes"]))
        if best is None or abs(code - TOP / 2) < abs(best[1] - TOP / 2):
            best = (int(band), code)
    if best is None:
        raise BenchError(f"no helper band reaches {target / 1e9:.4f} GHz")
    return best[0], int(round(best[1]))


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
    where = f"{run.settings['name']} {run.settings['temp']:g} C"

    # bands at three codes
    schedule = Schedule()
    for code in CODES:
        for band in range(BANDS):
            window = EDGES / (SLOWEST_HZ * BAND_RATIO ** band)
            schedule.add(band, code, SETTLE_START if not schedule.segments else SETTLE, window)
    log = run.simulate(band_deck(run, schedule, "char_helper", "* helper: every band at three codes",
                                 TABLE_STEP, "char.txt", bias=True))
    bias = helpernoise.settled_bias(log)
    wave = measure.read_table(run.folder / "char.txt")
    bands = {str(b): {"codes": list(CODES), "f_ghz": []} for b in range(BANDS)}
    for segment in schedule.segments:
        f0 = frequency(wave["time"], wave["v(hclk)"], segment["start"], segment["stop"], vdd / 2)
        bands[str(segment["band"])]["f_ghz"].append(round(f0 / 1e9, 6))

    # jitter near the calibration point
    # where ngspice finds no DC operating point for the held ring, the noise
    # is taken at 25 C on the same corner and the note says so
    target = REFERENCE_GHZ * 1e9 * (1 + 1 / WINDOW_BEATS)
    band, code = setting(bands, target)
    try:
        noise = helpernoise.jitter(run, band, code, target, bias)
        noise_where = where
    except helpernoise.NoOperatingPoint as error:
        print(f"# {error}; the jitter is taken at 25 C", flush=True)
        warm = Run(out / "char_helper_25c", corner=corner, overrides={**overrides, "temp": 25.0})
        noise = helpernoise.jitter(warm, band, code, target, bias)
        noise_where = f"{run.settings['name']} 25 C, because no operating point is found at {where}"
    print(f"# jitter at band {band} code {code}, {noise['f0'] / 1e9:.4f} GHz, {noise_where}")
    print("\n".join(helpernoise.breakdown_lines(noise)), flush=True)
    window_sigma, window_white = helpernoise.window_jitter(noise, WINDOW)
    print(f"# over one window of {WINDOW * 1e9:.2f} ns (N_b {WINDOW_BEATS} at {REFERENCE_GHZ:g} GHz): "
          f"{window_sigma * 1e12:.3f} ps, the white floor alone {window_white * 1e12:.3f} ps",
          flush=True)

    # pulling with the sampling phase swept
    target = REFERENCE_GHZ * 1e9 * (1 + PULL_OFFSET)
    pull_band, pull_code = setting(bands, target)
    pull = pulling.measure(run, pull_band, pull_code, target)

    # own phmux branch sigma
    mux_sigma, mux_delay = muxsigma.measure(run)

    # start-up of the bias filters, at the band and code of the jitter
    low_ghz, high_ghz = bands[str(band)]["f_ghz"][0], bands[str(band)]["f_ghz"][-1]
    exponent = helpernoise.tuning_exponent(run, band, low_ghz, high_ghz)
    ramp_times, ramp_ppm, running, settled = helpernoise.startup_ramp(run, band, code, exponent)
    print(f"# start-up at band {band} code {code}: the ring runs at half speed {running * 1e6:.2f} us after "
          f"power-up and comes within 50 ppm at {settled * 1e6:.2f} us (d ln f / d ln I = {exponent:.3f})",
          flush=True)

    method = helpernoise.method_note(noise, band, code, noise_where)
    sources = {
        "bands": (f"transient of hdac, helper and hbuf at every band and codes 0, 256 and 511, "
                  f"{TABLE_STEP * 1e12:g} ps step, each frequency a line fitted to the rising edges of "
                  f"a window of {EDGES:g} cycles at {SLOWEST_HZ / 1e9:g} GHz times {BAND_RATIO:g} to the "
                  f"band, {where}"),
        "jitter_ps_100ns": method,
        "jitter_ps_window": (f"the same spectra, as the error of the compare 8 S - N_b over one window of "
                             f"N_b/8 = {WINDOW_BEATS / 8:g} reference cycles at {REFERENCE_GHZ:g} GHz "
                             f"({WINDOW * 1e9:.2f} ns, STEER's longest), where the window's wander counts 7/8 and "
                             f"the rest of the beat -1/8, divided by sqrt(7/8); wander slower than the beat "
                             f"cancels, so frequency noise is integrated from "
                             f"{noise['freq'][0] / 1e3:g} kHz; {noise_where}"),
        "pull_ppm_mean": (f"pulling run at band {pull_band} code {pull_code}, helper "
                          f"{pull['offset_ppm']:.0f} ppm above far taps 8 and 1 into both samplers, "
                          f"one beat against the idle samplers before and after it, with the helper's own "
                          f"drift between them ({pull['drift_ppm']:.1f} ppm over {pull['drift_ns']:.1f} ns) "
                          f"taken out, tap drivers on sines, reltol {pulling.RELTOL:g} and "
                          f"{pulling.STEP * 1e12:g} ps, {where}"),
        "pull_ppm_beat": ("the same run: each period's frequency fitted against the sampling phase "
                          "(two harmonics) and averaged over one eighth of a cycle, largest minus smallest"),
        "startup_ppm": (f"hdac and helper with the ring held, from the operating point with every bias filter "
                        f"capacitor empty (pgf, pff, pbq and nbq), {helpernoise.RAMP_STOP * 1e6:g} us at steps "
                        f"up to {helpernoise.RAMP_STEP * 1e9:g} ns, one stage's starving current read through "
                        f"replicas, taken to frequency as I^{exponent:.3f}, the exponent from band {band}'s "
                        f"measured span over its codes and the replicas' currents at codes 0 and 511; band "
                        f"{band} code {code}, {where}"),
        "mux_sigma_ps": (f"tap {muxsigma.TAP} input branch (inverter and both tristates) in "
                         f"{len(muxsigma.SEEDS)} copies with delvtrand draws of "
                         f"{muxsigma.SIGMA_1FIN_V * 1e3:g} mV/sqrt(nfin), seeds "
                         f"{muxsigma.SEEDS.start} to {muxsigma.SEEDS.stop - 1}, sigma of the delay "
                         f"averaged over both paths, {where}"),
    }
    result = {
        "corner": run.settings["name"], "temp": run.settings["temp"], "bands": bands,
        "jitter_ps_100ns": round(noise["sigma"] * 1e12, 3), "jitter_method": method,
        "jitter_ps_window": round(window_sigma * 1e12, 3), "jitter_window_beats": WINDOW_BEATS,
        "jitter_window_ns": round(WINDOW * 1e9, 4),
        "pull_ppm_mean": round(pull["mean_ppm"], 2), "pull_ppm_beat": round(pull["swing_ppm"], 2),
        "mux_sigma_ps": round(mux_sigma * 1e12, 4),
        "startup_us": [round(t * 1e6, 4) for t in ramp_times], "startup_ppm": [round(p, 3) for p in ramp_ppm],
        "startup_settle_us": round(settled * 1e6, 3), "sources": sources,
    }
    (out / "helper.json").write_text(json.dumps(result, indent=1) + "\n")
    report("jitter_ps_100ns", noise["sigma"] * 1e12)
    report("jitter_ps_window", window_sigma * 1e12)
    report("jitter_window_beats", WINDOW_BEATS)
    report("phase_noise_1mhz_dbc", noise["dbc_1mhz"])
    report("helper_drift_ppm", pull["drift_ppm"])
    report("pull_ppm_mean", pull["mean_ppm"])
    report("pull_ppm_beat", pull["swing_ppm"])
    report("mux_sigma_ps", mux_sigma * 1e12)
    report("mux_delay_ps", mux_delay * 1e12)
    report("startup_running_us", running * 1e6)
    report("startup_settle_us", settled * 1e6)
    report_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
