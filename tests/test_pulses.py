import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import pulses  # noqa: E402

PERIOD = 250e-12
VDD = 0.7


def square(high_share=0.5, cycles=8, step=0.5e-12, edge=10e-12):
    time = np.arange(0, cycles * PERIOD, step)
    phase = (time % PERIOD) / PERIOD
    ideal = np.where(phase < high_share, VDD, 0.0)
    # finite edges, so crossings interpolate between samples
    kernel = np.ones(int(edge / step)) / int(edge / step)
    return time, np.convolve(ideal, kernel, mode="same")


def test_square_wave_is_half_period():
    time, value = square(0.5)
    width, count = pulses.shortest(time, value, VDD, start=20e-12)
    assert width == pytest.approx(PERIOD / 2, abs=1e-12)
    assert count >= 6


def test_short_high_and_short_low_both_found():
    time, value = square(0.3)
    assert pulses.shortest(time, value, VDD)[0] == pytest.approx(0.3 * PERIOD, abs=1e-12)
    time, value = square(0.7)
    assert pulses.shortest(time, value, VDD)[0] == pytest.approx(0.3 * PERIOD, abs=1e-12)


def test_runts_on_either_side_are_caught():
    time, value = square(0.5)
    rising = value.copy()
    inside = (time > 1.43e-9) & (time < 1.45e-9)
    rising[inside] = np.maximum(rising[inside], 0.3 * VDD)
    assert pulses.shortest(time, rising, VDD)[0] == pytest.approx(20e-12, abs=3e-12)
    falling = value.copy()
    inside = (time > 1.30e-9) & (time < 1.31e-9)
    falling[inside] = np.minimum(falling[inside], 0.65 * VDD)
    assert pulses.shortest(time, falling, VDD)[0] == pytest.approx(10e-12, abs=3e-12)


def test_widths_order():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7.0])
    value = np.array([0, 1, 1, 0, 0, 0, 1, 1.0])
    high, low = pulses.widths(time, value, 0.5)
    assert high == pytest.approx([2.0])
    assert low == pytest.approx([3.0])


def test_no_pulse_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        pulses.shortest(time, np.full(100, VDD), VDD)
    with pytest.raises(measure.MeasureError):
        pulses.shortest(time, np.full(100, np.nan), VDD)


def test_command_line(tmp_path, capsys):
    time, value = square(0.45)
    path = tmp_path / "q.txt"
    rows = "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, value))
    path.write_text("time v(q)\n" + rows + "\n")
    assert pulses.main([str(path), "--period", "2.5e-10", "--supply", "0.7"]) == 0
    assert "min_pulse_pct = 45" in capsys.readouterr().out
    assert pulses.main([str(path), "--period", "2.5e-10", "--supply", "0.7", "--min-pulses", "50"]) == 1
    garbled = tmp_path / "bad.txt"
    garbled.write_text("time v(q)\n0 0\n1e-12 x\n2e-12 0.7\n")
    assert pulses.main([str(garbled), "--period", "2.5e-10", "--supply", "0.7"]) == 1
    assert "Error:" in capsys.readouterr().out


def test_quiet_stretches_counts_gated_windows():
    time, value = square(0.5, cycles=12)
    gated = value.copy()
    gated[(time > 0.6e-9) & (time < 1.5e-9)] = 0.0
    assert pulses.quiet_stretches(time, value, VDD, 1.5 * PERIOD) == 0
    assert pulses.quiet_stretches(time, gated, VDD, 1.5 * PERIOD) == 1


def test_follow_delays_pairs_with_the_cause_before():
    causes = [1.0, 2.0, 3.0]
    assert pulses.follow_delays(causes, [1.3, 2.1, 3.4]) == pytest.approx([0.3, 0.1, 0.4])
    # an effect before every cause is dropped, not paired backwards
    assert pulses.follow_delays(causes, [0.5, 2.2]) == pytest.approx([0.2])
    with pytest.raises(measure.MeasureError):
        pulses.follow_delays(causes, [0.5])
    with pytest.raises(measure.MeasureError):
        pulses.follow_delays([], [1.0])


def test_nearest_distance_either_order():
    assert pulses.nearest_distance([1.0, 5.0], [3.0, 5.2]) == pytest.approx(0.2)
    assert pulses.nearest_distance([3.0, 5.2], [1.0, 5.0]) == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError):
        pulses.nearest_distance([], [1.0])
