#!/usr/bin/env python3
"""Build brume_ctrl for Icarus and Verilator and run the cocotb cases and the reset test."""

import argparse
import json
import re
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb_tools.runner
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL = ROOT / "rtl" / "brume_ctrl.sv"
WORK = ROOT / "build" / "logic"
SIMULATORS = ("icarus", "verilator")

# One build carries the product M and power-up wait for the whole start-ups.
# The spacing cases run at M = 16 and 64, enough to dither the count
# quantisation with the plant's noise off, and the rest only need a
# calibration to get where they look, so both shorten the power-up wait too.
# Each case runs on one simulator, so that the bench stays inside its CPU
# budget. The twin beside the RTL is the same reference on both.
BUILDS = {
    "product": ({"M_BINARY": 64, "M_FINE": 128, "POWERUP_CYCLES": 65536}, {
        "icarus": ["startup_calibrates_at_product_m"],
        "verilator": [
            "startup_calibrates_on_characterised_tt",
            "r4_10_steer_waits_after_power_up",
            "r4_10_return_during_the_wait_steers_at_once",
        ],
    }),
    "spacing": ({"M_BINARY": 16, "M_FINE": 64, "POWERUP_CYCLES": 1024}, {
        "verilator": [
            "dr2_spacing_between_codes_holds_and_cal_ends",
            "dr4_slow_stage_moves_only_its_own_trim",
            "dr5_sampler_skew_leaves_codes",
            "pulling_biases_all_spacings_alike",
            "r4_17_noisy_helper_trims_end_on_the_mean_of_four_passes",
        ],
    }),
    "short": ({"M_BINARY": 4, "M_FINE": 16, "POWERUP_CYCLES": 1024}, {
        "icarus": [
            "dr7_steer_from_0ppm",
            "dr7_steer_from_1ppm",
            "dr7_steer_from_105ppm",
            "dr7_steer_from_190ppm",
            "dr7_steer_from_220ppm",
            "dr10_steer_from_plus_2p5_percent_sync_delay",
            "dr10_steer_from_minus_2p5_percent_sync_delay",
            "dr10_steer_from_plus_0p6_percent_sync_delay",
            "dr10_steer_from_minus_0p6_percent_sync_delay",
            "r3_8_steer_at_3g383_on_characterised_helper",
            "r3_19_window_entered_from_the_far_side",
            "unreachable_helper_gives_err_without_lock",
            "railed_trim_holds_and_reports",
            "locked_relocks_when_lock_drops",
            "r3_21_reference_loss_in_locked_keeps_codes",
            "loss_at_same_frequency_relocks_on_held_codes",
            "r4_13_flagged_band_kept_when_its_neighbour_cannot_lock",
            "r4_13_both_neighbours_flagged_keeps_fewer_flagged_samples",
            "r4_18_loss_during_requested_cal_restores_its_trims",
        ],
        "verilator": [
            "cal_request_reruns_calibration",
            "r3_10_monitor_in_track",
            "r3_10_monitor_in_resteer",
            "r3_10_monitor_in_requested_cal",
            "r3_10_cal_request_in_track_is_latched",
            "r3_8_steer_at_3g383_with_helper_jitter_at_its_limit",
            "locked_relocks_when_order_reads_harmonic",
            "locked_moves_band_when_vwin_flags",
            "r3_21_flagged_band_kept_is_not_watched",
            "r3_21_short_vwin_flag_keeps_lock",
            "loss_during_cal_then_full_cal",
            "loss_returning_at_another_frequency_relocks",
            "dr8_loss_at_3g2_returning_at_4g8_relocks",
            "r4_12_relock_in_another_band_recalibrates_under_the_lock_flag",
            "r4_13_return_tries_the_band_toward_the_middle",
        ],
    }),
}


# Verilator's C++ build runs one compiler at a time, to leave the cores to the
# other benches.
cocotb_tools.runner.MAX_PARALLEL_BUILD_JOBS = 1


class BenchError(RuntimeError):
    pass


def declared_cases():
    text = (TB / "test_brume.py").read_text()
    return re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)", text)


def check_tables():
    listed = [name for _, split in BUILDS.values() for cases in split.values() for name in cases]
    declared = declared_cases()
    if sorted(listed) != sorted(declared) or len(set(listed)) != len(listed):
        raise BenchError(f"build tables and test_brume.py disagree: {sorted(set(listed) ^ set(declared))}")


def build_args(simulator):
    if simulator == "icarus":
        return ["-g2012"]
    return ["-Wno-fatal", "-Wno-WIDTH", "-O2", "--timing"]


def parse_results(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable results in {path}: {error}") from None
    outcome = {}
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = not failed
    return outcome


def run_build(simulator, build, only=None):
    parameters, split = BUILDS[build]
    cases = split.get(simulator, [])
    if only:
        cases = [name for name in cases if name in only]
    if not cases:
        return {}
    folder = WORK / f"{simulator}_{build}"
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner(simulator)
    runner.build(sources=[RTL, TB / "brume_tb.sv"], hdl_toplevel="brume_tb", parameters=parameters,
                 build_dir=folder, build_args=build_args(simulator), always=True,
                 timescale=("1ns", "1ps"))
    # the twin beside the RTL takes the same constants
    twin = {f"BRUME_{name}": str(value) for name, value in parameters.items()}
    runner.test(hdl_toplevel="brume_tb", test_module="test_brume", testcase=cases, test_dir=TB,
                build_dir=folder, results_xml=str(results), extra_env=twin)
    outcome = parse_results(results)
    missing = sorted(set(cases) - set(outcome))
    if missing:
        raise BenchError(f"{simulator} {build}: no result for {missing}")
    return outcome


def run_cases(simulator, only=None):
    check_tables()
    outcome = {}
    for build in BUILDS:
        outcome.update(run_build(simulator, build, only))
    return outcome


def run_reset():
    """Unknown output bits after reset in Icarus, from the reset test's own report.

    A failed assert anywhere in the test, a wrong reset value among them,
    fails the bench whatever the report says.
    """
    folder = WORK / "icarus_reset"
    report = folder / "reset_report.json"
    results = folder / "results.xml"
    report.unlink(missing_ok=True)
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="brume_ctrl", build_dir=folder, build_args=["-g2012"],
                 always=True, timescale=("1ns", "1ps"))
    runner.test(hdl_toplevel="brume_ctrl", test_module="test_reset", test_dir=TB, build_dir=folder,
                results_xml=str(results), extra_env={"RESET_REPORT": str(report)})
    outcome = parse_results(results)
    if not outcome:
        raise BenchError("the reset test ran no case")
    failed = sorted(name for name, passed in outcome.items() if not passed)
    if failed:
        raise BenchError(f"reset test failed: {', '.join(failed)}")
    try:
        found = json.loads(report.read_text())
        return int(found["unknown_outputs"]), found["ports"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"reset test left no report: {error}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--simulator", choices=SIMULATORS, action="append")
    parser.add_argument("--reset", action="store_true", help="run the Icarus reset test as well")
    parser.add_argument("cases", nargs="*", help="run only these cases")
    args = parser.parse_args()
    for simulator in args.simulator or SIMULATORS:
        start = time.time()
        outcome = run_cases(simulator, args.cases)
        for name, passed in outcome.items():
            print(f"{simulator:9} {'pass' if passed else 'FAIL'}  {name}")
        print(f"{simulator}: {sum(not p for p in outcome.values())} failing of {len(outcome)} "
              f"in {time.time() - start:.0f} s")
    if args.reset:
        unknown, ports = run_reset()
        print(f"reset: {unknown} unknown outputs {ports}")


if __name__ == "__main__":
    sys.exit(main())
