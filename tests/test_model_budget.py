import dataclasses
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import budget, params  # noqa: E402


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
    assert items["helper jitter"] == pytest.approx(4 * math.sqrt(1111.1 / 8 * 0.25 / 100) / math.sqrt(128),
                                                   rel=1e-3)
    assert result["worst_ps"] == pytest.approx(0.13 + 3.4 * result["sigma_ps"])
    assert result["pulling_bias_ps"] == pytest.approx(31.25 * 10 / 900)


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
    # 15 codes of 0.26 ps against 3.4 x hypot(0.144, 0.5) ps
    result = budget.spacing(placeholder, 4.0, band=1)
    assert result["trim_reach_ps"] == pytest.approx(3.9)
    assert result["offset_to_cover_ps"] == pytest.approx(3.4 * math.hypot(0.1443, 0.5), rel=1e-3)
