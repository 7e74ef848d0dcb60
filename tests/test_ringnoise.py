import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ringnoise  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 250e-12
CHARGE = 0.2e-15


def true_h(phase):
    return 1.5e-12 / 1e-15 * np.sin(2 * math.pi * phase) + 0.3e-12 / 1e-15


def kicked_edges(times, signs, h=true_h, drift=0.0, count=None):
    """Rising edges of a ring whose timing moves by h(phase)*q at every kick."""
    count = count or int((times[-1] + 4 * PERIOD) / PERIOD)
    edges, shift = [], 0.0
    pending = list(zip(times, signs))
    for n in range(count):
        nominal = n * PERIOD + drift * n * n
        while pending and pending[0][0] < nominal + shift:
            time, sign = pending.pop(0)
            last = max(e for e in edges) if edges else 0.0
            shift += sign * CHARGE * h(((time - last) / PERIOD) % 1.0)
        edges.append(nominal + shift)
    return np.array(edges)


def test_kick_times_pairs_and_phase_steps():
    times, signs = ringnoise.kick_times(3e-9, PERIOD, 8, 3)
    assert times.size == 16
    assert list(signs[:4]) == [1, -1, 1, -1]
    assert times[1] - times[0] == pytest.approx(3 * PERIOD)
    assert times[2] - times[0] == pytest.approx((6 + ringnoise.GOLDEN) * PERIOD)
    phases = ((times[::2] - 3e-9) / PERIOD) % 1
    assert np.max(np.diff(np.sort(np.append(phases, 1 + phases.min())))) < 0.25
    with pytest.raises(MeasureError):
        ringnoise.kick_times(3e-9, PERIOD, 8, 2)


def test_impulse_sensitivity_known_curve():
    times, signs = ringnoise.kick_times(20 * PERIOD + 1e-13, PERIOD, 12, 3)
    edges = kicked_edges(times, signs)
    phases, values, period = ringnoise.impulse_sensitivity(edges, times, signs, CHARGE)
    assert period / PERIOD == pytest.approx(1, rel=1e-9)
    assert phases.size == 12
    assert np.allclose(values, true_h(phases), atol=0.02 * 1.5e-12 / 1e-15)


def test_impulse_sensitivity_drift_cancels_in_pairs():
    times, signs = ringnoise.kick_times(20 * PERIOD + 1e-13, PERIOD, 12, 3)
    edges = kicked_edges(times, signs, drift=2e-17)
    phases, values, _ = ringnoise.impulse_sensitivity(edges, times, signs, CHARGE)
    # a slow drift must not read as a DC sensitivity
    assert abs(np.mean(values - true_h(phases))) < 0.03e-12 / 1e-15


def test_impulse_sensitivity_sign():
    times, signs = ringnoise.kick_times(20 * PERIOD + 1e-13, PERIOD, 8, 3)
    edges = kicked_edges(times, signs)
    phases, values, _ = ringnoise.impulse_sensitivity(edges, times, -signs, CHARGE)
    assert np.allclose(values, -true_h(phases), atol=0.02 * 1.5e-12 / 1e-15)


def test_impulse_sensitivity_needs_edges_before_kicks():
    times, signs = ringnoise.kick_times(4 * PERIOD, PERIOD, 8, 3)
    edges = kicked_edges(times, signs)
    with pytest.raises(MeasureError):
        ringnoise.impulse_sensitivity(edges, times, signs, CHARGE)
    with pytest.raises(MeasureError):
        ringnoise.impulse_sensitivity(edges[::-1], times, signs, CHARGE)


def test_white_jitter_known_answer():
    white = 3.1e-16
    sigma = ringnoise.accumulated_jitter([1e3, 1e10], [1e-40, 1e-40], white)
    assert sigma * 1e12 == pytest.approx(math.sqrt(white * 100e-9 / 2) * 1e12, rel=0.01)
    doubled = ringnoise.accumulated_jitter([1e3, 1e10], [1e-40, 1e-40], white, tau=200e-9)
    assert doubled / sigma == pytest.approx(math.sqrt(2), rel=0.01)


def test_flicker_jitter_against_direct_sum():
    freq = np.logspace(3, 10, 30)
    level = 1e-10
    sigma = ringnoise.accumulated_jitter(freq, level / freq, 0.0, f_min=1e4)
    grid = np.logspace(4, 12, 400000)
    kernel = 4 * np.sin(math.pi * grid * 100e-9) ** 2 / (2 * math.pi * grid) ** 2
    direct = math.sqrt(np.trapezoid(level / grid * kernel, grid))
    assert sigma * 1e12 == pytest.approx(direct * 1e12, rel=0.02)


def test_jitter_rejects_garbled_spectrum():
    with pytest.raises(MeasureError):
        ringnoise.accumulated_jitter([1e3, 1e4], [1e-20], 0.0)
    with pytest.raises(MeasureError):
        ringnoise.accumulated_jitter([1e4, 1e3], [1e-20, 1e-20], 0.0)
    with pytest.raises(MeasureError):
        ringnoise.accumulated_jitter([1e3, 1e4], [1e-20, -1e-20], 0.0)


def test_device_terms_weights_and_average():
    phases = np.array([0.0, 0.25, 0.5, 0.75])
    h = np.array([1.0, -1.0, 1.0, -1.0])
    freq = np.array([1e3, 1e6, 1e10])
    spectra = {"stage": np.tile([5.0, 4.5, 1.0], (4, 1)), "bias": np.tile([2.0, 1.5, 1.0], (4, 1))}
    terms, whites = ringnoise.device_terms(phases, h, phases, spectra, {"stage": 3, "bias": 9}, freq, 1e10)
    # |h| sqrt(excess) averages to 2 and 1 at 1 kHz
    assert terms["stage"][0] == pytest.approx(12.0)
    assert terms["bias"][0] == pytest.approx(9.0)
    assert terms["stage"][-1] == 0
    assert whites["stage"] == pytest.approx(3.0)
    assert whites["bias"] == pytest.approx(9.0)
    with pytest.raises(MeasureError):
        ringnoise.device_terms(phases, h, phases, {"bad": np.full((3, 3), 1.0)}, {"bad": 3}, freq, 1e10)
    with pytest.raises(MeasureError):
        ringnoise.device_terms(phases, h, phases, {}, {}, freq, 1e10)
    with pytest.raises(MeasureError):
        ringnoise.device_terms(phases, h, phases, {"one": np.ones((4, 3))}, {"one": 1}, freq, 1e10)
    with pytest.raises(MeasureError):
        ringnoise.device_terms(phases, h, phases, {"a": np.ones((4, 3))}, {"a": 3}, freq, 4e10)
    with pytest.raises(MeasureError):
        ringnoise.device_terms(phases, h, phases, {"a": np.ones((4, 2))}, {"a": 3}, freq, 1e9)


# A made-up stage device on a ring whose sensitivity is 1 + 0.5 sin (so the
# cycle mean of h^2 is 1.125 and of |h| is 1), seen at 64 bias points. The
# answers below are worked by hand: white noise S gives 3 * 1.125 * S * tau / 2,
# and flicker K/f upconverts as 3 * 1^2 * K/f through the window's kernel.
RING_F0 = 4e9
BIAS_PHASES = (np.arange(64) + 0.5) / 64
SENSITIVITY = 1e3 * (1 + 0.5 * np.sin(2 * math.pi * BIAS_PHASES))
NOISE_GRID = np.logspace(3, 10.3, 23)


def estimate(spectrum, weight=3):
    spectra = {"device": np.tile(spectrum, (BIAS_PHASES.size, 1))}
    terms, whites = ringnoise.device_terms(BIAS_PHASES, SENSITIVITY, BIAS_PHASES, spectra, {"device": weight},
                                           NOISE_GRID, RING_F0)
    return ringnoise.accumulated_jitter(NOISE_GRID, terms["device"], whites["device"]) * 1e12


def flicker_variance(level):
    grid = np.logspace(6, 12, 400000)
    kernel = 4 * np.sin(math.pi * grid * 100e-9) ** 2 / (2 * math.pi * grid) ** 2
    return 3 * 1e6 * np.trapezoid(level / grid * kernel, grid) * 1e24


def test_white_floor_counts_once():
    white = 1e-22
    sigma = estimate(np.full(NOISE_GRID.size, white))
    assert sigma == pytest.approx(math.sqrt(3 * 1.125e6 * white * 100e-9 / 2) * 1e12, rel=0.01)


def test_flicker_alone_upconverts_through_the_dc_term():
    level = 4e-16
    sigma = estimate(level / NOISE_GRID)
    floor = 3 * 1.125e6 * level / RING_F0 * 100e-9 / 2 * 1e24
    assert sigma == pytest.approx(math.sqrt(flicker_variance(level) + floor), rel=0.02)


def test_white_and_flicker_each_count_once():
    white, level = 1e-22, 4e-16
    sigma = estimate(white + level / NOISE_GRID)
    floor = 3 * 1.125e6 * (white + level / RING_F0) * 100e-9 / 2 * 1e24
    assert sigma == pytest.approx(math.sqrt(flicker_variance(level) + floor), rel=0.02)


def test_bias_floor_reaches_every_stage_at_once():
    white = 1e-22
    sigma = estimate(np.full(NOISE_GRID.size, white), weight=9)
    # three stages' own floors, and the DC term six more times for the shared source
    assert sigma == pytest.approx(math.sqrt((3 * 1.125e6 + 6 * 1e6) * white * 100e-9 / 2) * 1e12, rel=0.01)


def test_window_jitter_white_is_the_plain_random_walk():
    white = 3.1e-16
    window = 250e-12 * 1146 / 8
    sigma = ringnoise.window_jitter(NOISE_GRID, np.zeros(NOISE_GRID.size), white, window)
    assert sigma * 1e12 == pytest.approx(math.sqrt(white * window / 2) * 1e12, rel=1e-9)
    longer = ringnoise.window_jitter(NOISE_GRID, np.zeros(NOISE_GRID.size), white, 2 * window)
    assert longer / sigma == pytest.approx(math.sqrt(2), rel=1e-9)


def test_window_jitter_cancels_slow_wander():
    window = 36e-9
    slow = np.where(NOISE_GRID < 1e4, 1e-10, 0.0)
    plain = ringnoise.accumulated_jitter(NOISE_GRID, slow, 0.0, tau=window, f_min=1e3)
    seen = ringnoise.window_jitter(NOISE_GRID, slow, 0.0, window)
    assert seen < 0.01 * plain


def test_compare_kernel_against_the_time_domain():
    # a frequency tone y = cos(2 pi f t + phi): the compare takes 7/8 of its
    # integral over the window and -1/8 over the seven that follow
    window = 30e-9
    time = np.linspace(0, 8 * window, 800001)
    weight = np.where(time < window, 7 / 8, -1 / 8)
    for freq in (2e6, 11e6, 47e6):
        power = []
        for phi in np.linspace(0, 2 * math.pi, 64, endpoint=False):
            power.append(np.trapezoid(weight * np.cos(2 * math.pi * freq * time + phi), time) ** 2)
        # mean over phi of the square is |G|^2 / 2
        kernel = ringnoise.compare_kernel([freq], window)[0]
        assert 2 * np.mean(power) / window ** 2 == pytest.approx(kernel / window ** 2, rel=1e-3)


def test_window_jitter_rejects_garbled_input():
    with pytest.raises(MeasureError):
        ringnoise.window_jitter([1e3, 1e4], [1e-20], 0.0, 30e-9)
    with pytest.raises(MeasureError):
        ringnoise.window_jitter([1e3, 1e4], [1e-20, -1e-20], 0.0, 30e-9)
    with pytest.raises(MeasureError):
        ringnoise.window_jitter([1e3, 1e4], [1e-20, 1e-20], 0.0, 0.0)
    with pytest.raises(MeasureError):
        ringnoise.window_jitter([1e3, 1e4], [1e-20, 1e-20], -1e-16, 30e-9)


def beat_edges(free, mean_ppm, swing_ppm, peak_phase, clock_period, cycles, drift=0.0):
    """Helper edges whose frequency follows the sampling phase, and the clock edges.

    The free-running frequency itself moves by drift (Hz/s) from free at time 0.
    """
    edges, t = [0.0], 0.0
    clocks = np.arange(-2, cycles + 10) * clock_period
    for _ in range(cycles):
        position = np.searchsorted(clocks, t) - 1
        phase = ((t - clocks[position]) * free) % 1.0
        pull = mean_ppm + swing_ppm / 2 * math.cos(2 * math.pi * (phase - peak_phase))
        t += 1 / ((free + drift * (t + 0.5 / free)) * (1 + pull * 1e-6))
        edges.append(t)
    return np.array(edges), clocks


@pytest.mark.parametrize("peak", [0.1, 0.6])
def test_pulling_mean_and_swing(peak):
    free = 4.04e9
    edges, clocks = beat_edges(free, 20.0, 10.0, peak, 250e-12, 400)
    mean, swing = ringnoise.pulling(edges, clocks, free)
    assert mean == pytest.approx(20.0, abs=0.5)
    # a window of 1/8 cycle takes the peak down by sinc(1/8)
    assert swing == pytest.approx(10.0 * math.sin(math.pi / 8) / (math.pi / 8), rel=0.05)


@pytest.mark.parametrize("drift_ppm_per_ns", [-8.0, 5.0])
def test_pulling_takes_out_the_ring_drift(drift_ppm_per_ns):
    # a ring that drifts 5 to 8 ppm a ns reads tens of ppm of false pull
    # unless its drift is taken out; the free frequency is given at 20 ns
    free = 4.2e9
    drift = drift_ppm_per_ns * 1e-6 * free / 1e-9
    edges, clocks = beat_edges(free, 20.0, 10.0, 0.3, 250e-12, 120, drift=drift)
    at = 20e-9
    mean, swing = ringnoise.pulling(edges, clocks, free + drift * at, drift=drift, at=at)
    assert mean == pytest.approx(20.0, abs=0.5)
    assert swing == pytest.approx(10.0 * math.sin(math.pi / 8) / (math.pi / 8), rel=0.05)
    wrong, _ = ringnoise.pulling(edges, clocks, free + drift * at, drift=-drift, at=at)
    assert abs(wrong - 20.0) > 20


def test_pulling_rejects_short_or_garbled_runs():
    free = 4.04e9
    edges, clocks = beat_edges(free, 20.0, 10.0, 0.2, 250e-12, 400)
    with pytest.raises(MeasureError):
        ringnoise.pulling(edges[:20], clocks, free)
    with pytest.raises(MeasureError):
        ringnoise.pulling(edges[::-1], clocks, free)
    with pytest.raises(MeasureError):
        ringnoise.pulling(edges, clocks, 0.0)
    with pytest.raises(MeasureError):
        ringnoise.pulling(edges, clocks, free, drift=math.nan)


def test_impulse_sensitivity_ignores_start_up():
    times, signs = ringnoise.kick_times(20 * PERIOD + 1e-13, PERIOD, 12, 3)
    edges = kicked_edges(times, signs)
    # the ring starts slowly: the first edges come late
    edges[:6] -= np.linspace(30e-12, 5e-12, 6)
    phases, values, period = ringnoise.impulse_sensitivity(edges, times, signs, CHARGE)
    assert period / PERIOD == pytest.approx(1, rel=1e-9)
    assert np.allclose(values, true_h(phases), atol=0.02 * 1.5e-12 / 1e-15)


def test_jitter_shares_split_by_device_and_offset():
    freq = np.logspace(3, 10, 50)
    terms = {"quiet": np.full(50, 1e-16), "loud": np.full(50, 3e-16)}
    whites = {"quiet": 0.0, "loud": 0.0}
    devices, offsets = ringnoise.jitter_shares(freq, terms, whites, (1e6, 1e7, 1e10))
    assert [name for name, _ in devices] == ["loud", "quiet"]
    assert devices[0][1] == pytest.approx(0.75, rel=1e-6)
    # white frequency noise: the kernel is flat up to about 1/(pi tau), so the
    # decade from 1 MHz holds most of the variance and the rest falls off as 1/f^2
    low = ringnoise.offset_variance(freq, np.full(50, 4e-16), 1e6, 1e7)
    high = ringnoise.offset_variance(freq, np.full(50, 4e-16), 1e7, 1e10)
    assert offsets[0][1] == pytest.approx(low / (low + high), rel=1e-6)
    assert offsets[0][1] > 0.7
    assert offsets[-1] == ("white", 0.0)


def test_jitter_shares_order_does_not_matter():
    freq = np.logspace(3, 10, 50)
    first = {"a": np.full(50, 2e-16), "b": np.full(50, 1e-16)}
    second = {"b": np.full(50, 1e-16), "a": np.full(50, 2e-16)}
    whites = {"a": 0.0, "b": 1e-16}
    one, _ = ringnoise.jitter_shares(freq, first, whites, (1e6, 1e10))
    two, _ = ringnoise.jitter_shares(freq, second, whites, (1e6, 1e10))
    assert one == two


def test_jitter_shares_white_part_counts_as_tau_over_two():
    freq = np.logspace(3, 10, 50)
    terms = {"ring": np.full(50, 1e-30)}
    devices, offsets = ringnoise.jitter_shares(freq, terms, {"ring": 3e-16}, (1e6, 1e10))
    assert offsets[-1][1] == pytest.approx(1.0, rel=1e-6)
    assert devices == [("ring", pytest.approx(1.0))]


def test_jitter_shares_rejects_garbled_input():
    freq = np.logspace(3, 10, 50)
    terms = {"a": np.full(50, 1e-16)}
    with pytest.raises(MeasureError):
        ringnoise.jitter_shares(freq, terms, {"b": 0.0}, (1e6, 1e10))
    with pytest.raises(MeasureError):
        ringnoise.jitter_shares(freq, terms, {"a": 0.0}, (1e10, 1e6))
    with pytest.raises(MeasureError):
        ringnoise.jitter_shares(freq, {"a": np.full(50, -1e-16)}, {"a": 0.0}, (1e6, 1e10))
    with pytest.raises(MeasureError):
        ringnoise.jitter_shares(freq, {"a": np.zeros(50)}, {"a": 0.0}, (1e6, 1e10))
