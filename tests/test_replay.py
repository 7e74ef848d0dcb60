import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

spec = importlib.util.spec_from_file_location("replay", ROOT / "benches" / "replay.py")
replay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(replay)

STAGE = {"vctrl": [0.1, 0.3, 0.5], "delay_ps": {"0": [40.0, 30.0, 25.0]}}


def test_secant_step_known_answer_both_ways():
    # 8 x (40 to 30 ps) over 0.2 V is -400 ps/V: a line 10 ps slow needs 25 mV more
    assert replay.secant_vctrl(STAGE, 0, 0.2, 260e-12) == pytest.approx(0.225)
    assert replay.secant_vctrl(STAGE, 0, 0.2, 240e-12) == pytest.approx(0.175)
    # the segment holding vctrl sets the slope: -200 ps/V above 0.3 V
    assert replay.secant_vctrl(STAGE, 0, 0.4, 258e-12) == pytest.approx(0.44)


def test_secant_step_refuses_a_rising_curve():
    with pytest.raises(replay.BenchError):
        replay.secant_vctrl({"vctrl": [0.1, 0.3], "delay_ps": {"0": [30.0, 40.0]}}, 0, 0.2, 260e-12)


def nominal():
    lines = [".ic v(vctrl)=0.35", ".ic v(nb)=0.5", ".ic v(pb)=0.2", ".ic v(l1)=0.7",
             ".ic v(dset)=0", ".ic v(dclear)=0.7"]
    for k in range(1, 9):
        for bit in range(5):
            lines += [f".ic v(xline.xt{k}.m{bit})=0.07", f".ic v(xline.q{k}_{bit})=0", f".ic v(xline.qb{k}_{bit})=0.7"]
    return lines


def test_starting_state_writes_codes_and_bias():
    trims = [16, 15, 16, 16, 16, 16, 16, 1]
    lines = replay.starting_state(nominal(), trims, {"vctrl": 0.4, "nb": 0.55, "pb": 0.18}, 0.7)
    values = {line[6:line.index(")")]: float(line.split("=")[1]) for line in lines}
    assert values["vctrl"] == 0.4 and values["nb"] == 0.55 and values["l1"] == 0.7
    assert values["xline.xt1.m4"] == pytest.approx(0.63) and values["xline.xt1.m0"] == pytest.approx(0.07)
    assert values["xline.q2_0"] == 0.7 and values["xline.q2_4"] == 0.0 and values["xline.qb2_4"] == 0.7
    assert values["xline.q8_0"] == 0.7 and values["xline.q8_1"] == 0.0
    assert values["dset"] == 0 and values["dclear"] == 0.7
    assert len(lines) == len(nominal())


def test_starting_state_fails_on_a_missing_node():
    with pytest.raises(replay.BenchError):
        replay.starting_state(nominal()[1:], [16] * 8, {"vctrl": 0.4, "nb": 0.55, "pb": 0.18}, 0.7)


def test_seed_range():
    assert list(replay.seed_list("3-5")) == [3, 4, 5]
    assert list(replay.seed_list("7")) == [7]
    with pytest.raises(replay.BenchError):
        replay.seed_list("0-3")
    with pytest.raises(replay.BenchError):
        replay.seed_list("19-21")


def test_secant_step_off_the_curve_fails():
    with pytest.raises(replay.BenchError):
        replay.secant_vctrl(STAGE, 0, 0.45, 330e-12)


def codes(calibrated):
    return {seed: {"calibrated": seed in calibrated, "model_error_ps": 0.1 * seed} for seed in (1, 2)}


def spacings(rise_ps, fall_ps):
    return {"rise": [x * 1e-12 for x in rise_ps], "fall": [x * 1e-12 for x in fall_ps]}


def test_figures_take_the_worst_rising_spacing_in_either_seed_order():
    small = spacings([0.1] * 7 + [-0.4], [0.9] * 8)
    large = spacings([0.2, -1.3] + [0.0] * 6, [0.1] * 8)
    for errors in ({1: small, 2: large}, {1: large, 2: small}):
        values, missing = replay.figures(codes({1, 2}), errors, (1, 2))
        assert values["spacing_error_ps"] == pytest.approx(1.3)
        assert values["spacing_error_fall_ps"] == pytest.approx(0.9)
        assert values["replay_uncalibrated"] == 0 and not missing


def test_an_uncalibrated_seed_leaves_the_row_without_a_value():
    values, missing = replay.figures(codes({2}), {2: spacings([0.5] * 8, [0.5] * 8)}, (1, 2))
    assert "spacing_error_ps" not in values
    assert values["spacing_error_replayed_ps"] == pytest.approx(0.5)
    assert values["replay_uncalibrated"] == 1
    assert len(missing) == 1 and "seeds 1 " in missing[0]


def test_figures_fail_on_a_calibrated_seed_without_spacings_or_with_garbled_ones():
    with pytest.raises(replay.BenchError):
        replay.figures(codes({1, 2}), {1: spacings([0.1] * 8, [0.1] * 8)}, (1, 2))
    with pytest.raises(replay.BenchError):
        replay.figures(codes({1}), {1: spacings([0.1] * 7, [0.1] * 8)}, (1,))
    with pytest.raises(replay.BenchError):
        replay.figures(codes({1}), {1: spacings([float("nan")] * 8, [0.1] * 8)}, (1,))


def test_a_seed_the_line_cannot_bring_to_a_period_leaves_the_row_without_a_value():
    failed = {1: "band 0: the step lands off the curve"}
    values, missing = replay.figures(codes({1, 2}), {2: spacings([0.7] * 8, [0.2] * 8)}, (1, 2), failed)
    assert "spacing_error_ps" not in values
    assert values["spacing_error_replayed_ps"] == pytest.approx(0.7)
    assert values["replay_failed"] == 1 and values["replay_uncalibrated"] == 0
    assert len(missing) == 1 and "seed 1 " in missing[0]


def test_secant_between_two_runs_known_answer_in_either_order():
    # 240 ps at 0.20 V and 248 ps at 0.19 V: -800 ps/V, so 250 ps needs 0.1875 V
    grid = [0.1, 0.6]
    assert replay.secant_between(0.20, 240e-12, 0.19, 248e-12, grid) == pytest.approx(0.1875)
    assert replay.secant_between(0.19, 248e-12, 0.20, 240e-12, grid) == pytest.approx(0.1875)


def test_secant_between_refuses_a_flat_or_rising_line_and_a_landing_off_the_grid():
    with pytest.raises(replay.BenchError):
        replay.secant_between(0.20, 240e-12, 0.19, 240e-12, [0.1, 0.6])
    with pytest.raises(replay.BenchError):
        replay.secant_between(0.20, 248e-12, 0.19, 240e-12, [0.1, 0.6])
    with pytest.raises(replay.BenchError):
        replay.secant_between(0.20, 240e-12, 0.19, 240.5e-12, [0.1, 0.6])
