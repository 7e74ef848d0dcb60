import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import helper  # noqa: E402
from measure import MeasureError  # noqa: E402
from ngspice import BenchError  # noqa: E402

STEP = 8e-12
LEVEL = 0.35


def ring_wave(freq, stop, step=STEP, phase=0.3, change=None):
    """Ring-like output sampled on a fixed step, with edges of about 20 ps.

    change = (time, new_freq) switches the frequency there with no phase jump.
    """
    time = np.arange(0, stop, step)
    cycles = freq * time + phase
    if change is not None:
        at, new = change
        cycles = np.where(time < at, cycles, freq * at + phase + new * (time - at))
    wave = LEVEL + LEVEL * np.tanh(3 * np.sin(2 * np.pi * cycles))
    return time, wave


def test_frequency_known_answer_on_coarse_step():
    time, wave = ring_wave(4.013e9, 8e-9)
    f = helper.frequency(time, wave, 1e-9, 7e-9, LEVEL)
    assert f == pytest.approx(4.013e9, rel=20e-6)


def test_frequency_resolves_one_code_step():
    steps = []
    for base in (1.97e9, 4.98e9):
        time, wave = ring_wave(base, 8e-9)
        slow = helper.frequency(time, wave, 2e-9, 8e-9, LEVEL)
        time, wave = ring_wave(base * (1 + 190e-6), 8e-9, phase=0.71)
        fast = helper.frequency(time, wave, 2e-9, 8e-9, LEVEL)
        steps.append((fast / slow - 1) * 1e6)
    assert steps == pytest.approx([190, 190], abs=3)


def test_frequency_keeps_to_its_window():
    time, wave = ring_wave(3.0e9, 8e-9, change=(4e-9, 3.3e9))
    assert helper.frequency(time, wave, 0.5e-9, 3.9e-9, LEVEL) == pytest.approx(3.0e9, rel=50e-6)
    assert helper.frequency(time, wave, 4.1e-9, 8e-9, LEVEL) == pytest.approx(3.3e9, rel=50e-6)


def test_frequency_needs_edges_and_a_clean_wave():
    time, wave = ring_wave(2e9, 3e-9)
    with pytest.raises(BenchError):
        helper.frequency(time, wave, 1e-9, 1.6e-9, LEVEL)
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        helper.frequency(time, wave, 0, 3e-9, LEVEL)


def band_table(low=2.0e9, ratio=1.06, span=1.09, step_ppm=200.0):
    freq = {}
    for band in range(helper.BANDS):
        freq[(band, 0)] = low * ratio ** band
        freq[(band, helper.TOP)] = freq[(band, 0)] * span
    for band, code in helper.PAIRS:
        base = freq[(band, 0)] * (1 + 1e-4 * code)
        freq[(band, code)] = base
        freq[(band, code + 1)] = base * (1 + step_ppm * 1e-6)
    return freq


def test_figures_known_answer():
    result = helper.figures(band_table())
    assert result["steps"] == pytest.approx([200.0] * 4, rel=1e-6)
    assert result["f_min"] == pytest.approx(2.0e9)
    assert result["f_max"] == pytest.approx(2.0e9 * 1.06 ** 15 * 1.09)
    assert result["overlap"] == pytest.approx((1.09 / 1.06 - 1) * 1e6, rel=1e-6)


@pytest.mark.parametrize("narrow", [0, helper.BANDS - 2])
def test_figures_overlap_takes_the_worst_pair_wherever_it_is(narrow):
    freq = band_table()
    freq[(narrow, helper.TOP)] = freq[(narrow + 1, 0)] * 1.0007
    assert helper.figures(freq)["overlap"] == pytest.approx(700, abs=1)


@pytest.mark.parametrize("largest", [0, len(helper.PAIRS) - 1])
def test_figures_largest_step_in_either_order(largest):
    freq = band_table()
    band, code = helper.PAIRS[largest]
    freq[(band, code + 1)] = freq[(band, code)] * (1 + 240e-6)
    assert max(helper.figures(freq)["steps"]) == pytest.approx(240, rel=1e-6)


def test_figures_reject_a_falling_step_or_range():
    freq = band_table()
    band, code = helper.PAIRS[2]
    freq[(band, code + 1)] = freq[(band, code)] * (1 - 50e-6)
    with pytest.raises(BenchError):
        helper.figures(freq)
    freq = band_table()
    freq[(7, helper.TOP)] = freq[(7, 0)] * 0.99
    with pytest.raises(BenchError):
        helper.figures(freq)
    freq = band_table()
    del freq[(3, 0)]
    with pytest.raises(KeyError):
        helper.figures(freq)


def test_frequency_on_a_grid_that_divides_the_period():
    time, wave = ring_wave(1 / (25 * STEP), 6e-9)
    assert helper.frequency(time, wave, 1e-9, 6e-9, LEVEL) == pytest.approx(1 / (25 * STEP), rel=1e-6)


class CountingRun:
    def __init__(self, folder, vdd=0.7):
        self.folder = folder
        self.settings = {"name": "tt", "vdd": vdd, "temp": 25.0}
        self.runs = 0

    def deck(self, name, title, body):
        return self.folder / f"{name}.sp"

    def simulate(self, deck):
        self.runs += 1
        return "\n".join(f"v({node}) = {0.3 + 0.01 * k}" for k, node in
                         enumerate(("xdac.pg", "xdac.pf", "xosc.pb", "xosc.nb")))


def test_filter_operating_point_found_once_a_run(tmp_path):
    first = CountingRun(tmp_path / "a")
    assert helper.helpernoise.start_lines(first) == helper.helpernoise.start_lines(first)
    assert first.runs == 1
    second = CountingRun(tmp_path / "b", vdd=0.665)
    lines = helper.helpernoise.start_lines(second)
    assert second.runs == 1
    assert "pwl(0 0 100p 0.665)" in lines[0]
    assert "v(xdac.pgf)=-0.365000" in lines[1]


def test_filter_operating_point_must_start(tmp_path):
    run = CountingRun(tmp_path / "c")
    run.simulate = lambda deck: "v(xdac.pg) = 0.0\nv(xdac.pf) = 0.3\nv(xosc.pb) = 0.3\nv(xosc.nb) = 0.3"
    with pytest.raises(BenchError):
        helper.helpernoise.start_lines(run)


# start-up ramp

def replica_table(time, p_current, n_current):
    """Replica currents as ngspice writes them: into the drain, so negative for the PMOS."""
    return {"time": time, "i(vmpc)": -0.9 * p_current, "i(vmpf)": -0.1 * p_current,
            "i(vmnc)": 0.9 * n_current, "i(vmnf)": 0.1 * n_current}


def test_effective_current_adds_rise_and_fall_times():
    table = replica_table(np.array([0.0]), np.array([100e-6]), np.array([300e-6]))
    # 1/100 and 1/300 add to the time of a stage on 150 uA both ways
    assert helper.helpernoise.effective_current(table)[0] * 1e6 == pytest.approx(150.0)


def test_current_exponent_known_answer():
    exponent = helper.helpernoise.current_exponent(4.0, 4.4, 100e-6, 110e-6)
    assert exponent == pytest.approx(1.0)
    assert helper.helpernoise.current_exponent(4.0, 4.0 * 1.1 ** 1.2, 1.0, 1.1) == pytest.approx(1.2)
    with pytest.raises(MeasureError):
        helper.helpernoise.current_exponent(4.4, 4.0, 100e-6, 110e-6)
    with pytest.raises(MeasureError):
        helper.helpernoise.current_exponent(4.0, 4.4, 110e-6, 100e-6)


def test_start_up_ramp_known_answer():
    # current rising as 1 - exp(-t/5 us) on both sides, frequency as its square
    time = np.linspace(0, 100e-6, 20001)
    current = 120e-6 * (1 - np.exp(-time / 5e-6))
    grid, ppm, running, settled = helper.helpernoise.ramp(replica_table(time, current, current), 2.0, 100e-6)
    # half speed where (1 - e)^2 = 1/2, within 50 ppm where 2 e = 50e-6
    assert running * 1e6 == pytest.approx(-5 * np.log(1 - np.sqrt(0.5)), abs=0.01)
    assert settled * 1e6 == pytest.approx(-5 * np.log(25e-6), abs=0.01)
    assert grid[0] == running and grid[-1] == pytest.approx(100e-6)
    assert ppm[0] == pytest.approx(-5e5, rel=1e-3)
    assert np.all(np.diff(ppm) > 0) and abs(ppm[-1]) < 1e-3


def test_start_up_ramp_must_finish_and_settle():
    time = np.linspace(0, 100e-6, 2001)
    slow = 120e-6 * (1 - np.exp(-time / 20e-6))
    with pytest.raises(MeasureError, match="still moves"):
        helper.helpernoise.ramp(replica_table(time, slow, slow), 1.0, 100e-6)
    short = time < 60e-6
    fast = 120e-6 * (1 - np.exp(-time / 5e-6))
    with pytest.raises(MeasureError, match="short of"):
        helper.helpernoise.ramp(replica_table(time[short], fast[short], fast[short]), 1.0, 100e-6)
    with pytest.raises(MeasureError, match="no starving current"):
        helper.helpernoise.ramp(replica_table(time, 0 * fast, fast), 1.0, 100e-6)
