import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

PERIOD = 250e-12


def clock(delay, cycles=20, period=PERIOD, rise=20e-12, points=50):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = ((time - delay) % period) / period
    value = np.where(phase < 0.5, np.clip(phase * period / rise * 0.7, 0, 0.7),
                     np.clip((1 - phase) * period / rise * 0.7, 0, 0.7))
    return time, value


def test_crossings_known_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([1.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, np.nan], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_phase_error_sign_and_size():
    time, ref = clock(0.0)
    _, late = clock(3e-12)
    _, early = clock(-3e-12)
    ref_edges = measure.crossings(time, ref, 0.35)
    assert measure.phase_errors(ref_edges, measure.crossings(time, late, 0.35), PERIOD)[-1] == pytest.approx(3e-12, abs=1e-15)
    assert measure.phase_errors(ref_edges, measure.crossings(time, early, 0.35), PERIOD)[-1] == pytest.approx(-3e-12, abs=1e-15)


def test_phase_error_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], [1e-9], PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1e-9], [2e-9], 0)


def test_spacing_known_and_order():
    time, a = clock(0.0)
    _, b = clock(31.25e-12)
    ea, eb = measure.crossings(time, a, 0.35), measure.crossings(time, b, 0.35)
    assert measure.spacing(ea, eb, PERIOD) == pytest.approx(31.25e-12, abs=1e-15)
    # swapped order reads the rest of the period, not the same gap
    assert measure.spacing(eb, ea, PERIOD) == pytest.approx(PERIOD - 31.25e-12, abs=1e-15)


def test_spacing_without_following_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.spacing([1e-9], [0.5e-9], PERIOD)


def test_lock_decision():
    settled = np.r_[np.linspace(8e-12, 0, 20), np.full(10, 0.5e-12)]
    assert measure.lock_decision(settled, 15.6e-12 / 2, 10) == 1
    assert measure.lock_decision(np.r_[settled, 9e-12], 15.6e-12 / 2, 10) == 0
    assert measure.lock_decision(-settled * 40, 15.6e-12 / 2, 10) == 0
    with pytest.raises(measure.MeasureError):
        measure.lock_decision(settled[:5], 1e-12, 10)


def test_static_error_signed_mean():
    errors = np.r_[np.full(10, 5e-12), np.full(8, -1e-12), np.full(8, -2e-12)]
    assert measure.static_error(errors, 8) == pytest.approx(-2e-12)
    assert measure.static_error(errors, 16) == pytest.approx(-1.5e-12)
    with pytest.raises(measure.MeasureError):
        measure.static_error(errors[:3], 8)


def test_worst_both_orders():
    assert measure.worst([0.2, -1.1, 0.9]) == pytest.approx(-1.1)
    assert measure.worst([-1.1, 0.2, 0.9][::-1]) == pytest.approx(-1.1)
    assert measure.worst([1.2, -0.3]) == pytest.approx(1.2)
    assert measure.worst([-0.3, 1.2]) == pytest.approx(1.2)
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 0 0.7\n1e-12 0.1 0.6\n2e-12 0.2 0.5\n")
    table = measure.read_table(good)
    assert table["v(a)"][2] == pytest.approx(0.2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 0\n1e-12 x\n2e-12 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled)
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "missing.txt")
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("time v(a)\n0 0\n2e-12 0.1\n1e-12 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(backwards)


def test_cubic_crossing_of_a_sine_beats_the_straight_line():
    # a 3 ps step on a sine whose crossings of 0.5 fall at known times
    time = np.arange(0, 400e-12, 3e-12)
    period = 100e-12
    value = 0.35 + 0.35 * np.sin(2 * np.pi * time / period)
    level = 0.5
    phase = np.arcsin((level - 0.35) / 0.35) / (2 * np.pi)
    rises = (phase + np.arange(4)) * period
    falls = (0.5 - phase + np.arange(4)) * period
    cubic_rise = measure.crossings(time, value, level, "rise", order=3)
    cubic_fall = measure.crossings(time, value, level, "fall", order=3)
    assert cubic_rise == pytest.approx(rises, abs=5e-15)
    assert cubic_fall == pytest.approx(falls, abs=5e-15)
    # the straight line is off by far more on the same samples, so the cubic is doing the work
    assert np.abs(measure.crossings(time, value, level, "rise") - rises).max() > 20e-15


def test_cubic_crossing_on_a_sample_and_at_the_ends():
    time = np.arange(9.0)
    value = np.array([0.0, 0.25, 0.5, 0.75, 1.0, 0.75, 0.5, 0.25, 0.0])
    # straight edges give the straight-line answer, next to the first sample as well
    assert measure.crossings(time, value, 0.1, "rise", order=3) == pytest.approx([0.4])
    assert measure.crossings(time, value, 0.6, "fall", order=3) == pytest.approx([5.6])
    assert measure.crossings(time, value, 0.5, "rise", order=3) == pytest.approx([2.0])


def test_crossing_order_must_be_one_or_three():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2, 3], [0, 1, 0, 1], 0.5, "rise", order=2)
