import dataclasses
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop, params  # noqa: E402
from model.controller import Config, Controller  # noqa: E402
from model.plant import Plant  # noqa: E402

# fewer bang-bang windows keep each calibration to a few seconds
QUICK = Config(bang_windows=32, lsb_windows=64)


@pytest.fixture(scope="module")
def placeholder():
    return params.placeholder()


def locked_pair(placeholder, f_ghz=4.0, ppm=1000, config=None, pull_ppm=0, **plant_options):
    plant = Plant(placeholder, seed=plant_options.pop("seed", 1), f_ghz=f_ghz, **plant_options)
    controller = Controller(config or Config())
    plant.set_helper_offset(ppm)
    plant.set_pulling(pull_ppm)
    controller.out.update(pre=0, pd_en=1, gate_en=1)
    controller.task = controller.wait(10 ** 9)
    loop.close(plant, controller, 200)
    return plant, controller


def run_sequence(plant, controller, sequence, cycles=200_000):
    result = []

    def wrapper():
        result.append((yield from sequence))
        while True:
            yield

    controller.task = wrapper()
    for _ in range(cycles):
        controller.step(plant.step(controller.out))
        if result:
            return result[0]
    raise AssertionError("sequence did not finish")


def spacing_error(plant, controller, stage, windows=64):
    eight_s, n = run_sequence(plant, controller, controller.measure(stage, windows))
    return eight_s / n - 1


def start_up(plant, controller, cycles=3_000_000):
    return loop.close(plant, controller, cycles, until=lambda p, c: loop.calibrated(p, c) or loop.halted(p, c))


# measurement (noise on, because the helper's jitter is what dithers the clk_cal grid)
def test_perfect_spacing_reads_one_eighth_of_the_beat(placeholder):
    # a matched pump with no detector offset, so D = T and spacing 1 is exact too
    perfect = dataclasses.replace(placeholder, icp_up_ua=40.0, icp_dn_ua=40.0, pd_offset_ps=0.0)
    plant, controller = locked_pair(perfect, mismatch=False)
    assert max(abs(plant.tap_spacing() - 31.25)) < 0.01
    for stage in (1, 5, 8):
        assert spacing_error(plant, controller, stage, 256) * 250 / 8 == pytest.approx(0, abs=0.4)


def test_static_error_lands_in_spacing_one(placeholder):
    # the placeholder's line settles 0.8 ps short: every stage gives 0.1 ps and spacing 1 takes up 0.7
    plant, controller = locked_pair(placeholder, mismatch=False, noise=False)
    assert plant.line_error_ps == pytest.approx(-0.8, abs=0.02)
    assert plant.tap_spacing() - 31.25 == pytest.approx([0.7] + [-0.1] * 7, abs=0.02)


def test_slow_stage_reads_long_and_its_neighbour_short(placeholder):
    # 4 ps more in stage 3: spacing 3 gains 7/8 of it, the others lose 1/8
    perfect = dataclasses.replace(placeholder, icp_up_ua=40.0, icp_dn_ua=40.0, pd_offset_ps=0.0)
    plant, controller = locked_pair(perfect, mismatch=False)
    plant.set_stage_extra(3, 4.0)
    loop.close(plant, controller, 100)
    assert plant.tap_spacing() - 31.25 == pytest.approx([-0.5] * 2 + [3.5] + [-0.5] * 5, abs=0.01)
    assert spacing_error(plant, controller, 3, 256) * 250 / 8 == pytest.approx(3.5, abs=0.4)
    assert spacing_error(plant, controller, 4, 256) * 250 / 8 == pytest.approx(-0.5, abs=0.4)


def test_pulling_biases_every_spacing_alike(placeholder):
    # 100 ppm of pulling at 1000 ppm shortens every spacing by about 3 ps; the mean removes it
    plant, controller = locked_pair(placeholder, pull_ppm=100, mismatch=False)
    raw = [spacing_error(plant, controller, stage) * 250 / 8 for stage in (3, 7)]
    assert raw == pytest.approx([-2.8, -2.8], abs=0.6)
    errors = run_sequence(plant, controller, controller.measure_pass(64))
    assert max(abs(e) * 250 / 8 for e in errors) < 0.6


def test_path_skew_cancels_over_both_swap_orders(placeholder):
    # DR-5: 2 ps on path A alone would read 2 ps off in one swap order
    plant, controller = locked_pair(placeholder, mismatch=False)
    plant.set_path_skew(2.0, 0.0)
    assert spacing_error(plant, controller, 2, 256) * 250 / 8 == pytest.approx(-0.1, abs=0.4)


# start-up and calibration
def test_start_up_at_4ghz_calibrates(placeholder):
    plant = Plant(placeholder, seed=4, f_ghz=4.0)
    controller = Controller(QUICK)
    start_up(plant, controller)
    assert controller.out["calibrated"] == 1 and controller.out["err"] == 0
    assert 600 <= plant.helper_ppm <= 1200
    assert max(abs(plant.tap_spacing() - 31.25)) < 1.5


def test_one_slow_stage_moves_only_its_trim(placeholder):
    # DR-4: stage 5 is 1.5 ps slow, so trim 5 goes down (a higher code adds delay). The
    # others follow the mean trim, which rises by about 5/8 of a code.
    perfect = dataclasses.replace(placeholder, icp_up_ua=40.0, icp_dn_ua=40.0, pd_offset_ps=0.0)
    plant = Plant(perfect, seed=2, f_ghz=4.0, mismatch=False, noise=False)
    plant.set_pulling(0)
    plant.set_stage_extra(5, 1.5)
    controller = Controller(Config(bang_windows=32, lsb_windows=64))
    start_up(plant, controller)
    assert controller.out["calibrated"] == 1
    trims = controller.trims
    others = sorted(code for k, code in enumerate(trims) if k != 4)
    middle = others[3]
    assert all(abs(code - middle) <= 1 for code in others)
    assert middle - trims[4] >= 4


def test_counter_overflow_reads_as_too_long(placeholder):
    # DR-7: N_b = 4,545 wraps the counter to 449, which must not read as a short beat
    config = Config(beat_timeout=1024, fine_limit=1)
    plant, controller = locked_pair(placeholder, ppm=220, config=config, mismatch=False, noise=False)
    count, overflow, above = run_sequence(plant, controller, controller.beat_and_sign(0, 1))
    assert overflow == 1 and count < 833
    code = controller.out["hcode"]
    run_sequence(plant, controller, controller.steer_fine())
    assert controller.out["hcode"] == code + 1


@pytest.mark.parametrize("ppm", [0, 1, 105, 190, 220, -6000, 25000])
def test_steer_reaches_the_window(placeholder, ppm):
    plant, controller = locked_pair(placeholder, ppm=ppm, seed=3)
    plant.set_helper_offset(ppm, 8, 256)
    run_sequence(plant, controller, controller.steer(), cycles=400_000)
    assert controller.out["err"] == 0
    assert 600 <= plant.helper_ppm <= 1200


def test_unreachable_helper_gives_err_not_lock(placeholder):
    plant = Plant(placeholder, seed=5, f_ghz=4.0)
    plant.helper_unreachable()
    controller = Controller(QUICK)
    start_up(plant, controller)
    assert controller.out["err"] == 1
    assert controller.out["locked"] == 0 and controller.out["calibrated"] == 0


def test_loss_flag_and_same_frequency_relock(placeholder):
    plant = Plant(placeholder, seed=6, f_ghz=4.0)
    controller = Controller(QUICK)
    start_up(plant, controller)
    plant.lose_reference()
    loop.close(plant, controller, 1000, until=lambda p, c: c.out["lost"] == 1)
    assert controller.out["gate_en"] == 0 and controller.out["pd_en"] == 0
    assert plant.time_ns - plant.last_ref_ns <= 64
    loop.close(plant, controller, 2000)
    plant.restore_reference()
    back = plant.time_ns
    loop.close(plant, controller, 10_000, until=lambda p, c: c.out["locked"] == 1)
    assert controller.out["locked"] == 1 and controller.out["calibrated"] == 1
    assert plant.time_ns - back <= 2000


def test_loss_at_3g2_back_at_4g8(placeholder):
    # DR-8: the held band is too slow at 4.8 GHz, so bands are searched and the helper re-steered
    plant = Plant(placeholder, seed=7, f_ghz=3.2)
    controller = Controller(QUICK)
    start_up(plant, controller)
    held = list(controller.trims)
    plant.lose_reference()
    loop.close(plant, controller, 3000)
    plant.restore_reference(4.8)
    loop.close(plant, controller, 400_000, until=lambda p, c: c.out["locked"] == 1 or c.out["err"] == 1)
    assert controller.out["locked"] == 1 and controller.out["err"] == 0
    assert controller.trims == held
    assert 600 <= plant.helper_ppm <= 1200


def test_lock_failure_in_locked_relocks_in_another_band(placeholder):
    # band 0 can't stretch to 3.3 GHz, so vctrl rails, lock fails and the line relocks from minimum delay
    plant = Plant(placeholder, seed=8, f_ghz=4.0)
    controller = Controller(QUICK)
    start_up(plant, controller)
    assert controller.out["band"] == 0
    plant.set_reference(3.3)
    loop.close(plant, controller, 1000, until=lambda p, c: c.out["locked"] == 0)
    assert controller.out["locked"] == 0 and controller.out["gate_en"] == 0
    loop.close(plant, controller, 400_000, until=lambda p, c: c.out["locked"] == 1 or c.out["err"] == 1)
    assert controller.out["locked"] == 1 and controller.out["band"] == 2
    assert 600 <= plant.helper_ppm <= 1200


def test_batched_waits_match_cycle_by_cycle(placeholder):
    runs = []
    for batch in (True, False):
        plant = Plant(placeholder, seed=11, f_ghz=4.0)
        controller = Controller(QUICK)
        cycles = loop.close(plant, controller, 3_000_000, batch=batch,
                            until=lambda p, c: loop.calibrated(p, c) or loop.halted(p, c))
        plant.lose_reference()
        loop.close(plant, controller, 600, batch=batch)
        plant.restore_reference()
        cycles += loop.close(plant, controller, 3000, batch=batch, until=lambda p, c: c.out["locked"] == 1)
        runs.append((cycles, controller.history, controller.trims, plant.time_ns, plant.tap_spacing().tolist()))
    assert runs[0] == runs[1]


def test_cal_request_reruns_calibration(placeholder):
    plant = Plant(placeholder, seed=9, f_ghz=4.0)
    controller = Controller(QUICK)
    start_up(plant, controller)
    plant.request_calibration()
    loop.close(plant, controller, 5000, until=lambda p, c: c.state == "CAL")
    assert controller.out["calibrated"] == 0 and controller.out["locked"] == 1
    loop.close(plant, controller, 1_000_000, until=lambda p, c: c.state == "LOCKED" or c.out["err"] == 1)
    assert controller.out["calibrated"] == 1 and controller.out["err"] == 0
    assert max(abs(plant.tap_spacing() - 31.25)) < 1.5


def test_flagged_band_kept_when_its_neighbour_fails(placeholder):
    # band 1 made 20 ps slower than band 0 can't lock at 3.73 GHz, where band 0 locks inside vwin_lo
    delay = placeholder.delay_ps.copy()
    delay[1] = delay[0] + 20.0
    odd = dataclasses.replace(placeholder, delay_ps=delay)
    plant = Plant(odd, seed=1, f_ghz=1e3 / (8 * 33.5))
    controller = Controller()
    loop.close(plant, controller, 5000, until=lambda p, c: c.state == "STEER" or c.out["err"] == 1)
    assert controller.state == "STEER" and controller.band_flagged
    assert controller.out["band"] == 0
    assert plant.step(controller.out)["lock"] == 1


def test_stage_beyond_trim_range_gives_err(placeholder):
    # 8 ps is twice the trim range, so trim 2 rails and never holds or turns back
    plant = Plant(placeholder, seed=10, f_ghz=4.0)
    plant.set_stage_extra(2, 8.0)
    controller = Controller(QUICK)
    start_up(plant, controller)
    assert controller.out["err"] == 1
    assert controller.out["calibrated"] == 0 and controller.out["locked"] == 0
    assert controller.trims[1] <= 2


def test_helper_bands_running_down(placeholder):
    # the twin steers either way round once told; the bench refuses a disagreement with the logic
    reversed_bands = dataclasses.replace(placeholder, helper_ghz=placeholder.helper_ghz[::-1].copy())
    assert placeholder.helper_band_order == 1 and reversed_bands.helper_band_order == -1
    plant, controller = locked_pair(reversed_bands, ppm=0, config=Config(hband_up_is_faster=False))
    plant.set_helper_offset(-20000, 8, 256)
    run_sequence(plant, controller, controller.steer(), cycles=400_000)
    assert controller.out["err"] == 0 and 600 <= plant.helper_ppm <= 1200
