import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import frontend  # noqa: E402
from measure import MeasureError  # noqa: E402


def counter_table(code, vdd=0.7):
    time = np.array([0.0, 1e-9, 2e-9])
    table = {"time": time}
    for i in range(12):
        level = vdd if (code >> i) & 1 else 0.0
        table[f"v(q{i})"] = np.full(3, level)
    return table


def test_counter_code_known_value():
    table = counter_table(0b101101000011)
    assert frontend.counter_code(table, 1e-9, 0.35) == 0b101101000011


def test_counter_code_bit_order():
    # 1 in q0 only must read as 1, not 2048
    assert frontend.counter_code(counter_table(1), 1e-9, 0.35) == 1


def test_counter_code_missing_bit_or_time():
    table = counter_table(5)
    del table["v(q7)"]
    with pytest.raises(MeasureError):
        frontend.counter_code(table, 1e-9, 0.35)
    with pytest.raises(MeasureError):
        frontend.counter_code(counter_table(5), 3e-9, 0.35)


def test_beat_cycles_from_rises_then_falls():
    period = 250e-12
    rises = [1e-9, 1e-9 + 125 * period]
    assert frontend.beat_cycles(rises, [], period) == pytest.approx(125)
    falls = [2e-9, 2e-9 + 100 * period]
    assert frontend.beat_cycles([1e-9], falls, period) == pytest.approx(100)


def test_beat_cycles_needs_two_edges():
    with pytest.raises(MeasureError):
        frontend.beat_cycles([1e-9], [2e-9], 250e-12)
    with pytest.raises(MeasureError):
        frontend.beat_cycles([2e-9, 1e-9], [], 250e-12)


def test_mean_frequency_known_rate():
    edges = np.arange(40) * 248e-12
    assert frontend.mean_frequency(edges, 0, 1) == pytest.approx(1 / 248e-12)
    # half the edges is half the rate, not the same
    assert frontend.mean_frequency(edges[::2], 0, 1) == pytest.approx(0.5 / 248e-12)


def test_mean_frequency_too_few_or_garbled():
    with pytest.raises(MeasureError):
        frontend.mean_frequency(np.arange(5) * 1e-10, 0, 1)
    edges = np.arange(40) * 1e-10
    edges[10] = edges[9]
    with pytest.raises(MeasureError):
        frontend.mean_frequency(edges, 0, 1)
