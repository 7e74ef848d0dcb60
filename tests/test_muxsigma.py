import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import helpernoise  # noqa: E402
import muxsigma  # noqa: E402
from measure import MeasureError  # noqa: E402
from ngspice import BenchError, netlist_text  # noqa: E402


def test_draw_is_seeded_and_scaled():
    assert muxsigma.draw(3, "n_i1n", 128) == muxsigma.draw(3, "n_i1n", 128)
    assert muxsigma.draw(3, "n_i1n", 128) != muxsigma.draw(4, "n_i1n", 128)
    values = np.array([muxsigma.draw(seed, "n_a1p", 4) for seed in range(2000)])
    assert np.std(values) == pytest.approx(0.020 / 2, rel=0.1)
    with pytest.raises(BenchError):
        muxsigma.draw(1, "n_a1p", 0)


def test_branch_cell_keeps_own_branch_and_loads():
    cell = muxsigma.branch_cell(netlist_text(), 5)
    lines = cell.splitlines()
    drawn = [line for line in lines if "delvtrand=" in line]
    assert len(drawn) == 10
    assert all(line.split()[0].startswith(("n_i1", "n_a1", "n_b1")) for line in drawn)
    assert lines[0] == ".subckt muxbranch_s5 ph cka ckb vdd vss"
    # own tristates enabled, the others held off
    assert "n_a1ne a1n vdd vss vss" in cell
    assert "n_a2pe a2p vdd vdd vdd" in cell
    assert not any(" pb2 " in line for line in lines)


def test_branch_cell_needs_the_whole_branch():
    text = netlist_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("n_b1ne"))
    with pytest.raises(BenchError):
        muxsigma.branch_cell(broken, 1)
    with pytest.raises(BenchError):
        muxsigma.branch_cell("* nothing here\n", 1)


def test_own_sigma_known_answer():
    rng = np.random.default_rng(7)
    mean_path = 20e-12 + rng.standard_normal(400) * 0.15e-12
    skew = rng.standard_normal(400) * 1e-12
    delays = np.stack([mean_path + skew, mean_path - skew], axis=1)
    # the A/B skew cancels in the average of both paths
    assert muxsigma.own_sigma(delays) == pytest.approx(0.15e-12, rel=0.1)


def test_own_sigma_rejects_missing_paths():
    with pytest.raises(MeasureError):
        muxsigma.own_sigma(np.ones((20, 1)) * 20e-12)
    with pytest.raises(MeasureError):
        muxsigma.own_sigma(np.ones((3, 2)) * 20e-12)
    bad = np.ones((20, 2)) * 20e-12
    bad[4, 1] = np.nan
    with pytest.raises(MeasureError):
        muxsigma.own_sigma(bad)


def square(time, first_rise, width=110e-12, edge=15e-12):
    """0.7 V clock with linear edges, rising at first_rise and every 250 ps after."""
    phase = np.mod(time - first_rise + edge / 2, muxsigma.PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - width) / edge, 0, 1)
    return 0.7 * np.where(time < first_rise - edge / 2, 0.0, rise - fall)


def clock_table(seeds, delays):
    time = np.arange(0, muxsigma.STOP, 0.25e-12)
    table = {"time": time}
    for seed, (delay_a, delay_b) in zip(seeds, delays):
        table[f"v(far{seed})"] = square(time, 260e-12)
        table[f"v(cka{seed})"] = square(time, 260e-12 + delay_a)
        table[f"v(ckb{seed})"] = square(time, 260e-12 + delay_b)
    return table


def test_branch_delays_reads_the_second_edge_and_a_lead():
    seeds = [1, 2]
    table = clock_table(seeds, [(12e-12, 9e-12), (-3e-12, 20e-12)])
    # an earlier, late output edge on the first cycle must not count
    first = (table["time"] > 262e-12) & (table["time"] < 300e-12)
    table["v(cka1)"][first] = 0.0
    delays = muxsigma.branch_delays(table, 0.7, seeds)
    assert delays[0] == pytest.approx([12e-12, 9e-12], abs=0.02e-12)
    assert delays[1] == pytest.approx([-3e-12, 20e-12], abs=0.02e-12)


def test_branch_delays_missing_edge_fails():
    table = clock_table([1], [(10e-12, 10e-12)])
    table["v(ckb1)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        muxsigma.branch_delays(table, 0.7, [1])
    table = clock_table([1], [(10e-12, 10e-12)])
    table["v(far1)"] = np.where(table["time"] < 400e-12, table["v(far1)"], 0.0)
    with pytest.raises(MeasureError):
        muxsigma.branch_delays(table, 0.7, [1])


def test_input_load_cell_keeps_the_input_and_no_draw():
    cell = muxsigma.input_load_cell(netlist_text())
    lines = cell.splitlines()
    assert lines[0] == ".subckt muxinput ph vdd vss"
    devices = [line.split()[0] for line in lines if line.startswith("n_")]
    assert sorted(devices) == sorted(["n_i1p", "n_i1n", "n_a1p", "n_a1pe", "n_a1n", "n_a1ne",
                                      "n_b1p", "n_b1pe", "n_b1n", "n_b1ne"])
    assert not any("delvtrand" in line for line in lines)
    assert any(line.startswith("n_i1n pb1 ph vss vss") for line in lines)
    assert "n_a1pe a1p vdd vdd vdd" in cell
    broken = "\n".join(line for line in netlist_text().splitlines() if not line.startswith("n_i1p"))
    with pytest.raises(BenchError):
        muxsigma.input_load_cell(broken)


def noise_file(path, devices, scale=1.0):
    names = ["frequency", "frequency", "inoise_spectrum", "onoise_spectrum"]
    for device in devices:
        names += [f"onoise_{device}", f"onoise_{device}_id", f"onoise_{device}_1overf"]
    rows = []
    for f in (1e3, 1e6, 1e9):
        row = [f, f, 1.0, 2.0]
        for k, _ in enumerate(devices):
            row += [scale * (k + 1) * 1e-11, 1e-12, 1e-12]
        rows.append(row)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in r) for r in rows) + "\n")


def test_device_spectra_reads_totals_only(tmp_path):
    for point in range(2):
        noise_file(tmp_path / f"noise{point}.txt", ["n.xosc.n_ps2", "n.xdac.n_rp1"], scale=point + 1)
    freq, spectra = helpernoise.device_spectra(tmp_path, 2)
    assert list(freq) == [1e3, 1e6, 1e9]
    assert sorted(spectra) == ["n.xdac.n_rp1", "n.xosc.n_ps2"]
    assert spectra["n.xdac.n_rp1"][1, 0] == pytest.approx((2 * 2e-11) ** 2)
    assert helpernoise.BIAS_DEVICES.match("n.xdac.n_rp1")
    assert helpernoise.BIAS_DEVICES.match("r.xdac.r_ref")
    assert not helpernoise.BIAS_DEVICES.match("n.xosc.n_ps2")
    assert helpernoise.BIAS_DEVICES.match("n.xosc.n_gl3")
    assert helpernoise.BIAS_DEVICES.match("r.xosc.r_pf")
    assert not helpernoise.BIAS_DEVICES.match("n.xosc.n_pa13")
    assert not helpernoise.BIAS_DEVICES.match("n.xosc.n_pf2")


def test_device_spectra_missing_point_fails(tmp_path):
    noise_file(tmp_path / "noise0.txt", ["n.xosc.n_ps2"])
    with pytest.raises(MeasureError):
        helpernoise.device_spectra(tmp_path, 2)
    (tmp_path / "noise1.txt").write_text("frequency onoise_spectrum\n1e3 1e-11\n1e6 1e-11\n")
    with pytest.raises(MeasureError):
        helpernoise.device_spectra(tmp_path, 2)


def test_printed_takes_the_last_value_of_each_node():
    log = ("v(xosc.pb) = 4.0e-01\nv(xosc.nb)[last] = 2.5e-01\n"
           "v(xosc.pb) = 4.1e-01\nv(xosc.pbq) = 3.0e-01\n")
    assert helpernoise.printed(log, ["xosc.pb", "xosc.pbq"], "", "value") == {"xosc.pb": 0.41, "xosc.pbq": 0.3}
    assert helpernoise.printed(log, ["xosc.nb"], "[last]", "value") == {"xosc.nb": 0.25}


def test_printed_missing_or_garbled_fails():
    with pytest.raises(BenchError):
        helpernoise.printed("v(xosc.pb)[last] = 0.4\n", ["xosc.pb"], "", "value")
    with pytest.raises(BenchError):
        helpernoise.printed("v(xosc.pb) = nan\n", ["xosc.pb"], "", "value")
