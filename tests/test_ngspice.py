import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngspice  # noqa: E402

pytestmark = pytest.mark.skipif(not ngspice.KIT_CELLS.exists(), reason="kit netlist missing")


def test_kit_cells_found_across_continuations():
    text = "* leaf\n\nx1 vss vdd a\n+ y INVx1_ASAP7_75t_R\nxf vss vdd ck d qn DFFHQNx1_ASAP7_75t_R\n"
    assert ngspice.kit_cells_used(text) == {"INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"}


def test_kit_cell_devices_renamed():
    text = ngspice._kit_cell_text({"DFFHQNx1_ASAP7_75t_R"})
    devices = [line for line in text.splitlines() if line[:1] in ("N", "M", "m")]
    assert devices and all(line.startswith("NM") for line in devices)
    assert not any(" W=" in line or " w=" in line for line in devices)
    assert ".subckt PM_DFFHQNx1_ASAP7_75t_R%CLK" in text


def test_unknown_kit_cell_fails():
    with pytest.raises(ngspice.BenchError):
        ngspice._kit_cell_text({"NOSUCHCELL_ASAP7_75t_R"})
