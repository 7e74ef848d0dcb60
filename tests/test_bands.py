import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bands  # noqa: E402
from measure import MeasureError  # noqa: E402


def ramp_edges(edges, stop=1e-9, points=2001, rise=10e-12, high=0.7):
    time = np.linspace(0, stop, points)
    value = np.zeros_like(time)
    for at, level in edges:
        value = np.where(time >= at, level, value)
    # finite edges, so crossings interpolate
    kernel = np.ones(max(1, int(rise / (time[1] - time[0]))))
    return time, np.convolve(value, kernel / kernel.size, mode="same") * high


def test_stage_delay_known_answer():
    time, start = ramp_edges([(100e-12, 1.0)])
    _, end = ramp_edges([(340e-12, 1.0)])
    assert bands.stage_delay(time, start, end, 0.35, 8) == pytest.approx(30e-12, abs=0.2e-12)


def test_stage_delay_skips_output_edges_before_the_input():
    time, start = ramp_edges([(300e-12, 1.0)])
    _, end = ramp_edges([(50e-12, 1.0), (150e-12, 0.0), (700e-12, 1.0)])
    assert bands.stage_delay(time, start, end, 0.35, 4) == pytest.approx(100e-12, abs=0.2e-12)


def test_stage_delay_needs_both_edges():
    time, start = ramp_edges([(100e-12, 1.0)])
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        bands.stage_delay(time, start, flat, 0.35, 8)
    with pytest.raises(MeasureError):
        bands.stage_delay(time, flat, start, 0.35, 8)


def test_overlap_known_answer():
    # band 1 shares 6 ps of its 10 ps with band 0, band 2 shares 2 ps of 4 ps with band 1
    spans = [(20, 30), (24, 34), (32, 36)]
    assert bands.band_overlap(spans) == pytest.approx(50.0)
    assert bands.band_overlap(spans[:2]) == pytest.approx(60.0)


def test_overlap_picks_the_worst_pair_in_either_order():
    # one pair shares 10 %, the other 80 %; the worst wins wherever it sits
    assert bands.band_overlap([(20, 30), (29, 40), (31, 41)]) == pytest.approx(10.0)
    assert bands.band_overlap([(10, 20), (12, 22), (21, 32)]) == pytest.approx(10.0)


def test_overlap_gap_is_negative():
    assert bands.band_overlap([(20, 30), (35, 45)]) == pytest.approx(-50.0)


def test_reach():
    assert bands.reach([(24, 34), (20, 30), (32, 41)]) == (20.0, 41.0)


@pytest.mark.parametrize("spans", [[(20, 30)], [(20, 30), (35, 34)], [(20, 30), (np.nan, 40)],
                                   [(20, 30, 1), (2, 3, 4)], [(0, 30), (20, 40)]])
def test_garbled_spans_fail(spans):
    with pytest.raises(MeasureError):
        bands.band_overlap(spans)
    with pytest.raises(MeasureError):
        bands.reach(spans)


def test_operating_point_known_answer():
    vctrl = [0.1, 0.3, 0.5, 0.7]
    delay = [40.0, 34.0, 30.0, 28.0]
    assert bands.operating_point(vctrl, delay, 32.0) == pytest.approx((0.4, -20.0))
    assert bands.operating_point(vctrl, delay, 37.0) == pytest.approx((0.2, -30.0))


def test_operating_point_out_of_reach_or_garbled():
    with pytest.raises(MeasureError):
        bands.operating_point([0.1, 0.3], [40.0, 34.0], 20.0)
    with pytest.raises(MeasureError):
        bands.operating_point([0.3, 0.1], [40.0, 34.0], 36.0)
    with pytest.raises(MeasureError):
        bands.operating_point([0.1, 0.3], [40.0, np.nan], 36.0)
    with pytest.raises(MeasureError):
        bands.operating_point([0.1], [40.0], 40.0)


def line_table(ph0, taps, far=None, edge="rise", stop=1.2e-9, points=6001):
    """A waveform table of ph0, taps l1.. and far taps switching once at given times, odd line taps inverted."""
    time = np.linspace(0, stop, points)
    table = {"time": time}
    rising = edge == "rise"

    def node(at, up):
        _, values = ramp_edges([(at, 1.0)], stop=stop, points=points)
        return values if up else 0.7 - values

    table["v(ph0)"] = node(ph0, rising)
    for k, at in enumerate(taps, start=1):
        table[f"v(l{k})"] = node(at, rising == (k % 2 == 0))
    for k, at in enumerate(far or [], start=1):
        table[f"v(tap{k}_4)"] = node(at, rising)
    return table


def test_tap_times_and_spread_known_answer():
    taps = [130e-12, 160e-12, 190e-12, 220e-12, 250e-12, 280e-12, 310e-12, 345e-12]
    for edge in ("rise", "fall"):
        times = bands.tap_times(line_table(100e-12, taps, edge=edge), 8, 0.35, edge)
        assert times[1:] - times[0] == pytest.approx(np.array(taps) - 100e-12, abs=0.3e-12)
        # spacings 30 ps except the last at 35: mean 30.625, worst 4.375 ps off
        assert bands.spacing_spread(times) == pytest.approx(4.375e-12, abs=0.3e-12)


def test_spread_picks_a_short_spacing_as_well():
    assert bands.spacing_spread([0, 20, 50, 80, 110]) == pytest.approx(7.5)
    assert bands.spacing_spread([0, 30, 60, 90, 110]) == pytest.approx(7.5)


def test_tap_times_rejects_the_wrong_edge_or_a_missing_tap():
    taps = [130e-12, 160e-12, 190e-12]
    table = line_table(100e-12, taps, edge="rise")
    with pytest.raises(MeasureError):
        bands.tap_times(table, 3, 0.35, "fall")
    del table["v(l2)"]
    with pytest.raises(MeasureError):
        bands.tap_times(table, 3, 0.35, "rise")
    with pytest.raises(MeasureError):
        bands.spacing_spread([0, 30, 20])


def test_edge_delays_known_answer_on_each_edge():
    # input falls at 100 and rises at 300 ps; output rises 25 ps and falls 35 ps later
    time, start = ramp_edges([(100e-12, 0.0), (300e-12, 1.0)])
    start = np.where(time < 100e-12, 0.7, start)
    _, end = ramp_edges([(125e-12, 1.0), (335e-12, 0.0)])
    rise = bands.edge_delays(time, start, end, 0.35, [90e-12], "rise")
    fall = bands.edge_delays(time, start, end, 0.35, [290e-12], "fall")
    assert rise[0] == pytest.approx(25e-12, abs=0.3e-12)
    assert fall[0] == pytest.approx(35e-12, abs=0.3e-12)


def test_edge_delays_needs_an_input_edge_after_the_start():
    time, start = ramp_edges([(100e-12, 1.0)])
    _, end = ramp_edges([(125e-12, 1.0)])
    with pytest.raises(MeasureError):
        bands.edge_delays(time, start, end, 0.35, [90e-12], "fall")
    with pytest.raises(MeasureError):
        bands.edge_delays(time, start, end, 0.35, [200e-12], "rise")


def test_far_taps_and_spacings_known_answer():
    # line taps 30 ps apart, far taps 60 ps behind, far tap 3 two ps late
    taps = [130e-12, 160e-12, 190e-12, 220e-12]
    far = [190e-12, 220e-12, 252e-12, 280e-12]
    for edge in ("rise", "fall"):
        ph0, line, found = bands.far_taps(line_table(100e-12, taps, far, edge), 4, 0.35, edge, 0.0)
        assert ph0 == pytest.approx(100e-12, abs=0.3e-12)
        assert found - line == pytest.approx([60e-12, 60e-12, 62e-12, 60e-12], abs=0.3e-12)
        spacings = bands.far_spacings(ph0, line, found)
        assert spacings == pytest.approx([30e-12, 30e-12, 32e-12, 28e-12], abs=0.3e-12)
        assert spacings.sum() == pytest.approx(line[-1] - ph0, abs=0.3e-12)


def test_far_taps_fails_without_a_far_edge():
    taps = [130e-12, 160e-12]
    table = line_table(100e-12, taps, [190e-12, 220e-12])
    table["v(tap2_4)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        bands.far_taps(table, 2, 0.35, "rise", 0.0)
    with pytest.raises(MeasureError):
        bands.far_spacings(0.0, [1.0, 2.0], [1.0])


def test_edge_delays_on_a_coarse_step_with_cubic_crossings():
    # logistic edges on a 3 ps grid, read at 0.5 V where they are curved: the
    # rising output's crossings lie 2 tau ln 2.5 further apart than its centres
    time = np.arange(0, 600e-12, 3e-12)
    tau = 8e-12

    def edge(centre, rising):
        shape = 0.7 / (1 + np.exp(-(time - centre) / tau))
        return shape if rising else 0.7 - shape

    start = np.where(time < 200e-12, edge(100e-12, False), edge(300e-12, True))
    end = np.where(time < 230e-12, edge(125e-12, True), edge(335e-12, False))
    shift = 2 * tau * np.log(2.5)
    rise = bands.edge_delays(time, start, end, 0.5, [90e-12], "rise", order=3)
    fall = bands.edge_delays(time, start, end, 0.5, [290e-12], "fall", order=3)
    assert rise[0] == pytest.approx(25e-12 + shift, abs=0.01e-12)
    assert fall[0] == pytest.approx(35e-12 - shift, abs=0.01e-12)
    straight = bands.edge_delays(time, start, end, 0.5, [90e-12], "rise")
    assert abs(straight[0] - rise[0]) > 0.03e-12


def clocked_table(pairs, stop=1.2e-9, points=12001):
    """ph0 and l1..l8 through several reference periods, one list of tap delays a period.

    pairs holds (ph0 rising edge, [tap delays]) and each period's falling edge
    follows 150 ps after its rising one with the same delays.
    """
    time = np.linspace(0, stop, points)
    table = {"time": time}
    for k in range(0, 9):
        edges = []
        for start, delays in pairs:
            at = start + (delays[k - 1] if k else 0.0)
            edges += [(at, 1.0), (at + 150e-12, 0.0)]
        _, values = ramp_edges(edges, stop=stop, points=points)
        table["v(ph0)" if k == 0 else f"v(l{k})"] = 0.7 - values if k % 2 else values
    return table


def test_steady_taps_takes_the_edge_after_the_given_time():
    even = [30e-12 * k for k in range(1, 9)]
    late = [30e-12 * k + (2e-12 if k >= 3 else 0.0) for k in range(1, 9)]
    table = clocked_table([(50e-12, even), (350e-12, late)])
    first = bands.steady_taps(table, 8, 0.35, "rise", 0.0)
    second = bands.steady_taps(table, 8, 0.35, "rise", 300e-12)
    assert np.diff(first) == pytest.approx([30e-12] * 8, abs=0.3e-12)
    assert np.diff(second) == pytest.approx([30e-12, 30e-12, 32e-12] + [30e-12] * 5, abs=0.3e-12)
    fall = bands.steady_taps(table, 8, 0.35, "fall", 300e-12)
    assert fall[0] == pytest.approx(500e-12, abs=0.3e-12)
    assert np.diff(fall)[2] == pytest.approx(32e-12, abs=0.3e-12)


def test_steady_taps_fails_past_the_end_or_without_time():
    table = clocked_table([(50e-12, [30e-12 * k for k in range(1, 9)])])
    with pytest.raises(MeasureError):
        bands.steady_taps(table, 8, 0.35, "rise", 1.3e-9)
    with pytest.raises(MeasureError):
        bands.steady_taps(table, 8, 0.35, "rise", 300e-12)
    del table["time"]
    with pytest.raises(MeasureError):
        bands.steady_taps(table, 8, 0.35, "rise", 0.0)


def test_first_band_is_the_fastest_that_holds_the_target():
    assert bands.first_band([(15, 30), (20, 40), (30, 60)], 31.25) == 1
    assert bands.first_band([(15, 35), (20, 40), (30, 60)], 31.25) == 0
    assert bands.first_band([(30, 60), (20, 40), (15, 35)], 31.25) == 0
    with pytest.raises(MeasureError):
        bands.first_band([(15, 20), (21, 30)], 31.25)


def test_current_fit_known_answer():
    vctrl = np.linspace(0.0, 0.7, 141)
    current = 5e-6 + 200e-6 * vctrl ** 2
    delay = 10e-12 + 2e-15 / current
    fit = bands.current_fit(vctrl, current, [(0.1, delay[20]), (0.6, delay[120])])
    assert fit == pytest.approx(delay, rel=1e-9)
    # the 4 GHz line delay of 250 ps, first on the fit itself, then with the fit
    # scaled to a run that came out 2 % long at 0.3 V
    target = float(np.interp(0.25, vctrl, delay))
    assert bands.scaled_vctrl(vctrl, fit, 0.3, delay[60], target) == pytest.approx(0.25, abs=1e-3)
    longer = bands.scaled_vctrl(vctrl, fit, 0.3, 1.02 * delay[60], target)
    assert float(np.interp(longer, vctrl, delay)) == pytest.approx(target / 1.02, rel=1e-3)


def test_current_fit_garbled_fails():
    vctrl = np.linspace(0.0, 0.7, 8)
    with pytest.raises(MeasureError):
        bands.current_fit(vctrl, -np.ones(8), [(0.1, 30.0), (0.6, 20.0)])
    with pytest.raises(MeasureError):
        bands.current_fit(vctrl[::-1], np.ones(8), [(0.1, 30.0), (0.6, 20.0)])
    with pytest.raises(MeasureError):
        bands.current_fit(vctrl, np.ones(8), [(0.1, 30.0), (0.6, 20.0)])


def test_at_target_interpolates_between_runs_either_side():
    short = (248.0, [31.0, 30.0])
    long = (252.0, [32.0, 30.0])
    for runs in ([short, long], [long, short]):
        assert bands.at_target(runs, 250.0, 1.0) == pytest.approx([31.5, 30.0])
    # a far run is left out in favour of the two nearest
    assert bands.at_target([(260.0, [99.0, 0.0]), short, long], 250.0, 1.0) == pytest.approx([31.5, 30.0])


def test_at_target_takes_a_near_run_and_fails_on_a_far_one():
    assert bands.at_target([(250.5, [31.0, 31.0])], 250.0, 1.0) == pytest.approx([31.0, 31.0])
    with pytest.raises(MeasureError):
        bands.at_target([(253.0, [31.0, 31.0])], 250.0, 1.0)
    assert bands.at_target([(251.0, [32.0]), (250.6, [31.0])], 250.0, 1.0) == pytest.approx([31.0])
    with pytest.raises(MeasureError):
        bands.at_target([(253.0, [31.0]), (255.0, [32.0])], 250.0, 1.0)
    with pytest.raises(MeasureError):
        bands.at_target([], 250.0, 1.0)
