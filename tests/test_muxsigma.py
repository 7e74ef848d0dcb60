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
