import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loopgain  # noqa: E402
import measure  # noqa: E402

PERIOD = 250e-12


def first_order_loop(gain, initial=-7.8e-12, offset=0.0, cycles=40, slope=2.5e8, start=0.35):
    """Errors and a stepped vctrl of an ideal first-order loop with the given gain per cycle."""
    errors = offset + initial * (1 - gain) ** np.arange(cycles)
    references = PERIOD * (np.arange(cycles) + 1)
    time = np.linspace(0, PERIOD * (cycles + 1), 40 * (cycles + 1) + 1)
    vctrl = np.full(time.shape, start)
    for edge, error in zip(references, errors):
        vctrl[time >= edge] += slope * (error - offset)
    return errors, references, time, vctrl


def test_line_gain_straight_line_any_order():
    # 10 ps shorter for 20 mV more is 500 ps/V, in whatever order the points come
    points = [(0.30, 2e-12), (0.32, -8e-12), (0.34, -18e-12)]
    assert loopgain.line_gain(points) == pytest.approx(500e-12)
    assert loopgain.line_gain(points[::-1]) == pytest.approx(500e-12)


def test_line_gain_on_a_bent_curve_is_taken_at_the_error():
    # 500 ps/V at 0.35 V, flattening by 6000 ps/V per volt as in the tt run, so the gain
    # at lock (e = 0) is larger than at the preset (e = -7.8 ps)
    def error(v):
        return 5e-12 - 500e-12 * (v - 0.35) + 3000e-12 * (v - 0.35) ** 2

    points = [(v, error(v)) for v in (0.35, 0.38, 0.41)]
    root = 0.35 + (500 - math.sqrt(500**2 - 4 * 3000 * 5)) / (2 * 3000)
    assert loopgain.line_gain(points) == pytest.approx(500e-12 - 6000e-12 * (root - 0.35), rel=1e-6)
    assert loopgain.line_gain(points, -7.8e-12) < loopgain.line_gain(points)


def test_line_gain_wrong_sign_or_repeated_point_fails():
    with pytest.raises(measure.MeasureError):
        loopgain.line_gain([(0.30, -8e-12), (0.32, 2e-12), (0.34, 12e-12)])
    with pytest.raises(measure.MeasureError):
        loopgain.line_gain([(0.30, 0.0), (0.30, 1e-12), (0.34, -1e-12)])
    with pytest.raises(measure.MeasureError):
        loopgain.line_gain([(0.30, 0.0), (0.32, -1e-12)])


def test_pump_slope_recovers_known_loop():
    errors, references, time, vctrl = first_order_loop(0.126)
    steps = loopgain.pump_steps(time, vctrl, references, PERIOD)
    slope = loopgain.pump_slope(errors, steps)
    assert slope == pytest.approx(2.5e8, rel=1e-6)
    # with 504 ps/V of line gain this is the design point
    assert loopgain.gain_per_cycle(slope, 504e-12) == pytest.approx(0.126, rel=1e-3)


def test_pump_slope_ignores_static_offset():
    errors, references, time, vctrl = first_order_loop(0.2, offset=1.5e-12)
    steps = loopgain.pump_steps(time, vctrl, references, PERIOD)
    assert loopgain.pump_slope(errors, steps) == pytest.approx(2.5e8, rel=1e-6)


def test_pump_slope_rejects_wrong_sign_and_flat_errors():
    errors, references, time, vctrl = first_order_loop(0.126)
    steps = loopgain.pump_steps(time, vctrl, references, PERIOD)
    with pytest.raises(measure.MeasureError):
        loopgain.pump_slope(errors, -steps)
    with pytest.raises(measure.MeasureError):
        loopgain.pump_slope(np.full(10, 1e-12), np.zeros(10))
    with pytest.raises(measure.MeasureError):
        loopgain.pump_slope(errors[:3], steps[:3])


def test_pump_steps_need_samples_inside_the_waveform():
    _, references, time, vctrl = first_order_loop(0.126)
    with pytest.raises(measure.MeasureError):
        loopgain.pump_steps(time, vctrl, np.r_[references, time[-1]], PERIOD)
    bad = vctrl.copy()
    bad[5] = np.nan
    with pytest.raises(measure.MeasureError):
        loopgain.pump_steps(time, bad, references, PERIOD)


def test_bandwidth_at_design_point():
    # 0.126 a cycle at 4 GHz is about 86 MHz, and a small gain tends to G*f/(2*pi)
    assert loopgain.bandwidth(0.126, 4e9) == pytest.approx(85.8e6, rel=0.01)
    assert loopgain.bandwidth(1e-4, 4e9) == pytest.approx(1e-4 * 4e9 / (2 * math.pi), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        loopgain.bandwidth(1.2, 4e9)


def test_settled_from_needs_the_hold_to_the_end():
    errors = np.array([-8, -5, -3, -1.5, -1, 2.5, -0.5, 0.2, 0.1, 0.1]) * 1e-12
    assert loopgain.settled_from(errors, 2e-12, 4) == 6
    assert loopgain.settled_from(errors, 2e-12, 5) is None
    # a late excursion resets the count, in either place of the list
    assert loopgain.settled_from(errors[::-1], 2e-12, 2) is None
    assert loopgain.settled_from(np.zeros(4), 1e-12, 4) == 0


def test_settled_from_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        loopgain.settled_from([], 1e-12, 1)
    with pytest.raises(measure.MeasureError):
        loopgain.settled_from([0.0, np.nan], 1e-12, 1)
    with pytest.raises(measure.MeasureError):
        loopgain.settled_from([0.0], 1e-12, 0)


def test_preset_miss_both_sides():
    target = -7.8125e-12
    assert loopgain.preset_miss(-5.16e-12, target) == pytest.approx(0.34, abs=0.005)
    assert loopgain.preset_miss(-10.46e-12, target) == pytest.approx(0.34, abs=0.005)
    assert loopgain.preset_miss(target, target) == 0
    with pytest.raises(measure.MeasureError):
        loopgain.preset_miss(1e-12, 0.0)


def test_band_gains_known_answer():
    # 8 stages, 10 ps a stage less for 0.1 V more is 800 ps/V, 50 uA into 200 fF is 0.2
    vctrl = [0.2, 0.3, 0.4]
    delays = {0: [40e-12, 30e-12, 20e-12], 1: [50e-12, 45e-12, 40e-12]}
    found = loopgain.band_gains(vctrl, delays, [50e-6] * 3, 200e-15, 8, (190e-12, 350e-12), (0.1, 0.6))
    by_point = {(band, round(v, 3)): (k, g) for band, v, k, g in found}
    # band 0 is 280 ps at 0.25 V and 200 ps at 0.35 V, band 1 is 340 ps at 0.35 V and 380 ps, too slow, at 0.25 V
    assert set(by_point) == {(0, 0.25), (0, 0.35), (1, 0.35)}
    assert by_point[0, 0.25] == pytest.approx((800e-12, 0.2))
    assert by_point[1, 0.35] == pytest.approx((400e-12, 0.1))


def test_band_gains_follow_the_pump_current_at_each_point():
    vctrl = [0.2, 0.3, 0.4]
    delays = {0: [40e-12, 30e-12, 20e-12]}
    rising = loopgain.band_gains(vctrl, delays, [20e-6, 40e-6, 60e-6], 200e-15, 8, (100e-12, 400e-12), (0, 1))
    falling = loopgain.band_gains(vctrl, delays, [60e-6, 40e-6, 20e-6], 200e-15, 8, (100e-12, 400e-12), (0, 1))
    assert [g for *_, g in rising] == pytest.approx([0.12, 0.2])
    assert [g for *_, g in falling] == pytest.approx([0.2, 0.12])


def test_band_gains_bad_input_fails():
    vctrl = [0.2, 0.3, 0.4]
    good = {0: [40e-12, 30e-12, 20e-12]}
    args = (200e-15, 8, (100e-12, 400e-12), (0, 1))
    with pytest.raises(measure.MeasureError):
        loopgain.band_gains(vctrl, {0: [40e-12, 30e-12]}, [5e-5] * 3, *args)
    with pytest.raises(measure.MeasureError):
        loopgain.band_gains(vctrl, {0: [40e-12, float("nan"), 20e-12]}, [5e-5] * 3, *args)
    with pytest.raises(measure.MeasureError):
        loopgain.band_gains([0.3, 0.2, 0.4], good, [5e-5] * 3, *args)
    with pytest.raises(measure.MeasureError):
        loopgain.band_gains(vctrl, good, [5e-5, 0, 5e-5], *args)
    with pytest.raises(measure.MeasureError):
        loopgain.band_gains(vctrl, good, [5e-5] * 3, 200e-15, 8, (500e-12, 600e-12), (0, 1))


def test_parabola_root_lands_on_the_target_of_a_bent_curve():
    # the same bent curve as the tt run: the root for -7.8 ps, not the straight-line guess
    def error(v):
        return 5e-12 - 500e-12 * (v - 0.35) + 3000e-12 * (v - 0.35) ** 2

    points = [(0.35, error(0.35)), (0.41, error(0.41)), (0.38, error(0.38))]
    v, slope = loopgain.parabola_root(points, -7.8e-12)
    assert error(v) == pytest.approx(-7.8e-12, abs=1e-18)
    assert v == pytest.approx(0.35 + (500 - math.sqrt(500**2 - 4 * 3000 * 12.8)) / (2 * 3000), rel=1e-9)
    assert slope == pytest.approx(-500e-12 + 6000e-12 * (v - 0.35), rel=1e-6)


def test_parabola_root_out_of_reach_fails():
    points = [(0.30, 0.0), (0.32, -1e-12), (0.34, -2e-12)]
    with pytest.raises(measure.MeasureError):
        loopgain.parabola_root(points, -50e-12)
    with pytest.raises(measure.MeasureError):
        loopgain.parabola_root(points[:2], -1e-12)


def test_steady_once_the_halves_agree():
    # 0.2 a cycle from -7.8 ps onto +0.5 ps: the halves of the last 16 differ by
    # 0.83 of the earlier half's mean residual, 4.3 ps * 0.8^(n - 16), which falls
    # to 0.05 ps at n = 36
    errors, *_ = first_order_loop(0.2, initial=-8.3e-12, offset=0.5e-12, cycles=60)
    found = [n for n in range(1, 61) if loopgain.steady(errors[:n], -7.8e-12, 16, PERIOD / 16, 0.05e-12)]
    assert 35 <= found[0] <= 37
    assert found == list(range(found[0], 61))
    assert np.mean(errors[found[0] - 16:found[0]]) == pytest.approx(0.5e-12, abs=0.05e-12)


def test_steady_waits_for_a_slow_loop():
    # at 0.06 a cycle the tail drifts for longer than at 0.2
    slow, *_ = first_order_loop(0.06, cycles=120)
    fast, *_ = first_order_loop(0.2, cycles=120)
    first = {name: next(n for n in range(1, 121) if loopgain.steady(e[:n], -7.8e-12, 16, PERIOD / 16, 0.05e-12))
             for name, e in (("slow", slow), ("fast", fast))}
    assert first["slow"] > first["fast"] + 20


def test_steady_rejects_a_late_kick_and_a_drift_of_either_sign():
    errors = np.r_[np.full(20, 0.3e-12), 3e-12, np.full(10, 0.3e-12)]
    assert not loopgain.steady(errors, -7.8e-12, 16, PERIOD / 16, 0.05e-12)
    assert loopgain.steady(errors[:20], -7.8e-12, 16, PERIOD / 16, 0.05e-12)
    ramp = np.linspace(0, 0.2e-12, 16)
    assert not loopgain.steady(ramp, -7.8e-12, 16, PERIOD / 16, 0.05e-12)
    assert not loopgain.steady(ramp[::-1], -7.8e-12, 16, PERIOD / 16, 0.05e-12)
    # outside ±T/16 is never steady, however flat
    assert not loopgain.steady(np.full(16, 20e-12), 80e-12, 16, PERIOD / 16, 0.05e-12)


def test_steady_needs_a_whole_hold_and_good_input():
    assert not loopgain.steady(np.zeros(15), -7.8e-12, 16, PERIOD / 16, 0.05e-12)
    with pytest.raises(measure.MeasureError):
        loopgain.steady(np.r_[np.zeros(15), np.nan], -7.8e-12, 16, PERIOD / 16, 0.05e-12)
    with pytest.raises(measure.MeasureError):
        loopgain.steady(np.zeros(16), -7.8e-12, 16, PERIOD / 16, 0.0)


def test_next_vctrl_first_step_from_the_nominal_gain_either_side():
    # 3 ps early of the target at 600 ps/V is 5 mV, held up to the 10 mV least step
    assert loopgain.next_vctrl([(0.35, -4.8e-12)], -7.8e-12, 600e-12, 0.01, 0.1) == pytest.approx(0.36)
    assert loopgain.next_vctrl([(0.35, -10.8e-12)], -7.8e-12, 600e-12, 0.01, 0.1) == pytest.approx(0.34)
    # 84 ps late would be 140 mV, held to 100 mV
    assert loopgain.next_vctrl([(0.367, -92e-12)], -7.8e-12, 600e-12, 0.01, 0.1) == pytest.approx(0.267)
    assert loopgain.next_vctrl([(0.30, 40e-12)], -7.8e-12, 600e-12, 0.01, 0.2) == pytest.approx(0.30 + 47.8 / 600)


def test_next_vctrl_secant_in_either_order():
    # a straight 500 ps/V line crosses -7.8 ps at 0.3556 V
    points = [(0.35, -5e-12), (0.36, -10e-12)]
    assert loopgain.next_vctrl(points, -7.8e-12, 600e-12, 0.01, 0.1) == pytest.approx(0.3556)
    assert loopgain.next_vctrl(points[::-1], -7.8e-12, 600e-12, 0.01, 0.1) == pytest.approx(0.3556)
    # a root 200 mV off is held within 100 mV of the nearer point
    far = [(0.35, -1e-12), (0.36, -1.2e-12)]
    assert loopgain.next_vctrl(far, -7.8e-12, 600e-12, 0.01, 0.1) == pytest.approx(0.46)


def test_next_vctrl_parabola_through_the_three_nearest():
    def error(v):
        return 5e-12 - 500e-12 * (v - 0.35) + 3000e-12 * (v - 0.35) ** 2

    points = [(v, error(v)) for v in (0.35, 0.38, 0.41)] + [(0.2, 200e-12)]
    v = loopgain.next_vctrl(points, -7.8e-12, 600e-12, 0.01, 0.1)
    assert error(v) == pytest.approx(-7.8e-12, abs=1e-18)


def test_next_vctrl_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        loopgain.next_vctrl([], -7.8e-12, 600e-12, 0.01, 0.1)
    with pytest.raises(measure.MeasureError):
        loopgain.next_vctrl([(0.35, -5e-12), (0.35, -6e-12)], -7.8e-12, 600e-12, 0.01, 0.1)
    with pytest.raises(measure.MeasureError):
        loopgain.next_vctrl([(0.35, -5e-12)], -7.8e-12, 600e-12, 0.1, 0.01)
