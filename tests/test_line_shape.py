"""The stage characteriser's tables: line shape, code dependence, step and reach, snapshot and static trims."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import char_stage  # noqa: E402
from char_stage import (CODES, EIGHT, STAGES, TRIM_MID, code_gain, corrected, from_snapshot, ic_lines,  # noqa: E402
                        line_shape, model_rows, stage_rows, static_line, step_and_reach)
from ngspice import BenchError  # noqa: E402


def nominal(rise, fall):
    """ph0 at 0 and line taps at the running sums of the given spacings (ps), far taps unused."""
    found = {}
    for edge, spacings in (("rise", rise), ("fall", fall)):
        taps = np.cumsum(spacings) * 1e-12
        found[edge] = (0.0, taps, taps + 40e-12)
    return found


def lock_table(step_rise=0.1, step_fall=0.2, middle=30.0):
    """Every stage at middle ps at mid-scale, rising by a fixed step a code on each edge."""
    codes = np.arange(CODES) - TRIM_MID
    return {"rise": np.tile(middle + step_rise * codes, (STAGES, 1)),
            "fall": np.tile(middle + step_fall * codes, (STAGES, 1))}


def test_shape_is_each_spacing_over_the_mean_of_both_edges():
    shape = line_shape(nominal([30, 32] * 4, [33] * 8))
    assert shape["rise"] == pytest.approx([30 / 32, 32 / 32] * 4)
    assert shape["fall"] == pytest.approx([33 / 32] * 8)


def test_stage_rows_take_the_edge_each_stage_shows():
    # stage 1 falls on a rising ph0, so its falling row takes the rising ph0 group
    shape = {"rise": np.arange(1, 9, dtype=float), "fall": -np.arange(1, 9, dtype=float)}
    assert stage_rows(shape, "fall") == pytest.approx([1, -2, 3, -4, 5, -6, 7, -8])
    assert stage_rows(shape, "rise") == pytest.approx([-1, 2, -3, 4, -5, 6, -7, 8])


def test_a_line_whose_edges_run_backwards_fails():
    with pytest.raises(BenchError):
        line_shape(nominal([30, -2, 31, 31, 31, 31, 31, 31], [31] * 8))


def test_code_gain_known_answer_on_each_edge():
    table = lock_table()
    chain = {"rise": 40.0 * (1 + 0.5 * 0.1 / 30 * (np.array(EIGHT) - TRIM_MID)),
             "fall": 40.0 * (1 + 2.0 * 0.2 / 30 * (np.array(EIGHT) - TRIM_MID))}
    gains = code_gain(chain, table)
    assert gains["rise"] == pytest.approx(0.5) and gains["fall"] == pytest.approx(2.0)


def test_code_gain_refuses_a_flat_table_and_the_wrong_count_of_codes():
    with pytest.raises(BenchError):
        code_gain({"rise": np.ones(len(EIGHT)), "fall": np.ones(len(EIGHT))}, lock_table(0.0, 0.0))
    with pytest.raises(BenchError):
        code_gain({"rise": np.ones(7), "fall": np.ones(7)}, lock_table())


def test_model_rows_stand_on_the_shape_and_scale_the_code_dependence():
    shape = line_shape(nominal([30, 32] * 4, [31] * 8))
    rows = model_rows(40.0, shape, lock_table(), {"rise": 2.0, "fall": 1.0})
    # stage 2 rises on a rising ph0: 32/31 of the level at mid-scale
    assert rows["rise"][1][TRIM_MID] == pytest.approx(40 * 32 / 31)
    assert rows["fall"][0][TRIM_MID] == pytest.approx(40 * 30 / 31)
    # one code up: the lock point's 0.1/30 rising, doubled
    assert rows["rise"][1][TRIM_MID + 1] / rows["rise"][1][TRIM_MID] == pytest.approx(1 + 2 * 0.1 / 30)
    assert rows["fall"][0][TRIM_MID + 1] / rows["fall"][0][TRIM_MID] == pytest.approx(1 + 0.2 / 30)


def test_step_and_reach_take_the_worst_stage_in_either_order():
    table = lock_table()
    bumped = {edge: values.copy() for edge, values in table.items()}
    bumped["fall"][3, CODES - 1] += 0.5
    bumped["rise"][6, :TRIM_MID] = 30.0 + 0.05 * (np.arange(TRIM_MID) - TRIM_MID)
    for rows in (bumped, {"rise": bumped["fall"], "fall": bumped["rise"]}):
        step, down, up = step_and_reach(rows)
        assert step == pytest.approx(0.7)
        assert down == pytest.approx(0.05 * TRIM_MID)
        assert up == pytest.approx(0.1 * (CODES - 1 - TRIM_MID))


def test_corrected_scales_at_each_threshold_and_holds_outside():
    grid = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    scaled = corrected([50, 40, 30, 20, 10], grid, 0.2, 0.4, (1.1, 0.9))
    assert scaled == pytest.approx([55, 44, 30, 18, 9])


def snapshot():
    lines = [".ic v(vctrl)=0.35", ".ic v(nb)=0.5", ".ic v(pb)=0.2", ".ic v(l1)=0.7", ".ic v(dset)=0.7"]
    for k in range(1, 9):
        for bit in range(char_stage.BITS):
            lines += [f".ic v(xline.q{k}_{bit})=0", f".ic v(xline.qb{k}_{bit})=0.7"]
    return lines


def test_from_snapshot_writes_codes_and_bias():
    trims = [16, 15, 16, 16, 16, 16, 16, 1]
    lines = from_snapshot(snapshot(), trims, {"vctrl": 0.4, "nb": 0.55, "pb": 0.18}, 0.7)
    values = {line[6:line.index(")")]: float(line.split("=")[1]) for line in lines}
    assert values["vctrl"] == 0.4 and values["nb"] == 0.55 and values["l1"] == 0.7
    assert values["xline.q1_4"] == 0.7 and values["xline.q1_0"] == 0.0 and values["xline.qb1_4"] == 0.0
    assert values["xline.q2_0"] == 0.7 and values["xline.q2_4"] == 0.0 and values["xline.qb2_4"] == 0.7
    assert values["xline.q8_0"] == 0.7 and values["xline.q8_1"] == 0.0
    assert len(lines) == len(snapshot())


def test_from_snapshot_fails_on_a_missing_node():
    with pytest.raises(BenchError):
        from_snapshot(snapshot()[1:], [16] * 8, {"vctrl": 0.4, "nb": 0.55, "pb": 0.18}, 0.7)


def test_ic_lines_take_the_last_row_and_skip_internal_nodes(tmp_path):
    names = ["time", "v(vdd)", "n.xline.xs1.n_ps#dint", "vdd#branch"] + [f"v(node{i})" for i in range(100)]
    first = ["0"] * len(names)
    last = ["1e-9", "0.7", "0.1", "1e-6"] + [f"{i / 1000}" for i in range(100)]
    path = tmp_path / "state.txt"
    path.write_text("\n".join(" ".join(row) for row in (names, first, first, last)) + "\n")
    lines = ic_lines(path)
    assert lines[0] == ".ic v(vdd)=0.7" and ".ic v(node99)=0.099" in lines and len(lines) == 101


def test_ic_lines_fail_on_a_cut_file(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text("time v(a)\n0 0\n")
    with pytest.raises(BenchError):
        ic_lines(path)


def test_static_line_replaces_every_latch_and_keeps_the_clock_devices():
    text = static_line(char_stage.line_text())
    assert text.count("trimsync_static\n") + text.count("trimsync_static ") >= STAGES
    assert " trimsync\n" not in text.split(".subckt trimsync_static")[0]
    assert "n_k1p ckb ck" in text and "n_o4n q4 qb4" in text


def test_static_line_refuses_a_line_without_its_latches():
    with pytest.raises(BenchError):
        static_line(".subckt line in out\nxs1 in out stage\n.ends line\n")


def test_bit_fit_recovers_the_bit_weights_and_leaves_the_scatter():
    codes = np.arange(CODES)
    weights = [0.3, 0.65, 1.2, 2.5, 5.1]
    row = 25.0 + sum(w * (codes >> bit & 1) for bit, w in enumerate(weights))
    fitted, residual = char_stage.bit_fit([row, row + 0.4])
    assert fitted[0] == pytest.approx(row, abs=1e-9) and fitted[1] == pytest.approx(row + 0.4, abs=1e-9)
    assert np.abs(residual).max() < 1e-9

    # one entry knocked 0.6 ps off moves the fit by far less and shows in the residual
    knocked = row.copy()
    knocked[13] += 0.6
    fitted, residual = char_stage.bit_fit([knocked])
    assert np.abs(fitted[0] - row).max() < 0.15
    assert residual[0][13] == pytest.approx(0.6, abs=0.15)


def test_bit_fit_refuses_a_short_or_garbled_row():
    with pytest.raises(BenchError):
        char_stage.bit_fit([[1.0] * (CODES - 1)])
    with pytest.raises(BenchError):
        char_stage.bit_fit([[float("nan")] * CODES])


def test_worker_count_defaults_to_four_and_refuses_more(monkeypatch):
    monkeypatch.delenv("BRUME_WORKERS", raising=False)
    assert char_stage.worker_count() == 4
    monkeypatch.setenv("BRUME_WORKERS", "3")
    assert char_stage.worker_count() == 3 and char_stage.worker_count(1) == 1
    for bad in ("5", "0", "many"):
        monkeypatch.setenv("BRUME_WORKERS", bad)
        with pytest.raises(BenchError):
            char_stage.worker_count()
