import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch  # noqa: E402
from ngspice import BenchError  # noqa: E402

NETLIST = """
.subckt stage in out vdd vss
n_a out in vdd vdd pmos_rvt l=20n nfin=4  $ four fins
n_b out in vss vss nmos_rvt l=20n
+ nfin=1
c_x out 0 {1f*cfac}
.ends stage
.subckt buf in out vdd vss
n_c out in vdd vdd pmos_rvt l=20n nfin=2
.ends buf
.subckt line in out vdd vss
xs1 in m vdd vss stage
xs2 m out vdd vss stage
xb m mb vdd vss buf
.ends line
"""


def test_sigma_scales_with_the_root_of_the_fins():
    one = np.array([mismatch.draw(1, f"x{i}.n", 1) for i in range(4000)])
    four = np.array([mismatch.draw(1, f"x{i}.n", 4) for i in range(4000)])
    assert one.std() == pytest.approx(0.020, rel=0.05)
    assert four.std() == pytest.approx(0.010, rel=0.05)
    assert abs(one.mean()) < 0.001


def test_draw_is_fixed_by_seed_and_path_alone():
    assert mismatch.draw(7, "xline.xs3.n_ps", 12) == mismatch.draw(7, "xline.xs3.n_ps", 12)
    assert mismatch.draw(7, "xline.xs3.n_ps", 12) != mismatch.draw(8, "xline.xs3.n_ps", 12)
    assert mismatch.draw(7, "xline.xs3.n_ps", 12) != mismatch.draw(7, "xline.xs4.n_ps", 12)


def test_each_instance_gets_its_own_copy_and_draws():
    library = mismatch.Library(NETLIST, blocks=("stage",))
    lines, copies = library.apply(["xline a b vdd 0 line", "xb2 a c vdd 0 buf"], seed=3)
    assert lines[0].endswith("line__xline__s3") and lines[1] == "xb2 a c vdd 0 buf"
    assert sorted(library.drawn) == ["xline.xs1.n_a", "xline.xs1.n_b", "xline.xs2.n_a", "xline.xs2.n_b"]
    for path, value in library.drawn.items():
        fins = 4 if path.endswith("n_a") else 1
        assert value == mismatch.draw(3, path, fins)
        assert f"delvtrand={value:.6g}" in copies
    assert copies.count("delvtrand=") == 4
    assert "xb m mb vdd vss buf" in copies
    assert "c_x out 0 {1f*cfac}" in copies


def test_draws_do_not_depend_on_the_order_of_the_deck():
    library = mismatch.Library(NETLIST, blocks=("stage",))
    library.apply(["xone a b vdd 0 line", "xtwo b c vdd 0 line"], seed=5)
    forward = dict(library.drawn)
    library.apply(["xtwo b c vdd 0 line", "xone a b vdd 0 line"], seed=5)
    assert library.drawn == forward


def test_missing_or_garbled_input_fails():
    with pytest.raises(BenchError):
        mismatch.Library(NETLIST, blocks=("nokit_stage",))
    library = mismatch.Library(NETLIST.replace("nfin=4", ""), blocks=("stage",))
    with pytest.raises(BenchError):
        library.apply(["xline a b vdd 0 line"], seed=1)
    library = mismatch.Library(NETLIST, blocks=("stage",))
    with pytest.raises(BenchError):
        library.apply(["xb2 a c vdd 0 buf"], seed=1)
    with pytest.raises(BenchError):
        mismatch.draw(-1, "x.n", 1)
