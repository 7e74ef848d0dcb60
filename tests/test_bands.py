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
