import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import budget, params  # noqa: E402
from model.params import TRIM_MID  # noqa: E402


@pytest.fixture(scope="module")
def placeholder():
    return params.placeholder()


def test_helper_noise_from_accumulated_jitter(placeholder):
    # 4 ps over 100 ns at 4 GHz is -86 dBc/Hz at 1 MHz, a ring FoM of -160 dB at 0.6 mW
    noise = budget.helper_noise(placeholder, 4.0)
    assert noise["phase_noise_dbc_hz"] == pytest.approx(-85.9, abs=0.1)
    assert noise["fom_db"] == pytest.approx(-160.2, abs=0.1)
    quieter = dataclasses.replace(placeholder, jitter_ps_100ns=2.0)
    assert budget.helper_noise(quieter, 4.0)["phase_noise_dbc_hz"] == pytest.approx(-85.9 - 6.02, abs=0.1)


def test_spacing_items_at_4ghz(placeholder):
    result = budget.spacing(placeholder, 4.0, ppm=900, windows=128, band=1)
    items = result["items_ps"]
    count_ps = 250 / (1e6 / 900)
    assert result["count_ps"] == pytest.approx(0.225)
    assert items["count and window quantisation"] == pytest.approx(8 / math.sqrt(6) * count_ps / math.sqrt(128))
    assert items["helper jitter"] == pytest.approx(2.5 * math.sqrt(1111.1 / 1146) * math.sqrt(7 / 8)
                                                   / math.sqrt(128), rel=1e-3)
    assert items["mux input paths"] == pytest.approx(math.sqrt(2) * 0.1)

    # band 1 steps 0.26 ps a code at the middle of vwin and scales with the delay to its slow end
    slow_end = placeholder.mid_trim_delay(1, placeholder.vwin_lo) / placeholder.mid_trim_delay(1, 0.35)
    assert result["half_lsb_ps"] == pytest.approx(0.26 * slow_end / 2, rel=1e-3)
    assert result["pulling_ps"] == pytest.approx(31.25 * 3 / 900)
    assert result["worst_ps"] == pytest.approx(result["half_lsb_ps"] + result["pulling_ps"]
                                               + 3.4 * result["sigma_ps"])


def test_fewer_windows_widen_the_budget(placeholder):
    wide = budget.spacing(placeholder, 4.0, windows=16, band=1)
    narrow = budget.spacing(placeholder, 4.0, windows=128, band=1)
    assert wide["items_ps"]["helper jitter"] == pytest.approx(narrow["items_ps"]["helper jitter"] * math.sqrt(8))


def test_static_error(placeholder):
    # 0.4 uA of 40 uA over a 30 ps reset pulse, and 0.5 ps of detector offset
    assert budget.static_error(placeholder) == pytest.approx(0.8)


def test_lock_band_is_the_first_inside_vwin(placeholder):
    # at 3.2 GHz (39.06 ps) bands 2 and 3 both reach inside vwin; start-up climbs from band 0
    assert budget.lock_band(placeholder, 3.2) == 2
    slower = placeholder.delay_ps.copy()
    slower[2] += 10.0
    assert budget.lock_band(dataclasses.replace(placeholder, delay_ps=slower), 3.2) == 3
    assert budget.lock_band(placeholder, 4.0) == 0


def test_unreachable_frequency_fails(placeholder):
    assert budget.lock_band(placeholder, 7.0) is None
    with pytest.raises(ValueError):
        budget.spacing(placeholder, 7.0)


def test_calibration_time():
    # 5,288 windows of one 347 ns beat at 3.2 GHz and 900 ppm
    assert budget.calibration_time(3.2, 900, 4) == pytest.approx(5288 * 1111.1 / 3.2e3 * 1e-3, rel=1e-3)
    assert budget.calibration_time(3.2, 900, 6) > budget.calibration_time(3.2, 900, 4)


def test_trim_reach_against_offsets(placeholder):
    # codes/2 - 1 codes of 0.26 ps up from mid-scale, against 4 sigma of mismatch and the static error
    result = budget.spacing(placeholder, 4.0, band=1)
    assert result["trim_reach_ps"] == pytest.approx((TRIM_MID - 1) * 0.26, rel=0.02)
    sigma = max(placeholder.mismatch_sigma_ps["rise"])
    assert result["offset_to_cover_ps"] == pytest.approx(4 * sigma + 0.8, abs=1e-6)


def test_systematic_offsets_of_an_odd_spine(placeholder):
    stage_table = {edge: table.copy() for edge, table in placeholder.trim_ps.items()}
    taps = {edge: offsets.copy() for edge, offsets in placeholder.tap_offset_ps.items()}
    taps["rise"][2] += 0.4
    slower = dataclasses.replace(placeholder, trim_ps=stage_table, tap_offset_ps=taps)
    assert budget.systematic_offsets(placeholder, 0) == pytest.approx(np.zeros(8), abs=1e-9)
    assert budget.systematic_offsets(slower, 0) == pytest.approx([0, 0, 0.4, -0.4, 0, 0, 0, 0], abs=1e-9)
