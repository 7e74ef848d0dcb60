#!/usr/bin/env python3
"""Phase-domain model bench: characterise the blocks, then start up, calibrate and lose the reference."""

import argparse
import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import char_stage
import replay as line_replay
from ngspice import ROOT, BenchError, corner_settings, cpu_seconds, fail, report, report_cpu

sys.path.insert(0, str(ROOT))
from model import budget, loop, params as parameters  # noqa: E402
from model.controller import Config, Controller  # noqa: E402
from model.plant import Plant  # noqa: E402

CHARACTERISERS = (("char_stage.py", "stage.json"), ("char_helper.py", "helper.json"),
                  ("char_pump.py", "pump.json"))
SEEDS = range(1, 21)
SPACING_GHZ = 4.0
CAL_GHZ = 3.2
RETURN_GHZ = 4.8
SWEEP_MHZ = range(3200, 4801, 10)

# every run is bounded in clk_cal cycles: 5 ms at 400 MHz for a start-up, three
# times STEER's 100 us for the sweep, and 4 us for a relock
START_CYCLES = 2_000_000
LOSS_CYCLES = 100
OUT_CYCLES = 500
RELOCK_CYCLES = 2_000
SWEEP_CYCLES = 150_000
RETURN_CYCLES = 200_000


def characterise(folder, corner, workers=None):
    """Run the three block characterisers into folder; any failure stops the bench.

    The stage characteriser runs beside the helper characteriser with one worker
    fewer than the bench has, and the pump characteriser follows the helper's, so
    that no more than the bench's workers simulate at once. Returns the
    parameters and each characteriser's CPU-seconds.
    """
    folder.mkdir(parents=True, exist_ok=True)
    workers = char_stage.worker_count(workers)
    spent = {}

    def launch(script, produced, extra=()):
        path = ROOT / "benches" / script
        if not path.exists():
            raise BenchError(f"characteriser {script} is missing")
        (folder / produced).unlink(missing_ok=True)
        command = [sys.executable, str(path), "--out", str(folder), *extra]
        if corner is not None:
            command += ["--corner", corner]
        log = open(folder / f"{Path(script).stem}.log", "w")
        return subprocess.Popen(command, cwd=ROOT / "benches", stdout=log, stderr=subprocess.STDOUT,
                                start_new_session=True), log

    def finish(script, produced, started):
        process, log = started
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        spent[Path(script).stem] = usage.ru_utime + usage.ru_stime
        if process.returncode != 0:
            raise BenchError(f"{script} exited {process.returncode}; see {log.name}")
        if not (folder / produced).exists():
            raise BenchError(f"{script} wrote no {produced}; see {log.name}")

    (stage, stage_out), rest = CHARACTERISERS[0], CHARACTERISERS[1:]
    alongside = max(1, workers - 1)
    started = launch(stage, stage_out, ["--workers", str(alongside)] if stage == "char_stage.py" else [])
    try:
        for script, produced in rest:
            finish(script, produced, launch(script, produced))
    except BenchError:
        os.killpg(started[0].pid, signal.SIGTERM)
        started[0].wait()
        raise
    finish(stage, stage_out, started)
    for line in (folder / f"{Path(stage).stem}.log").read_text().splitlines():
        if line.startswith("# cpu: "):
            print(f"# {Path(stage).stem} {line[2:]}", flush=True)
    return parameters.load(folder), spent


def start(params, seed, f_ghz, config):
    """Reset release to locked and calibrated; the plant, the controller and whether it got there."""
    plant = Plant(params, seed=seed, f_ghz=f_ghz, power_up=True)
    controller = Controller(config)
    cycles = loop.close(plant, controller, START_CYCLES,
                        until=lambda p, c: loop.calibrated(p, c) or loop.halted(p, c))
    done = loop.calibrated(plant, controller)
    if not done:
        why = "err" if controller.out["err"] else f"not calibrated after {cycles} cycles"
        print(f"# seed {seed} at {f_ghz} GHz: {why}, states {controller.history[-4:]}, "
              f"trims {controller.trims}", flush=True)
    return plant, controller, done


def loss_and_return(plant, controller):
    """Reference loss flag time (ns) and relock time from held codes (us); None where it never came."""
    plant.lose_reference()
    loop.close(plant, controller, LOSS_CYCLES, until=lambda p, c: c.out["lost"] == 1)
    if controller.out["lost"] != 1:
        return None, None
    flagged_ns = plant.time_ns - plant.last_ref_ns

    loop.close(plant, controller, OUT_CYCLES)
    plant.restore_reference()
    back = plant.time_ns
    loop.close(plant, controller, RELOCK_CYCLES, until=lambda p, c: c.out["locked"] == 1)
    if controller.out["locked"] != 1 or controller.out["calibrated"] != 1:
        return flagged_ns, None
    return flagged_ns, (plant.time_ns - back) * 1e-3


def band_sweep(params, config, frequencies=SWEEP_MHZ):
    """Reset to CAL at every frequency: those that end in err or never reach CAL, and those in a flagged band."""
    failures, flagged = [], []
    for mhz in frequencies:
        plant = Plant(params, seed=1, f_ghz=mhz / 1e3, power_up=True)
        controller = Controller(config)
        cycles = loop.close(plant, controller, SWEEP_CYCLES,
                            until=lambda p, c: c.plan_state == "CAL" or loop.halted(p, c))
        if controller.plan_state != "CAL":
            why = "err" if controller.out["err"] else f"not in CAL after {cycles} cycles"
            failures.append(f"band sweep at {mhz} MHz: {why} in {controller.rtl_state}, "
                            f"helper band {controller.out['hband']} code {controller.out['hcode']}")
        elif controller.band_flagged:
            flagged.append(mhz)
    return failures, flagged


def new_frequency_return(plant, controller):
    """Relock time (us) when the reference comes back at 4.8 GHz after a loss at 3.2 GHz, or None."""
    plant.lose_reference()
    loop.close(plant, controller, OUT_CYCLES)
    plant.restore_reference(RETURN_GHZ)
    back = plant.time_ns
    loop.close(plant, controller, RETURN_CYCLES, until=lambda p, c: c.out["locked"] == 1 or loop.halted(p, c))
    if controller.out["locked"] != 1 or controller.out["calibrated"] != 1:
        return None
    return (plant.time_ns - back) * 1e-3


def outcome(controller, cycles_limit):
    if controller.out["err"]:
        return "err"
    return f"not calibrated after {cycles_limit} cycles in {controller.rtl_state}"


def run(params, folder, config):
    cpu = time.process_time()
    rows = ["seed f_ghz band trims trim_railed worst_spacing_error_ps cal_time_ms refloss_flag_ns relock_us "
            "relock_band relock_spacing_error_ps"]
    failed, loss_failed, flags, relocks, relock_spacings = [], [], [], [], []
    railed = recalibrated = 0

    # A relock into another band requests CAL, which runs in LOCKED as
    # bang-bang passes. The spacing after a relock is taken once that CAL
    # has ended, within 8 passes at 128 windows and 1,250 beat cycles.
    recal_cycles = 1_600_000

    def spacing_after_relock(plant, controller):
        nonlocal recalibrated
        requested = controller.cal_pending or controller.plan_state == "CAL"
        recalibrated += bool(requested)
        loop.close(plant, controller, recal_cycles,
                   until=lambda p, c: (c.state == "LOCKED" and not c.cal_pending) or loop.halted(p, c))
        if controller.state != "LOCKED" or controller.cal_pending:
            return None
        return float(np.abs(plant.tap_spacing() - 1e3 / plant.f_ghz / 8).max())

    def lose_and_return(plant, controller, seed, f_ghz):
        flagged, relock = loss_and_return(plant, controller)
        spacing = None
        if flagged is None:
            loss_failed.append(f"seed {seed} at {f_ghz} GHz: loss not flagged in {LOSS_CYCLES} cycles")
        else:
            flags.append(flagged)
        if relock is None:
            loss_failed.append(f"seed {seed} at {f_ghz} GHz: no relock in {RELOCK_CYCLES} cycles")
        else:
            relocks.append(relock)
            spacing = spacing_after_relock(plant, controller)
            if spacing is None:
                loss_failed.append(f"seed {seed} at {f_ghz} GHz: the CAL after the relock did not end in "
                                   f"{recal_cycles} cycles ({controller.rtl_state})")
            else:
                relock_spacings.append(spacing)
        return (f"{'-' if flagged is None else f'{flagged:.1f}'} "
                f"{'-' if relock is None else f'{relock:.3f}'} {controller.out['band']} "
                f"{'-' if spacing is None else f'{spacing:.3f}'}")

    # spacing after trim at 4 GHz, then loss and return on the same plant
    errors, codes = [], {}
    period = 1e3 / SPACING_GHZ
    for seed in SEEDS:
        plant, controller, done = start(params, seed, SPACING_GHZ, config)
        errors.append(plant.tap_spacing() - period / 8)
        codes[seed] = {"band": int(controller.out["band"]), "trims": controller.trims, "vctrl": plant.vctrl,
                       "calibrated": done, "trim_railed": int(controller.out["trim_railed"]),
                       "spacing_error_ps": np.round(errors[-1], 4).tolist()}
        railed += done and controller.out["trim_railed"] != 0
        loss = "- - - -"
        if done:
            loss = lose_and_return(plant, controller, seed, SPACING_GHZ)
        else:
            failed.append(f"seed {seed} at {SPACING_GHZ} GHz: {outcome(controller, START_CYCLES)}, "
                          f"trims {controller.trims}")
        rows.append(f"{seed} {SPACING_GHZ} {codes[seed]['band']} {','.join(map(str, controller.trims))} "
                    f"{controller.out['trim_railed']} {np.abs(errors[-1]).max():.3f} - {loss}")
    errors = np.array(errors)
    calibrated_4ghz = np.array([codes[seed]["calibrated"] for seed in SEEDS])
    spacing_cpu = time.process_time() - cpu

    # start-up time at 3.2 GHz, then loss and return
    cal_times, last = [], None
    for seed in SEEDS:
        plant, controller, done = start(params, seed, CAL_GHZ, config)
        loss = "- - - -"
        if done:
            railed += controller.out["trim_railed"] != 0
            cal_times.append(plant.time_ns * 1e-6)
            loss = lose_and_return(plant, controller, seed, CAL_GHZ)
            last = plant, controller
        else:
            failed.append(f"seed {seed} at {CAL_GHZ} GHz: {outcome(controller, START_CYCLES)}, "
                          f"trims {controller.trims}")
        rows.append(f"{seed} {CAL_GHZ} {controller.out['band']} {','.join(map(str, controller.trims))} "
                    f"{controller.out['trim_railed']} {np.abs(plant.tap_spacing() - 1e3 / CAL_GHZ / 8).max():.3f} "
                    f"{f'{cal_times[-1]:.3f}' if done else '-'} {loss}")
    cal_cpu = time.process_time() - cpu - spacing_cpu
    (folder / "model_seeds.txt").write_text("\n".join(rows) + "\n")
    (folder / "model_codes.json").write_text(json.dumps({"f_ghz": SPACING_GHZ, "seeds": codes}, indent=1) + "\n")

    # a calibrated 3.2 GHz plant loses its reference and gets it back at 4.8 GHz (DR-8)
    new_frequency = new_frequency_spacing = None
    if last is not None and last[1].out["locked"] == 1:
        new_frequency = new_frequency_return(*last)
        if new_frequency is None:
            loss_failed.append(f"last calibrated {CAL_GHZ} GHz seed: no relock at {RETURN_GHZ} GHz "
                               f"in {RETURN_CYCLES} cycles")
        else:
            new_frequency_spacing = spacing_after_relock(*last)

    sweep_failures, sweep_flagged = band_sweep(params, config)
    sweep_cpu = time.process_time() - cpu - spacing_cpu - cal_cpu

    # A start-up that never calibrated fails every row below, so the row gets no
    # value and the reason goes to stderr. The calibrated seeds' worst is printed
    # under its own name.
    runs = 2 * len(SEEDS)
    missing = []
    report("calibrated_seeds", runs - len(failed))
    report("railed_seeds", railed)
    if calibrated_4ghz.all():
        report("spacing_error_ps", float(np.abs(errors).max()))
        report("spacing_worst_seed", SEEDS[int(np.abs(errors).max(axis=1).argmax())])
    else:
        missing.append(f"spacing_error_ps: {int((~calibrated_4ghz).sum())} of {len(SEEDS)} seeds at "
                       f"{SPACING_GHZ} GHz did not end calibrated (err, or not within {START_CYCLES} cycles)")
    if calibrated_4ghz.any():
        report("spacing_error_calibrated_ps", float(np.abs(errors[calibrated_4ghz]).max()))
        report("spacing_sigma_ps", float(errors[calibrated_4ghz].std()))
    if len(cal_times) == len(SEEDS):
        report("cal_time_ms", max(cal_times))
    else:
        missing.append(f"cal_time_ms: {len(SEEDS) - len(cal_times)} of {len(SEEDS)} seeds at {CAL_GHZ} GHz "
                       f"did not end calibrated (err, or not within {START_CYCLES} cycles)")
    if cal_times:
        report("cal_time_calibrated_ms", max(cal_times))

    report("loss_failures", len(loss_failed))
    for name, values in (("refloss_flag_ns", flags), ("relock_us", relocks),
                         ("relock_spacing_error_ps", relock_spacings)):
        if len(values) == runs:
            report(name, max(values))
        else:
            missing.append(f"{name}: {runs - len(values)} of {runs} start-ups gave no figure (not calibrated, "
                           f"loss not flagged or no relock)")
    report("relock_recalibrations", recalibrated)
    if new_frequency is not None:
        report("relock_new_frequency_us", new_frequency)
    if new_frequency_spacing is not None:
        report("relock_new_frequency_spacing_ps", new_frequency_spacing)

    # loop response in the band most 4 GHz runs locked in
    bands = [codes[seed]["band"] for seed in SEEDS]
    band = max(sorted(set(bands)), key=bands.count)
    try:
        _, recovery_ns, tau_ns = loop.phase_step_response(params, SPACING_GHZ, band, period / 32)
    except RuntimeError as error:
        print(f"# loop step response: none, {error}")
    else:
        report("step_tau_ns", tau_ns)
        report("step_recovery_ns", recovery_ns)
    report("loop_bandwidth_mhz", params.loop_gain(band, SPACING_GHZ)[1])
    report("band_sweep_failures", len(sweep_failures))
    report("band_sweep_flagged", len(sweep_flagged))
    report("model_cpu_s", time.process_time() - cpu)
    if sweep_flagged:
        print(f"# band sweep: flagged band kept at {sweep_flagged} MHz")
    print(f"# CPU: 4 GHz runs {spacing_cpu:.0f} s, 3.2 GHz runs {cal_cpu:.0f} s, band sweep {sweep_cpu:.0f} s; "
          f"each seed in {folder / 'model_seeds.txt'}", flush=True)

    # failed seeds and frequencies are results: listed, never fatal
    listing = failed + loss_failed + sweep_failures
    (folder / "model_failures.txt").write_text("".join(f"{line}\n" for line in listing))
    for line in missing:
        print(f"# no value for {line}", file=sys.stderr, flush=True)
    for line in listing:
        print(f"# failed: {line}", file=sys.stderr, flush=True)


def describe(params):
    """Every parameter the model uses, with where it came from."""
    stage, pump = (f"{name}.json, {params.source}" for name in ("stage", "pump"))
    lock = budget.lock_band(params, SPACING_GHZ)
    band = params.mismatch_band if lock is None else lock
    low, high = params.trim_vctrl
    sign = params.trim_sign
    steps = np.concatenate([np.diff(table, axis=-1).ravel() for table in params.trim_ps.values()])

    def ps(values):
        return "[" + " ".join(f"{v:.3f}" for v in values) + "] ps"

    lines = [
        ("corner", params.corner, params.source),
        ("vwin thresholds", f"{params.vwin_lo:.3f} and {params.vwin_hi:.3f} V", stage),
        ("line gain by band", f"{np.round(params.kdl_ps_per_v, 1).tolist()} ps/V", stage),
        ("mid-scale delay at vwin_lo by band", ps(params.mid_trim_delay(b, params.vwin_lo) for b in range(4)), stage),
        ("mid-scale delay at vwin_hi by band", ps(params.mid_trim_delay(b, params.vwin_hi) for b in range(4)), stage),
        ("trim table thresholds", f"{low:.3f} and {high:.3f} V, {parameters.CODES} codes, 8 stages, both edges", stage),
        (f"trim step at band {band}", f"{params.trim_step_ps(band)[1]:.3f} to {params.trim_step_ps(band)[0]:.3f} "
                                      f"ps a code", stage),
        (f"trim reach from 16 at band {band}", f"{params.trim_reach_ps(band)[0]:.3f} ps down, "
                                               f"{params.trim_reach_ps(band)[1]:.3f} ps up", stage),
        ("trim steps against the code's sign", f"{int(np.sum(np.sign(steps) == -sign))} of {steps.size}", stage),
        ("tap offsets, rising far tap", ps(params.tap_offset_ps["rise"]), stage),
        ("spacing mismatch sigma, rising", ps(params.mismatch_sigma_ps["rise"]),
         f"{stage}: {params.mismatch_note}"),
        ("pump up and down", f"{params.icp_up_ua:g} and {params.icp_dn_ua:g} uA", pump),
        ("pump tracking over the vctrl grid", f"{params.icp_scale.min():.3f} to {params.icp_scale.max():.3f}",
         pump),
        ("C_ctrl, vpre", f"{params.c_ctrl_ff:g} fF, {params.vpre_v:g} V", pump),
        ("pd reset and offset", f"{params.reset_ps:g} and {params.pd_offset_ps:g} ps", pump),
    ]
    lines += parameters.helper_rows(params)
    lines += [(name, f"{value:g} ps" if isinstance(value, float) else value, f"assumed: {why}")
              for name, (value, why) in parameters.ASSUMED.items()]
    for name, value, source in lines:
        print(f"# {name:36s} {value:40s} {source}")
    print(f"# seeds {SEEDS.start} to {SEEDS.stop - 1}")
    print("# " + budget.table(params).replace("\n", "\n# "), flush=True)


def trim_cover(params, folder):
    """The trim's step and reach at the 4 GHz lock point and in every band, against what it must cover."""
    stage = json.loads((folder / "stage.json").read_text())
    sigma = max(max(params.mismatch_sigma_ps["rise"]), max(params.mismatch_sigma_ps["fall"]))
    offsets = max(abs(x) for x in stage["spacing_offset_ps"]["rise"])
    static = abs(params.pd_offset_ps)
    need = 4 * sigma + static + offsets
    lock = stage["trim_lock"]
    print(f"# trim must reach {need:.2f} ps each side: 4 sigma {4 * sigma:.2f}, static error {static:.2f} "
          f"(pd offset, pump characteriser), spacing offsets {offsets:.2f} (clocked nominal line)")
    print(f"# trim at the 4 GHz lock point: largest step {lock['step_max_ps']:.3f} ps, reach "
          f"{lock['reach_ps'][0]:.2f} ps down and {lock['reach_ps'][1]:.2f} ps up"
          f"{'' if min(lock['reach_ps']) >= need else ', short'}")
    for band in range(parameters.BANDS):
        steps, reach = stage["trim_step_max_ps"][str(band)], stage["trim_reach_ps"][str(band)]
        print(f"# band {band}: largest step {steps[0]:.3f} and {steps[1]:.3f} ps, reach {reach[0][0]:.2f}/"
              f"{reach[0][1]:.2f} and {reach[1][0]:.2f}/{reach[1][1]:.2f} ps down/up, at vwin_lo and vwin_hi")


def replay_line(source, folder, corner, workers):
    """The 4 GHz seeds' codes on the transistor line; prints the figures and the reasons for a missing one."""
    codes = line_replay.model_codes(folder / "model_codes.json")
    where = folder / "replay"
    where.mkdir(parents=True, exist_ok=True)
    values, missing, rows = line_replay.replay(source, codes, where, corner, workers)
    (folder / "replay_seeds.txt").write_text("\n".join(rows) + "\n")
    for row in rows[1:]:
        print(f"# replayed seed {row}", flush=True)
    for name, value in values.items():
        report(name, value)
    for line in missing:
        print(f"# no value for {line}", file=sys.stderr, flush=True)


def what_if(settings):
    """Controller constants changed for a what-if run, from KEY=VALUE pairs."""
    changes = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        if key not in Config.__dataclass_fields__:
            raise BenchError(f"the controller has no constant {key!r}")
        changes[key] = tuple(int(v) for v in value.split(",")) if "," in value else int(value)
    return changes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff (standalone)")
    parser.add_argument("--params", type=Path, default=None,
                        help="reuse the characterised parameters in this folder, or one packed file such as "
                             "the placeholder (standalone runs)")
    parser.add_argument("--what-if", nargs="*", default=[], metavar="KEY=VALUE",
                        help="change controller constants, for example binary_windows=32 (standalone only)")
    parser.add_argument("--no-replay", action="store_true", help="leave out the replay (standalone only)")
    args = parser.parse_args()

    inside = "SIGNOFF_DIR" in os.environ
    if inside and (args.corner or args.params or args.what_if or args.no_replay):
        fail("--corner, --params and --what-if are for standalone runs; under signoff the bench "
             "characterises its own corner and runs the controller as the RTL builds it")
    corner = None if inside else (args.corner or "tt")
    settings = corner_settings(corner)
    folder = Path(os.environ["SIGNOFF_DIR"]) if inside else ROOT / "build" / "model" / settings["name"]

    try:
        changes = what_if(args.what_if)
        if changes or args.params:
            tag = "_".join(f"{k}{'-'.join(map(str, v)) if isinstance(v, tuple) else v}"
                           for k, v in changes.items()) or "rerun"
            folder = ROOT / "build" / "model" / "whatif" / f"{settings['name']}_{tag}"
            folder.mkdir(parents=True, exist_ok=True)
            if changes:
                print(f"# what-if run, not the product controller: {changes}", flush=True)
        workers = char_stage.worker_count()
        spent, source = {}, None
        if args.params and args.params.is_file():
            params = parameters.load_packed(args.params.resolve())
        elif args.params:
            source = args.params.resolve()
            params = parameters.load(source)
        else:
            source = folder / "params"
            params, spent = characterise(source, corner, workers)
        if params.corner != settings["name"]:
            raise BenchError(f"characterisers wrote corner {params.corner}, the bench runs {settings['name']}")
        if params.helper_band_order != (1 if Config.hband_up_is_faster else -1):
            raise BenchError(f"helper.json bands run {'down' if params.helper_band_order < 0 else 'unevenly'} "
                             f"in frequency, but the logic takes a higher hband as "
                             f"{'faster' if Config.hband_up_is_faster else 'slower'}")
        if params.trim_sign != Config.trim_sign:
            raise BenchError(f"stage.json has trim_sign {params.trim_sign}, but the logic takes a higher code "
                             f"as {'more' if Config.trim_sign > 0 else 'less'} delay")
        describe(params)
        if source is not None:
            trim_cover(params, source)
        mark = cpu_seconds()
        run(params, folder, Config(**changes))
        spent["model runs"] = cpu_seconds() - mark
        if args.no_replay:
            print("# replay left out (--no-replay), so replay_spacing_error_ps has no value", file=sys.stderr)
        elif source is None:
            print("# a packed parameter set has no snapshot to replay from, so replay_spacing_error_ps "
                  "has no value", file=sys.stderr)
        else:
            mark = cpu_seconds()
            replay_line(source, folder, corner, workers)
            spent["replay"] = cpu_seconds() - mark
        print("# cpu: " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in spent.items()), flush=True)
        report_cpu()
    except (BenchError, parameters.ParameterError, RuntimeError, ValueError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
