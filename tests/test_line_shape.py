"""The stage characteriser's scaling of the trim rows to the whole line's shape."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from char_stage import STAGES, TRIM_MID, line_shape, scaled_to_line  # noqa: E402
from ngspice import BenchError  # noqa: E402


def nominal(rise, fall):
    """ph0 at 0 and line taps at the running sums of the given spacings (ps), far taps unused."""
    found = {}
    for edge, spacings in (("rise", rise), ("fall", fall)):
        taps = np.cumsum(spacings) * 1e-12
        found[edge] = (0.0, taps, taps + 40e-12)
    return found


def chain(rise16, fall16):
    """One band: stage 1 rows of 1 ps and stage 3 rows rising by 0.1 ps a code to the given code-16 value."""
    tables = {}
    for edge, middle in (("rise", rise16), ("fall", fall16)):
        row = middle + 0.1 * (np.arange(32) - TRIM_MID)
        rows = [[1.0] * 32] + [row.tolist()] * (STAGES - 1)
        tables[edge] = [rows, [[2 * d for d in r] for r in rows]]
    return {"0": tables}


def test_shape_is_each_spacing_over_the_mean():
    shape = line_shape(nominal([30, 32] * 4, [31] * 8))
    assert shape["rise"] == pytest.approx([30 / 31, 32 / 31] * 4)
    assert shape["fall"] == pytest.approx([1.0] * 8)


def test_rows_follow_stage_three_and_stand_as_the_line():
    shape = line_shape(nominal([30, 32] * 4, [33, 29] * 4))
    scaled = scaled_to_line(chain(30.0, 34.0), shape)["0"]

    # code 16 at the first threshold: the mean of the chain's edges (32) times the shape
    # stage 1 falls on a rising ph0, so its falling row takes the rising group's 30/31
    assert scaled["fall"][0][0][TRIM_MID] == pytest.approx(32 * 30 / 31, abs=1e-3)
    assert scaled["rise"][0][0][TRIM_MID] == pytest.approx(32 * 33 / 31, abs=1e-3)
    assert scaled["rise"][0][1][TRIM_MID] == pytest.approx(32 * 32 / 31, abs=1e-3)
    assert scaled["fall"][0][1][TRIM_MID] == pytest.approx(32 * 29 / 31, abs=1e-3)

    # the code dependence is stage 3's, the chain's stage 1 row is not used
    row = np.array(scaled["rise"][0][0])
    expected = (30 + 0.1 * (np.arange(32) - TRIM_MID)) * 32 / 30 * 33 / 31
    assert row == pytest.approx(expected, abs=1e-3)

    # the second threshold keeps its own level
    assert scaled["fall"][1][0][TRIM_MID] == pytest.approx(64 * 30 / 31, abs=2e-3)


def test_a_line_whose_edges_run_backwards_fails():
    with pytest.raises(BenchError):
        line_shape(nominal([30, -2, 31, 31, 31, 31, 31, 31], [31] * 8))
