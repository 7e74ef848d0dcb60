#!/usr/bin/env python3
"""Writes the line and helper keys of model_params_placeholder.json from the plan's figures.

usage: python3 tests/cases/model_params_placeholder.py
The delay curves, helper bands and pump currents in the file are kept as they stand; the pump's
tracking is written flat.
"""

import json
import re
import sys
from pathlib import Path

import numpy as np

FILE = Path(__file__).resolve().with_suffix(".json")
sys.path.insert(0, str(FILE.parents[2]))
from model.params import CODES, TRIM_BITS, TRIM_MID  # noqa: E402
SEEDS = range(1, 21)

# both edges alike, and odd and even spines equal at tt as the plan sizes them,
# so that a line without mismatch is ideal
EDGES = ("rise", "fall")
SPINE_PS = 20.0

# per-stage mismatch for 0.8 ps a spacing, the plan's target after widening
STAGE_SIGMA_PS = 0.85
MUX_SIGMA_PS = 0.10
PULL_PPM_MEAN = 10.0
PULL_PPM_BEAT = 3.0
JITTER_PS_WINDOW = 2.5
WINDOW_BEATS = 1146

# the plan's start-up: the ring is off for 1 us after power-up, then its
# current ramps so that it comes within 50 ppm at 45 us
STARTUP_OFF_US = 1.0
STARTUP_SETTLE_US = 45.0

NOTE = ("Placeholder written from the plan's figures, not a simulation. Stage delay is linear in vctrl "
        "between vwin_lo and vwin_hi (33.0, 36.5, 40.0 and 43.5 ps down by 10 ps for bands 0 to 3) and bends "
        "slightly outside. The trim table scales that curve by (code - mid-scale) x trim_lsb_ps at the middle of "
        "vwin, the same on both edges, and every spine takes 20 ps, so a line without mismatch is ideal. "
        "Mismatch is a seeded normal draw of 0.85 ps a stage, its mean taken off, so about 0.8 ps a spacing. "
        "Helper band b spans 6 % from 3.15 GHz x 1.03^b over codes 0 to 511, pulled 10 ppm on average and "
        "3 ppm over the beat, with 4 ps over 100 ns, 2.5 ps over a spacing window at N_b = 1,146 and 4 GHz, and a 0.1 ps mux branch. Its start-up is off for 1 us after power-up and then rises exponentially to within 50 ppm at 45 us. The pump gives an 80 MHz loop "
        "at 4 GHz. Unit tests and the plant's default use it, the model bench never does. "
        "The trim, tap, mismatch and helper keys are written by tests/cases/model_params_placeholder.py.")


def startup():
    tau = (STARTUP_SETTLE_US - STARTUP_OFF_US) / np.log(1e6 / 50)
    start = STARTUP_OFF_US + tau * np.log(2)
    times = np.linspace(start, 3 * STARTUP_SETTLE_US, 100)
    ppm = -1e6 * np.exp(-(times - STARTUP_OFF_US) / tau)
    return {"startup_us": np.round(times, 4).tolist(), "startup_ppm": np.round(ppm, 3).tolist(),
            "startup_settle_us": STARTUP_SETTLE_US}


def trim_table(stage):
    vctrl = np.array(stage["vctrl"])
    points = [stage["vwin_lo"], stage["vwin_hi"]]
    middle = 0.5 * sum(points)
    codes = np.arange(CODES) - TRIM_MID
    bands = {}
    for band in range(4):
        curve = np.array(stage["delay_ps"][str(band)])
        gain = stage["trim_lsb_ps"][str(band)] / np.interp(middle, vctrl, curve)
        rows = [[np.round(np.interp(v, vctrl, curve) * (1 + gain * codes), 4).tolist()] * 8 for v in points]
        bands[str(band)] = {edge: rows for edge in EDGES}
    return {"vctrl_v": points, "bands": bands}


def mismatch(stage):
    seeds, drawn = {}, {edge: [] for edge in EDGES}
    for seed in SEEDS:
        rng = np.random.default_rng(seed)
        seeds[str(seed)] = {}
        for edge in EDGES:
            offsets = rng.normal(0.0, STAGE_SIGMA_PS, 8)
            offsets -= offsets.mean()
            drawn[edge].append(offsets)
            seeds[str(seed)][edge] = np.round(offsets, 4).tolist()
    sigma = {edge: np.round(np.std(values, axis=0), 4).tolist() for edge, values in drawn.items()}
    # band 0 holds 31.25 ps a stage (4 GHz) near the low end of vwin
    curve = stage["delay_ps"]["0"]
    lock = float(np.interp(-31.25, -np.array(curve), stage["vctrl"]))
    return {"sigma_mv_1fin": 20, "band": 0, "vctrl_v": round(lock, 4),
            "devices": "placeholder draw standing for stage, trimsync, gate, spine", "seeds": seeds,
            "sigma_ps": sigma}


def compact(text):
    """One line for each innermost list of numbers."""
    return re.sub(r"\[\s*([-0-9.e, \n]+?)\s*\]", lambda m: "[" + " ".join(m.group(1).split()) + "]", text)


def main():
    doc = json.loads(FILE.read_text())
    doc["note"] = NOTE
    stage, helper = doc["stage"], doc["helper"]
    stage.pop("starve_nfin", None)
    stage["trim_bits"] = TRIM_BITS
    stage["trim_table"] = trim_table(stage)
    stage["tap_offset_ps"] = {edge: [SPINE_PS] * 8 for edge in EDGES}
    stage["mismatch"] = mismatch(stage)

    helper["pull_ppm_mean"] = PULL_PPM_MEAN
    helper["pull_ppm_beat"] = PULL_PPM_BEAT
    helper["mux_sigma_ps"] = MUX_SIGMA_PS
    helper["jitter_ps_window"] = JITTER_PS_WINDOW
    helper["jitter_window_beats"] = WINDOW_BEATS
    helper["jitter_window_ns"] = round(WINDOW_BEATS / 8 * 0.25, 4)
    helper.update(startup())
    helper["sources"] = {
        "jitter_ps_100ns": "placeholder: the plan's helper allocation of 4 ps over 100 ns",
        "jitter_ps_window": "placeholder: the plan's 2.5 ps over one spacing window at M = 128",
        "startup_ppm": "placeholder: the plan's 45 us to within 50 ppm after 1 us off, as one exponential",
        "pull_ppm_mean": "placeholder: the plan's pulling limit of 10 ppm",
        "pull_ppm_beat": "placeholder: the plan's 3 ppm over the beat",
        "mux_sigma_ps": "placeholder: the plan's 0.1 ps for each phase's mux branch",
    }
    pump = doc["pump"]
    current = round(0.5 * (pump["icp_up_ua"] + pump["icp_dn_ua"]), 3)
    pump["icp_track"] = {"vctrl_v": [stage["vctrl"][0], stage["vctrl"][-1]], "icp_ua": [current, current],
                         "reference_v": 0.35, "source": "placeholder: a pump of fixed current"}
    FILE.write_text(compact(json.dumps(doc, indent=1)) + "\n")


if __name__ == "__main__":
    main()
