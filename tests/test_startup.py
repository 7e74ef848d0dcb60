import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import startup  # noqa: E402

PERIOD = 250e-12
VDD = 0.7
RELEASE = 1.2e-9


def waves(delays, lock_high_from=None, step=1e-12):
    """ph0, l8, lock and vctrl tables: ph0 from 150 ps, l8 launched delays[k] after edge k."""
    time = np.arange(0, 150e-12 + (len(delays) + 2) * PERIOD, step)
    rises = 150e-12 + PERIOD * np.arange(len(delays) + 2)

    def square(edges):
        level = np.zeros_like(time)
        for edge in edges:
            level[(time >= edge) & (time < edge + PERIOD / 2)] = VDD
        return level

    lock = np.zeros_like(time)
    if lock_high_from is not None:
        lock[time >= lock_high_from] = VDD
    return {"time": time, "v(xdll.ph0)": square(rises), "v(xdll.l8)": square(rises[:len(delays)] + delays),
            "v(lock)": lock, "v(vctrl)": np.full_like(time, 0.3)}


def test_locked_line_reads_steady_at_a_period_with_lock():
    delays = np.full(60, PERIOD + 0.1e-12)
    found = startup.figures(waves(delays, lock_high_from=5e-9), VDD, PERIOD, RELEASE)
    assert found["detector"] == 1
    assert found["drift"] <= startup.STEADY_DRIFT
    assert startup.at_period(found["delays"], PERIOD)
    assert found["delays"][0] > 0


def test_line_at_its_fast_end_is_steady_and_not_at_a_period():
    delays = np.full(60, 130e-12)
    found = startup.figures(waves(delays), VDD, PERIOD, RELEASE)
    assert found["detector"] == 0
    assert found["drift"] <= startup.STEADY_DRIFT
    assert not startup.at_period(found["delays"], PERIOD)


def test_line_at_twice_the_period_is_not_at_a_period():
    assert not startup.at_period(np.full(20, 2 * PERIOD), PERIOD)


def test_moving_line_is_not_steady():
    delays = np.linspace(150e-12, 250e-12, 60)
    found = startup.figures(waves(delays), VDD, PERIOD, RELEASE)
    assert found["drift"] > startup.STEADY_DRIFT


def test_short_run_gives_no_verdict():
    found = startup.figures(waves(np.full(20, PERIOD)), VDD, PERIOD, RELEASE)
    assert "detector" not in found and "drift" not in found


def test_sweep_counts_a_start_whose_vctrl_did_not_fall():
    vpre = startup.VPRE * VDD
    results = [{"vctrl": vpre - 0.15}, {"vctrl": vpre + 0.05}, {"vctrl": vpre}, {"vctrl": 0.2}]
    assert startup.wrong_way(results, VDD) == 2

