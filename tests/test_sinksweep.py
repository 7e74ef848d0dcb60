import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import char_pump  # noqa: E402
import measure  # noqa: E402

VCTRL = np.array([0.07, 0.105, 0.14])


def write(path, rows):
    path.write_text("v-sweep i(vhold)\n" + "".join(f"{v:.6e} {i:.6e}\n" for v, i in rows))
    return path


def test_sink_current_known_answer(tmp_path):
    # current leaves vctrl into the sink, so the source sees it negative
    path = write(tmp_path / "sink.txt", [(0.07, -20e-6), (0.105, -23e-6), (0.14, -31e-6)])
    assert char_pump.sink_current(path, VCTRL) == pytest.approx([20e-6, 23e-6, 31e-6])


def test_sink_current_wrong_points_fail(tmp_path):
    short = write(tmp_path / "short.txt", [(0.07, -20e-6), (0.105, -23e-6)])
    with pytest.raises(measure.MeasureError):
        char_pump.sink_current(short, VCTRL)
    shifted = write(tmp_path / "shifted.txt", [(0.08, -20e-6), (0.115, -23e-6), (0.15, -31e-6)])
    with pytest.raises(measure.MeasureError):
        char_pump.sink_current(shifted, VCTRL)


def test_sink_current_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        char_pump.sink_current(tmp_path / "none.txt", VCTRL)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("v-sweep i(vhold)\n0.07 -2e-5\n0.105 nonsense\n0.14 -3e-5\n")
    with pytest.raises(measure.MeasureError):
        char_pump.sink_current(garbled, VCTRL)
    nan = write(tmp_path / "nan.txt", [(0.07, -20e-6), (0.105, float("nan")), (0.14, -31e-6)])
    with pytest.raises(measure.MeasureError):
        char_pump.sink_current(nan, VCTRL)
