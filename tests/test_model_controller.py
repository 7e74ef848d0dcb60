import dataclasses
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop, params  # noqa: E402
from model.controller import (BINARY_STEPS, FE_IDLE, FE_LAST_COUNT, FE_RISE, FE_SIZE, FE_VWIN_ON,  # noqa: E402
                              TRIM_BITS, TRIM_MID, Config, Controller, front_end, vwin_window)
from model.plant import Plant  # noqa: E402

QUICK = Config(binary_windows=4, bang_windows=16, powerup_cycles=1024)
POWERING_UP = Config(binary_windows=4, bang_windows=16)


@pytest.fixture(scope="module")
def placeholder():
    return params.placeholder()


def start_up(plant, controller, cycles=2_000_000):
    return loop.close(plant, controller, cycles, until=lambda p, c: loop.calibrated(p, c) or loop.halted(p, c))


def idle_inputs(**values):
    inputs = {"beat_a": 0, "beat_b": 0, "count": 0, "ovf": 0, "lock": 0, "late": 0, "order": 0, "vwin_hi": 0,
              "vwin_lo": 0, "refdiv": 0, "cal_req": 0}
    inputs.update(values)
    return inputs


# front end
def test_beat_rises_three_samples_after_the_synchronisers():
    fe = np.zeros(FE_SIZE, dtype=np.int64)
    rises = []
    for _ in range(8):
        front_end(fe, 1, 0, 0, 3)
        rises.append(int(fe[FE_RISE]))
    # two synchroniser flops, three equal samples, then the rise flop
    assert rises == [0, 0, 0, 0, 1, 0, 0, 0]
    assert fe[FE_RISE + 1] == 0


def test_short_glitch_and_bounce_in_the_blank_give_no_rise():
    fe = np.zeros(FE_SIZE, dtype=np.int64)
    for level in (1, 1, 0, 0, 0, 0):
        front_end(fe, 0, level, 0, 3)
        assert fe[FE_RISE + 1] == 0
    total = 0
    for level in [1] * 6 + [0, 1] * 8:
        front_end(fe, 0, level, 0, 3)
        total += int(fe[FE_RISE + 1])
    assert total == 1


def test_refdiv_idle_counts_and_saturates():
    fe = np.zeros(FE_SIZE, dtype=np.int64)
    for level in (1, 0, 1):
        front_end(fe, 0, 0, level, 3)
    for cycle in range(40):
        front_end(fe, 0, 0, 1, 3)
    assert fe[FE_IDLE] == 15
    front_end(fe, 0, 0, 0, 3)
    front_end(fe, 0, 0, 0, 3)
    front_end(fe, 0, 0, 0, 3)
    assert fe[FE_IDLE] == 0


@pytest.mark.parametrize("hi, lo", [(40, 0), (0, 40), (64, 23)])
def test_vwin_window_keeps_the_last_whole_counts(hi, lo):
    fe = np.zeros(FE_SIZE, dtype=np.int64)
    fe[FE_VWIN_ON] = 1
    for cycle in range(64 * 5 + 10):
        vwin_window(fe, int(cycle % 64 < hi), int(cycle % 64 < lo))
    assert (fe[FE_LAST_COUNT], fe[FE_LAST_COUNT + 1]) == (hi, lo)

    # pd_en down, as at a loss: the counts hold whatever vwin does
    fe[FE_VWIN_ON] = 0
    for _ in range(200):
        vwin_window(fe, 1 - int(hi > 32), 1)
    assert (fe[FE_LAST_COUNT], fe[FE_LAST_COUNT + 1]) == (hi, lo)


# reset and inputs
def test_reset_outputs_and_release_edge():
    controller = Controller()
    assert controller.out["pre"] == 1 and controller.out["trim"] == sum(TRIM_MID << (TRIM_BITS * k) for k in range(8))
    assert (controller.out["hband"], controller.out["hcode"], controller.out["trim_railed"]) == (8, 256, 0)
    controller.step(idle_inputs())
    assert controller.wait_count == 0
    controller.step(idle_inputs())
    assert controller.wait_count == 1


def test_garbled_inputs_fail():
    controller = Controller()
    controller.step(idle_inputs())
    with pytest.raises(KeyError):
        controller.step({"beat_a": 0})


def test_config_the_rtl_cannot_build_fails():
    with pytest.raises(ValueError, match="binary_steps"):
        Controller(Config(binary_steps=(TRIM_MID // 2, TRIM_MID // 4, 2, 1, 1, 1)))
    with pytest.raises(ValueError, match="binary_steps"):
        Controller(Config(binary_steps=(TRIM_MID, TRIM_MID // 2, TRIM_MID // 4)))
    with pytest.raises(ValueError, match="power of two"):
        Controller(Config(bang_windows=96))
    with pytest.raises(ValueError, match="last 4"):
        Controller(Config(bang_passes=3))
    with pytest.raises(ValueError, match="powerup_cycles"):
        Controller(Config(powerup_cycles=1000))


def test_binary_steps_come_from_the_trim_width():
    assert BINARY_STEPS == {5: (8, 4), 6: (16, 8, 4)}[TRIM_BITS]


# the loop's batched waits
@pytest.mark.parametrize("config, cycles", [(QUICK, 60_000), (POWERING_UP, 75_000)])
def test_batched_waits_match_cycle_by_cycle(placeholder, config, cycles):
    runs = []
    for batch in (True, False):
        plant = Plant(placeholder, seed=3, f_ghz=4.0)
        controller = Controller(config)
        loop.close(plant, controller, cycles, batch=batch)
        runs.append((controller.decisions, controller.trims, plant.steps))
    assert runs[0] == runs[1]
    assert any(entry[1] == "CAL_MEASURE" for entry in runs[0][0])


# STEER
@pytest.mark.parametrize("ppm", [-25_000, 0, 190, 6_000])
def test_steer_ends_with_the_helper_800_to_1200_ppm_above(placeholder, ppm):
    plant = Plant(placeholder, seed=5, f_ghz=4.0)
    plant.set_helper_offset(ppm)
    controller = Controller(QUICK)
    loop.close(plant, controller, 60_000, until=lambda p, c: c.plan_state == "CAL" or loop.halted(p, c))
    assert controller.plan_state == "CAL"
    assert 800 <= plant.helper_ppm <= 1200


def test_search_ending_at_code_511_moves_the_band_up(placeholder):
    # every code of band 8 below the reference, band 9 reaching it
    table = placeholder.helper_ghz.copy()
    table[8] = np.linspace(3.8, 3.9, table.shape[1])
    table[9] = np.linspace(3.95, 4.1, table.shape[1])
    plant = Plant(dataclasses.replace(placeholder, helper_ghz=table), seed=6, f_ghz=4.0, noise=False)
    controller = Controller(QUICK)
    loop.close(plant, controller, 60_000, until=lambda p, c: c.plan_state == "CAL" or loop.halted(p, c))
    codes = [(entry[3], entry[4]) for entry in controller.decisions]
    assert (8, 511) in codes and controller.out["hband"] == 9
    assert 800 <= plant.helper_ppm <= 1200


def test_unreachable_helper_gives_err_and_no_lock_flag(placeholder):
    plant = Plant(placeholder, seed=7, f_ghz=4.0)
    plant.helper_unreachable(-5000)
    controller = Controller(QUICK)
    loop.close(plant, controller, 200_000, until=loop.halted)
    assert controller.out["err"] == 1 and controller.out["locked"] == 0


# CAL
def test_start_up_at_4ghz_calibrates_at_product_m(placeholder):
    plant = Plant(placeholder, seed=1, f_ghz=4.0)
    controller = Controller()
    start_up(plant, controller)
    assert loop.calibrated(plant, controller)
    assert max(abs(plant.tap_spacing() - 31.25)) < 1.0


def test_stage_beyond_trim_range_rails_and_reports(placeholder):
    plant = Plant(placeholder, seed=8, f_ghz=4.0, mismatch=False, noise=False)
    plant.set_stage_extra(5, 10.0)
    controller = Controller(QUICK)
    start_up(plant, controller)
    assert loop.calibrated(plant, controller)
    assert controller.trims[4] == 0 and controller.out["trim_railed"] == 1


def trims_by_pass(plant, controller, cycles=1_000_000, change=None):
    """Codes at the end of every pass up to calibrated or err; change(plant) runs as the bang passes start."""
    passes, last = [], [None]

    def watch(p, c):
        if c.state == "CAL_NEXT" and c.cycle != last[0]:
            last[0] = c.cycle
            passes.append(list(c.trims))
            if change is not None and len(passes) == len(BINARY_STEPS):
                change(p)
        return loop.calibrated(p, c) or loop.halted(p, c)

    loop.close(plant, controller, cycles, until=watch)
    return passes


def test_trims_end_on_the_rounded_mean_of_the_last_four_passes(placeholder):
    plant = Plant(placeholder, seed=9, f_ghz=4.0, noise=False)
    controller = Controller(QUICK)
    passes = trims_by_pass(plant, controller)
    assert loop.calibrated(plant, controller)
    assert len(passes) == len(BINARY_STEPS) + 8
    assert controller.trims == [(sum(codes) + 2) // 4 for codes in zip(*passes[-4:])]


def test_a_stage_still_travelling_locks_and_asks_for_more_passes(placeholder):
    # stage 3 turns 4 ps slow once the binary search is over, too far for the bang-bang passes
    plant = Plant(placeholder, seed=12, f_ghz=4.0, mismatch=False, noise=False)
    controller = Controller(QUICK)
    passes = trims_by_pass(plant, controller, change=lambda p: p.set_stage_extra(3, 4.0))
    assert controller.out["err"] == 0 and controller.out["locked"] == 1 and controller.out["calibrated"] == 1
    assert controller.travelling == 1 << 2 and controller.cal_pending
    codes = [codes[2] for codes in passes[-5:]]
    assert all(later < earlier for earlier, later in zip(codes, codes[1:]))


# power-up
def test_steer_waits_for_the_helper_after_power_up(placeholder):
    plant = Plant(placeholder, seed=13, f_ghz=4.0)
    controller = Controller(POWERING_UP)
    loop.close(plant, controller, 80_000, until=lambda p, c: c.state == "STEER_FREQ" or loop.halted(p, c))
    states = [(cycle, state) for cycle, state, *_ in controller.decisions]
    waited = [cycle for cycle, state in states if state == "WAIT"]
    assert controller.state == "STEER_FREQ" and waited and waited[0] < 2_000
    assert 1 << 16 <= controller.cycle <= (1 << 16) + 8


def test_a_return_during_the_wait_steers_at_once(placeholder):
    plant = Plant(placeholder, seed=14, f_ghz=4.0, noise=False)
    controller = Controller(POWERING_UP)
    loop.close(plant, controller, 5_000, until=lambda p, c: c.state == "WAIT")
    plant.lose_reference()
    loop.close(plant, controller, 300)
    plant.restore_reference()
    loop.close(plant, controller, 10_000, until=lambda p, c: c.state == "STEER_FREQ" or c.state == "WAIT")
    assert controller.state == "STEER_FREQ" and controller.cycle < 10_000


# LOCKED and LOST
def calibrated_pair(placeholder, seed, f_ghz=4.0):
    plant = Plant(placeholder, seed=seed, f_ghz=f_ghz, noise=False)
    controller = Controller(QUICK)
    start_up(plant, controller)
    assert loop.calibrated(plant, controller)
    return plant, controller


def test_cal_request_in_track_is_kept(placeholder):
    plant, controller = calibrated_pair(placeholder, 10)
    loop.close(plant, controller, 10_000, until=lambda p, c: c.state == "TRACK")
    plant.request_calibration()
    loop.close(plant, controller, 3)
    assert controller.state == "TRACK" and controller.cal_pending
    loop.close(plant, controller, 2_000, until=lambda p, c: c.plan_state == "CAL")
    assert controller.plan_state == "CAL" and controller.out["locked"] == 1 and controller.out["calibrated"] == 1
    assert controller.recal and controller.bang


def test_reference_loss_in_locked_holds_the_codes(placeholder):
    plant, controller = calibrated_pair(placeholder, 11)
    held = (controller.out["band"], controller.out["trim"], controller.out["hband"], controller.out["hcode"])
    plant.lose_reference()
    loop.close(plant, controller, 100, until=lambda p, c: c.out["lost"] == 1)
    assert controller.out["lost"] == 1 and plant.time_ns - plant.last_ref_ns <= 64
    loop.close(plant, controller, 300)
    plant.restore_reference()
    loop.close(plant, controller, 5_000, until=lambda p, c: c.out["locked"] == 1)
    assert controller.out["locked"] == 1 and controller.out["calibrated"] == 1
    assert (controller.out["band"], controller.out["trim"], controller.out["hband"], controller.out["hcode"]) == held


def test_return_at_4g8_after_a_loss_at_3g2_finds_a_faster_band(placeholder):
    plant, controller = calibrated_pair(placeholder, 65, f_ghz=3.2)
    band, trims = controller.out["band"], controller.trims
    plant.lose_reference()
    loop.close(plant, controller, 300)
    plant.restore_reference(4.8)
    loop.close(plant, controller, 80_000, until=lambda p, c: loop.calibrated(p, c) or loop.halted(p, c))
    assert controller.out["err"] == 0 and loop.calibrated(plant, controller)
    assert controller.out["band"] < band and controller.trims == trims


@pytest.fixture(scope="module")
def characterised_tt():
    doc = json.loads((Path(__file__).resolve().parent / "cases" / "model_params_tt.json").read_text())
    return params.build(doc["stage"], doc["helper"], doc["pump"], source="tt set")


@pytest.mark.parametrize("seed", [81, 83])
def test_steer_at_3g383_on_the_tt_helper_with_jitter_at_its_ceiling(characterised_tt, seed):
    quiet_helper = dataclasses.replace(characterised_tt, jitter_ps_window=2.5)
    plant = Plant(quiet_helper, seed=seed, f_ghz=3.383)
    controller = Controller(QUICK)
    loop.close(plant, controller, 40_000, until=lambda p, c: c.out["swap"] == 1 or loop.halted(p, c))
    assert controller.out["err"] == 0 and controller.out["swap"] == 1
    assert 800 <= plant.helper_ppm <= 1200


def test_relock_into_another_band_requests_bang_passes(placeholder):
    plant, controller = calibrated_pair(placeholder, 66)
    band, trims = controller.out["band"], controller.trims
    plant.set_reference(3.75)
    loop.close(plant, controller, 20_000, until=lambda p, c: c.out["band"] != band and c.out["locked"] == 1)
    assert controller.cal_pending and controller.trims == trims and controller.cal_band == band
    loop.close(plant, controller, 400_000, until=lambda p, c: c.recal or loop.halted(p, c))
    assert controller.bang and controller.out["calibrated"] == 1 and controller.out["locked"] == 1

    # the requested CAL finds the helper off at 3.75 GHz, re-steers and is requested again
    loop.close(plant, controller, 800_000, until=lambda p, c: (c.state == "LOCKED" and not c.recal
                                                              and not c.cal_pending) or loop.halted(p, c))
    assert controller.state == "LOCKED" and controller.cal_band == controller.out["band"]


def test_requested_cal_still_travelling_asks_again_instead_of_err(placeholder):
    plant, controller = calibrated_pair(placeholder, 67)
    plant.request_calibration()
    loop.close(plant, controller, 100, until=lambda p, c: c.recal)
    plant.set_stage_extra(3, 4.0)
    loop.close(plant, controller, 400_000, until=lambda p, c: not c.recal or loop.halted(p, c))
    assert controller.out["err"] == 0 and controller.out["locked"] == 1 and controller.cal_pending
