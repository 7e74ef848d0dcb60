import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import pumpcharge  # noqa: E402

PERIOD = 250e-12


def pulses(up, down, width=30e-12, lead=0.0, cycles=6, step=0.25e-12):
    """Up current from lead to width, down current from 0 to width, every cycle."""
    time = np.arange(0, cycles * PERIOD + step / 2, step)
    phase = time % PERIOD
    current = np.where((phase >= lead) & (phase < width), up, 0.0)
    current -= np.where(phase < width, down, 0.0)
    return time, current


def test_matched_currents_give_no_charge():
    time, current = pulses(60e-6, 60e-6)
    q = pumpcharge.charge_per_cycle(time, current, 2 * PERIOD, 5 * PERIOD, PERIOD)
    assert q == pytest.approx(0.0, abs=1e-19)


def test_up_excess_sign_and_size():
    # 10 uA more up for 30 ps is +0.3 fC a cycle, and the reverse is -0.3 fC
    time, current = pulses(70e-6, 60e-6)
    q = pumpcharge.charge_per_cycle(time, current, 1 * PERIOD, 5 * PERIOD, PERIOD)
    assert q == pytest.approx(0.3e-15, rel=0.02)
    time, current = pulses(60e-6, 70e-6)
    q = pumpcharge.charge_per_cycle(time, current, 1 * PERIOD, 5 * PERIOD, PERIOD)
    assert q == pytest.approx(-0.3e-15, rel=0.02)


def test_late_up_start_loses_its_share():
    # up starts 10 ps after down: 60 uA for 10 ps less is -0.6 fC
    time, current = pulses(60e-6, 60e-6, lead=10e-12)
    q = pumpcharge.charge_per_cycle(time, current, 1 * PERIOD, 5 * PERIOD, PERIOD)
    assert q == pytest.approx(-0.6e-15, rel=0.02)


def test_partial_window_and_bad_input_fail():
    time, current = pulses(60e-6, 60e-6)
    with pytest.raises(measure.MeasureError):
        pumpcharge.charge_per_cycle(time, current, PERIOD, 2.5 * PERIOD, PERIOD)
    with pytest.raises(measure.MeasureError):
        pumpcharge.charge_per_cycle(time, current, 4 * PERIOD, 9 * PERIOD, PERIOD)
    with pytest.raises(measure.MeasureError):
        pumpcharge.charge_per_cycle(time[:5], current, PERIOD, 2 * PERIOD, PERIOD)
    garbled = current.copy()
    garbled[10] = np.nan
    with pytest.raises(measure.MeasureError):
        pumpcharge.charge_per_cycle(time, garbled, PERIOD, 2 * PERIOD, PERIOD)
