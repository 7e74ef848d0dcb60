import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

spec = importlib.util.spec_from_file_location("replay", ROOT / "benches" / "replay.py")
replay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(replay)

STAGE = {"vctrl": [0.1, 0.3, 0.5], "delay_ps": {"0": [40.0, 30.0, 25.0]}}


def test_scaled_step_known_answer_both_ways():
    # the curve is 280 ps at 0.2 V; a line at 260 ps there needs the curve's 269.23 ps
    assert replay.scaled_step(STAGE, 0, 0.2, 260e-12) == pytest.approx(0.1 + (320 - 280 * 250 / 260) / 400)
    assert replay.scaled_step(STAGE, 0, 0.2, 240e-12) == pytest.approx(0.1 + (320 - 280 * 250 / 240) / 400)
    # at 0.4 V the curve is 220 ps; a line there at 200 ps needs 275 ps, back on the steeper segment
    assert replay.scaled_step(STAGE, 0, 0.4, 250e-12) == pytest.approx(0.4)
    assert replay.scaled_step(STAGE, 0, 0.4, 200e-12) == pytest.approx(0.1 + (320 - 275) / 400)


def test_scaled_step_refuses_a_rising_curve_a_missing_band_and_a_landing_off_the_curve():
    with pytest.raises(replay.BenchError):
        replay.scaled_step({"vctrl": [0.1, 0.3], "delay_ps": {"0": [30.0, 40.0]}}, 0, 0.2, 260e-12)
    with pytest.raises(replay.BenchError):
        replay.scaled_step(STAGE, 1, 0.2, 260e-12)
    with pytest.raises(replay.BenchError):
        replay.scaled_step({"vctrl": [0.1, 0.3], "delay_ps": {"0": ["x", 30.0]}}, 0, 0.2, 260e-12)
    with pytest.raises(replay.BenchError):
        replay.scaled_step(STAGE, 0, 0.45, 330e-12)


PERIOD = replay.PERIOD
SPINE = 50e-12


def found(stages, rise_spines=None, fall_stages=None, ph0=100e-12):
    """A run's (ph0, line taps, far taps) for each edge from stage and gate-plus-spine delays."""
    result = {}
    for edge, delays in (("rise", stages), ("fall", fall_stages or stages)):
        line = ph0 + np.cumsum(delays)
        spines = np.full(8, SPINE) if rise_spines is None or edge == "fall" else np.asarray(rise_spines)
        result[edge] = (ph0, line, line + spines)
    return result


def test_line_delay_is_the_rising_pair():
    run = found([30e-12] * 8, fall_stages=[31e-12] * 8)
    assert replay.line_delay(run) == pytest.approx(240e-12)


def test_at_period_scales_the_stages_and_keeps_the_spines():
    # every stage 1 % short and spine 3 one ps late: after scaling only spine 3 shows
    spines = [SPINE] * 8
    spines[2] += 1e-12
    errors = replay.at_period(found([PERIOD / 8 * 0.99] * 8, spines))
    expected = np.zeros(8)
    expected[2], expected[3] = 1e-12, -1e-12
    assert errors["rise"] == pytest.approx(expected, abs=1e-16)
    assert errors["fall"] == pytest.approx(np.zeros(8), abs=1e-16)


def test_at_period_scales_each_stage_by_its_own_delay():
    # stage 2 is 4 ps longer than the rest; 2 % short overall, it grows by 2 % of its own delay
    stages = np.full(8, 30e-12)
    stages[1] += 4e-12
    scale = PERIOD / stages.sum()
    errors = replay.at_period(found(stages))
    assert errors["rise"] == pytest.approx(stages * scale - PERIOD / 8, abs=1e-16)
    assert errors["rise"][1] == pytest.approx(34e-12 * scale - PERIOD / 8)


def test_between_two_runs_known_answer_in_either_order():
    short = found([PERIOD / 8 - 0.1e-12] * 8, [SPINE + 0.2e-12] + [SPINE] * 7)
    long = found([PERIOD / 8 + 0.3e-12] * 8, [SPINE - 0.6e-12] + [SPINE] * 7)
    # a period lies a quarter of the way from the short run to the long one
    for first, second in ((short, long), (long, short)):
        errors = replay.between(first, second)
        assert errors["rise"][0] == pytest.approx(0.2e-12 + 0.25 * -0.8e-12, abs=1e-16)
        assert errors["rise"][1] == pytest.approx(0.0, abs=1e-16)
    with pytest.raises(replay.BenchError):
        replay.between(short, short)


class Line:
    """A made-up line: every stage PERIOD/8 at lock, falling 2 % a 10 mV above it, spine 3 late by 1 ps."""

    def __init__(self, lock=0.3, gain=2.0, spine_slope=0.0):
        self.lock, self.gain, self.spine_slope, self.runs = lock, gain, spine_slope, []

    def __call__(self, run, draws, seed, band, vctrl, trims, snapshot, name):
        self.runs.append(vctrl)
        spines = [SPINE] * 8
        spines[2] += 1e-12 + self.spine_slope * (vctrl - self.lock)
        return found([PERIOD / 8 * (1 + self.gain * (self.lock - vctrl))] * 8, spines)


class FakeRun:
    settings = {"vdd": 0.7}


@pytest.fixture
def fake(monkeypatch):
    def replay_with(line, first):
        monkeypatch.setattr(replay, "line_run", line)
        return replay.replay_seed(FakeRun(), None, STAGE, 1, {"band": 0, "trims": [16] * 8}, [], first)
    return replay_with


def test_replay_seed_from_near_a_period_takes_one_run(fake):
    line = Line()
    points, errors = fake(line, 0.3005)
    assert len(line.runs) == 1 and len(points) == 1
    assert errors["rise"][2] == pytest.approx(1e-12, abs=1e-16)
    assert errors["rise"][3] == pytest.approx(-1e-12, abs=1e-16)


def test_replay_seed_from_far_off_walks_to_a_period(fake):
    line = Line()
    points, errors = fake(line, 0.35)
    assert 2 <= len(line.runs) <= replay.RUNS
    assert abs(replay.nearest(points)[1] - PERIOD) <= replay.SPAN
    expected = np.zeros(8)
    expected[2], expected[3] = 1e-12, -1e-12
    assert errors["rise"] == pytest.approx(expected, abs=1e-15)


def test_replay_seed_fails_on_a_line_that_rises_with_vctrl(fake):
    with pytest.raises(replay.BenchError):
        fake(Line(gain=-2.0), 0.35)


def test_replay_seed_fails_on_a_line_that_cannot_reach_a_period(fake):
    # the line would lock at 0.7 V, past the end of the curve
    with pytest.raises(replay.BenchError):
        fake(Line(lock=0.7), 0.35)


def codes(calibrated, seeds=(1, 2)):
    return {seed: {"calibrated": seed in calibrated, "model_error_ps": 0.1 * seed} for seed in seeds}


def spacings(rise_ps, fall_ps):
    return {"rise": [x * 1e-12 for x in rise_ps], "fall": [x * 1e-12 for x in fall_ps]}


def test_figures_take_the_worst_rising_spacing_in_either_seed_order():
    small = spacings([0.1] * 7 + [-0.4], [0.9] * 8)
    large = spacings([0.2, -1.3] + [0.0] * 6, [0.1] * 8)
    seeds = tuple(replay.mismatch.SEEDS)
    quiet = {seed: spacings([0.0] * 8, [0.0] * 8) for seed in seeds}
    for pair in ({1: small, 2: large}, {1: large, 2: small}):
        values, missing = replay.figures(codes(set(seeds), seeds), quiet | pair, seeds)
        assert values["replay_spacing_error_ps"] == pytest.approx(1.3)
        assert "replay_spacing_error_fall_ps" not in values
        assert values["replay_uncalibrated"] == 0 and not missing


def test_figures_need_rising_spacings_alone():
    rising = {1: {"rise": [0.3e-12] * 7 + [-0.6e-12]}}
    values, missing = replay.figures(codes({1}), rising, (1,))
    assert values["replay_spacing_error_replayed_ps"] == pytest.approx(0.6) and not missing
    with pytest.raises(replay.BenchError):
        replay.figures(codes({1}), {1: {"fall": [0.1e-12] * 8}}, (1,))


def test_an_uncalibrated_seed_leaves_the_row_without_a_value():
    values, missing = replay.figures(codes({2}), {2: spacings([0.5] * 8, [0.5] * 8)}, (1, 2))
    assert "replay_spacing_error_ps" not in values
    assert values["replay_spacing_error_replayed_ps"] == pytest.approx(0.5)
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
    assert "replay_spacing_error_ps" not in values
    assert values["replay_spacing_error_replayed_ps"] == pytest.approx(0.7)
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


def test_a_run_over_fewer_seeds_never_gives_the_row():
    values, missing = replay.figures(codes({1, 2}), {1: spacings([0.3] * 8, [0.1] * 8),
                                                     2: spacings([0.2] * 8, [0.1] * 8)}, (1, 2))
    assert "replay_spacing_error_ps" not in values
    assert values["replay_spacing_error_replayed_ps"] == pytest.approx(0.3)


def test_all_twenty_seeds_give_the_row():
    seeds = tuple(replay.mismatch.SEEDS)
    errors = {seed: spacings([0.1] * 8, [0.1] * 8) for seed in seeds}
    errors[17] = spacings([0.1] * 5 + [-1.2] + [0.1] * 2, [0.1] * 8)
    values, missing = replay.figures(codes(set(seeds), seeds), errors, seeds)
    assert values["replay_spacing_error_ps"] == pytest.approx(1.2) and not missing


def test_replay_seed_interpolates_between_runs_either_side_of_a_period(fake, monkeypatch):
    # The first run is 1.5 ps short and the step lands 0.8 ps long, so the two bracket a
    # period. Spine 3 moves with vctrl, which only the interpolation takes out.
    line = Line(gain=0.2, spine_slope=10e-12)
    sensitivity = PERIOD * line.gain
    monkeypatch.setattr(replay, "scaled_step", lambda stage, band, vctrl, delay: 0.3 - 0.8e-12 / sensitivity)
    points, errors = fake(line, 0.3 + 1.5e-12 / sensitivity)
    assert len(line.runs) == 2
    assert points[0][1] == pytest.approx(PERIOD - 1.5e-12) and points[1][1] == pytest.approx(PERIOD + 0.8e-12)
    assert errors["rise"][2] == pytest.approx(1e-12, abs=1e-16)
    assert errors["rise"][0] == pytest.approx(0.0, abs=1e-16)


def predicted_stage(offsets):
    """A made-up characterisation: every trim row 1 % a code about the curve, offsets measured at 30 ps a stage."""
    grid = [0.1, 0.3, 0.5]
    delay = [40.0, 30.0, 25.0]
    codes = np.arange(32) - 16
    rows = [[list(level * (1 + 0.01 * codes)) for _ in range(8)] for level in (35.0, 27.5)]
    return {"vctrl": grid, "delay_ps": {"0": delay},
            "trim_table": {"vctrl_v": [0.2, 0.4], "bands": {"0": {"rise": rows, "fall": rows}}},
            "mismatch": {"band": 0, "vctrl_v": 0.3, "seeds": {"1": {"rise": offsets, "fall": offsets}}}}


def test_predicted_line_known_answer():
    stage = predicted_stage([10.0 / 8] * 8)
    assert replay.predicted_line(stage, 0, [16] * 8, 1, 0.3) == pytest.approx(250e-12)
    trims = [16, 17, 16, 16, 16, 16, 16, 14]
    assert replay.predicted_line(stage, 0, trims, 1, 0.3) == pytest.approx(250e-12 - 0.3e-12)


def test_predicted_vctrl_moves_the_right_way_for_longer_codes_and_offsets():
    assert replay.predicted_vctrl(predicted_stage([10.0 / 8] * 8), 0, [16] * 8, 1) == pytest.approx(0.3)
    # every code one up and 10 ps of offsets: the line is 8.41333 curves long, so the curve must fall to 29.715 ps
    vctrl = replay.predicted_vctrl(predicted_stage([10.0 / 8] * 8), 0, [17] * 8, 1)
    assert vctrl == pytest.approx(0.3 + (30 - 250 / (8.08 + 1 / 3)) / 5 * 0.2)
    assert replay.predicted_vctrl(predicted_stage([0.0] * 8), 0, [16] * 8, 1) < 0.3


def test_predicted_vctrl_fails_on_a_line_that_misses_a_period_or_a_missing_seed():
    with pytest.raises(replay.BenchError):
        replay.predicted_vctrl(predicted_stage([20.0] * 8), 0, [16] * 8, 1)
    with pytest.raises(replay.BenchError):
        replay.predicted_vctrl(predicted_stage([0.0] * 8), 0, [16] * 8, 2)


def write_codes(path, **changes):
    seeds = {str(seed): {"band": 1, "trims": [16, 15, 17, 16, 16, 16, 0, 31], "vctrl": 0.2, "calibrated": seed != 3}
             for seed in range(1, 21)}
    document = {"f_ghz": 4.0, "seeds": seeds} | changes
    path.write_text(replay.json.dumps(document))
    return path


def test_model_codes_read_every_seed(tmp_path):
    codes = replay.model_codes(write_codes(tmp_path / "codes.json"))
    assert sorted(codes) == list(range(1, 21))
    assert codes[2] == {"band": 1, "trims": [16, 15, 17, 16, 16, 16, 0, 31], "vctrl": 0.2, "calibrated": True}
    assert codes[3]["calibrated"] is False


def test_model_codes_refuse_a_missing_seed_a_wrong_frequency_a_bad_code_and_garble(tmp_path):
    path = write_codes(tmp_path / "codes.json")
    document = replay.json.loads(path.read_text())
    del document["seeds"]["7"]
    path.write_text(replay.json.dumps(document))
    with pytest.raises(replay.BenchError):
        replay.model_codes(path)
    with pytest.raises(replay.BenchError):
        replay.model_codes(write_codes(tmp_path / "codes.json", f_ghz=3.2))
    document = replay.json.loads(write_codes(tmp_path / "codes.json").read_text())
    document["seeds"]["1"]["trims"][0] = 32
    path.write_text(replay.json.dumps(document))
    with pytest.raises(replay.BenchError):
        replay.model_codes(path)
    path.write_text("{not json")
    with pytest.raises(replay.BenchError):
        replay.model_codes(path)
    with pytest.raises(replay.BenchError):
        replay.model_codes(tmp_path / "absent.json")


def test_correction_is_the_straight_line_through_the_misses_in_either_order():
    misses = [(0.18, 2e-12), (0.20, 4e-12), (0.19, 3e-12)]
    for order in (misses, misses[::-1]):
        correction = replay.correction_from(order)
        assert correction(0.195) == pytest.approx(3.5e-12)
        # held at the ends of the misses' span, never carried across the vctrl range
        assert correction(0.6) == pytest.approx(4e-12) and correction(0.0) == pytest.approx(2e-12)
    assert replay.correction_from([(0.2, 1e-12), (0.2, 3e-12)])(0.3) == pytest.approx(2e-12)
    assert replay.correction_from([]) is None


def test_a_correction_moves_the_prediction_the_right_way():
    stage = predicted_stage([10.0 / 8] * 8)
    plain = replay.predicted_vctrl(stage, 0, [16] * 8, 1)
    # a line that runs 2 ps short everywhere needs a lower vctrl for one period
    assert replay.predicted_vctrl(stage, 0, [16] * 8, 1, lambda vctrl: -2e-12) < plain
