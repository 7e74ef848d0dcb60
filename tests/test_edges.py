import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import edges  # noqa: E402

PERIOD = 250e-12


def test_launch_delay_shorter_and_longer_than_a_period():
    reference = 100e-12 + PERIOD * np.arange(6)
    short = reference + 242e-12
    assert edges.launch_delays(reference, short) == pytest.approx(np.full(6, 242e-12))
    # 1.7 periods reads as 1.7 periods, not as a folded -0.3
    long = reference[:4] + 1.7 * PERIOD
    assert edges.launch_delays(reference, long) == pytest.approx(np.full(4, 1.7 * PERIOD))


def test_launch_delay_drops_edges_before_the_reference():
    reference = 100e-12 + PERIOD * np.arange(4)
    feedback = np.r_[20e-12, reference + 30e-12]
    assert edges.launch_delays(reference, feedback) == pytest.approx(np.full(4, 30e-12))


def test_launch_delay_needs_edges():
    with pytest.raises(edges.EdgeError):
        edges.launch_delays([], [1e-9])
    with pytest.raises(edges.EdgeError):
        edges.launch_delays([1e-9], [0.5e-9])


def test_levels_interpolate():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.7, 0.0])
    assert edges.levels_at(time, value, [0.5, 1.5]) == pytest.approx([0.35, 0.35])


def test_held_high_sees_one_low_sample():
    time = np.linspace(0, 10, 101)
    high = np.full_like(time, 0.7)
    assert edges.held_high(time, high, [2, 5, 8], 0.35) == 1
    dip = high.copy()
    dip[50] = 0.0
    assert edges.held_high(time, dip, [2, 5, 8], 0.35) == 0
    assert edges.held_high(time, dip, [2, 8], 0.35) == 1
    # a signal at half the level is low, not high
    assert edges.held_high(time, high / 2, [2, 5], 0.35) == 0


def test_bad_input_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(edges.EdgeError):
        edges.held_high(time, np.ones(11), [], 0.35)
    with pytest.raises(edges.EdgeError):
        edges.held_high(time, np.ones(11), [2.0], 0.35)
    with pytest.raises(edges.EdgeError):
        edges.held_high(time, np.ones(10), [0.5], 0.35)
    with pytest.raises(edges.EdgeError):
        edges.held_high(time, np.r_[np.ones(10), np.nan], [0.5], 0.35)
