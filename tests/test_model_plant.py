import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import kernels as K, loop, params  # noqa: E402
from model.plant import Plant, pack_trims, unpack_trims  # noqa: E402

PLACEHOLDER = json.loads(params.PLACEHOLDER.read_text())


@pytest.fixture(scope="module")
def placeholder():
    return params.placeholder()


def write_set(folder, stage=None, helper=None, pump=None):
    for name, doc in (("stage", stage), ("helper", helper), ("pump", pump)):
        (folder / f"{name}.json").write_text(json.dumps(doc if doc is not None else PLACEHOLDER[name]))
    return folder


def outputs(**changes):
    base = {"band": 0, "trim": pack_trims([16] * 8), "hband": 8, "hcode": 256, "sel": 0, "swap": 0,
            "window": 0, "clr": 0, "pre": 0, "pd_en": 1, "gate_en": 1}
    base.update(changes)
    return base


# parameters
def test_folder_loads_like_placeholder(tmp_path, placeholder):
    loaded = params.load(write_set(tmp_path))
    assert loaded.source.startswith("characterised")
    assert np.allclose(loaded.delay_ps, placeholder.delay_ps)
    assert loaded.helper_ghz[8, 256] == pytest.approx(placeholder.helper_ghz[8, 256])


def test_missing_file_fails(tmp_path):
    write_set(tmp_path)
    (tmp_path / "pump.json").unlink()
    with pytest.raises(params.ParameterError, match="pump.json"):
        params.load(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_set(tmp_path)
    (tmp_path / "helper.json").write_text("{ not json")
    with pytest.raises(params.ParameterError, match="not JSON"):
        params.load(tmp_path)


def test_rising_delay_table_fails(tmp_path):
    stage = json.loads(json.dumps(PLACEHOLDER["stage"]))
    stage["delay_ps"]["2"] = stage["delay_ps"]["2"][::-1]
    with pytest.raises(params.ParameterError, match="fall"):
        params.load(write_set(tmp_path, stage=stage))


def test_corner_mismatch_fails(tmp_path):
    pump = dict(PLACEHOLDER["pump"], corner="ss")
    with pytest.raises(params.ParameterError, match="corner"):
        params.load(write_set(tmp_path, pump=pump))


def test_mismatch_sigma_from_kdl(placeholder):
    # a line kdl of 163.3 ps/V is 20.41 ps/V a stage; 4 fins each give 10 mV, so 20.41 / 2 * sqrt(2) * 0.010
    assert placeholder.stage_sigma_ps[1] == pytest.approx(20.41 * 0.010 / math.sqrt(2), rel=1e-3)


# plant
def test_trim_bus_round_trip():
    trims = [0, 31, 5, 16, 17, 30, 1, 9]
    assert unpack_trims(pack_trims(trims)) == trims
    assert pack_trims([1] + [0] * 7) == 1 and pack_trims([0] * 7 + [1]) == 1 << 35


def test_dll_locks_at_one_period(placeholder):
    plant = Plant(placeholder, seed=1, f_ghz=4.0, mismatch=False, noise=False)
    loop.hold_lock(plant, band=0, cycles=100)
    inputs = plant.step(outputs(gate_en=0))
    assert inputs["lock"] == 1 and inputs["order"] == 0b10
    assert abs(plant.line_error_ps) < 3
    assert plant.stage_delays().sum() == pytest.approx(250.0, abs=3)


def test_harmonic_lock_reads_order_01(placeholder):
    # band 3 cannot reach 180 ps, so from minimum delay the line runs to 2T
    plant = Plant(placeholder, seed=1, f_ghz=1e3 / 180, mismatch=False, noise=False)
    loop.hold_lock(plant, band=3, cycles=200)
    inputs = plant.step(outputs(band=3, gate_en=0))
    assert plant.stage_delays().sum() == pytest.approx(360.0, abs=3)
    assert inputs["lock"] == 1 and inputs["order"] == 0b01


def test_slow_band_rails_without_lock(placeholder):
    plant = Plant(placeholder, seed=1, f_ghz=4.8, mismatch=False, noise=False)
    loop.hold_lock(plant, band=3, cycles=200)
    inputs = plant.step(outputs(band=3, gate_en=0))
    assert inputs["lock"] == 0
    assert inputs["vwin_lo"] == 1 and inputs["vwin_hi"] == 0


def test_counter_counts_reference_cycles(placeholder):
    plant = Plant(placeholder, seed=1, f_ghz=4.0, mismatch=False, noise=False)
    plant.set_helper_offset(1000)
    plant.step(outputs(clr=1))
    for _ in range(256):
        plant.step(outputs(window=1))
    inputs = plant.step(outputs())
    assert inputs["count"] == pytest.approx(2048 / 1.001, abs=1)
    assert inputs["ovf"] == 0


def test_counter_overflow_is_sticky_until_clear(placeholder):
    plant = Plant(placeholder, seed=1, f_ghz=4.0, mismatch=False, noise=False)
    plant.set_helper_offset(0)
    plant.step(outputs(clr=1))
    for _ in range(600):
        inputs = plant.step(outputs(window=1))
    assert inputs["ovf"] == 1 and inputs["count"] == pytest.approx(4800 - 4096, abs=1)
    assert plant.step(outputs(clr=1))["ovf"] == 0


def test_refdiv_stops_with_the_reference(placeholder):
    plant = Plant(placeholder, seed=1, f_ghz=4.0)
    seen = {plant.step(outputs())["refdiv"] for _ in range(16)}
    assert seen == {0, 1}
    plant.lose_reference()
    plant.step(outputs())
    seen = {plant.step(outputs())["refdiv"] for _ in range(16)}
    assert len(seen) == 1


def test_beat_period_and_order(placeholder):
    # helper 1000 ppm above: a beat every 1000 reference cycles, phase k's beat first
    plant = Plant(placeholder, seed=1, f_ghz=4.0, mismatch=False, noise=False)
    loop.hold_lock(plant, band=0, cycles=100)
    plant.set_helper_offset(1000)
    rises = {"beat_a": [], "beat_b": []}
    last = plant.step(outputs(sel=3))
    for cycle in range(2000):
        now = plant.step(outputs(sel=3))
        for name in rises:
            if now[name] and not last[name]:
                rises[name].append(cycle)
        last = now
    a, b = np.array(rises["beat_a"]), np.array(rises["beat_b"])
    assert np.mean(np.diff(b)) * 8 == pytest.approx(1000 + 1, rel=0.01)
    lag = (a[-1] - b[b < a[-1]][-1]) * 8
    assert lag == pytest.approx(1000 / 8, abs=10)


def test_phase_step_time_constant(placeholder):
    gain, _ = placeholder.loop_gain(0, 4.0)
    error, recovery_ns, tau_ns = loop.phase_step_response(placeholder, 4.0, 0, 7.8)
    assert error[0] == pytest.approx(-7.8, abs=0.01)
    assert tau_ns == pytest.approx(-0.25 / math.log(1 - gain), rel=0.05)
    assert recovery_ns == pytest.approx(tau_ns * math.log(9), rel=0.25)


def test_same_seed_same_run(placeholder):
    runs = []
    for _ in range(2):
        plant = Plant(placeholder, seed=7, f_ghz=4.0)
        plant.set_helper_offset(900)
        runs.append([plant.step(outputs(sel=2))["beat_a"] for _ in range(3000)])
    assert runs[0] == runs[1]


def test_placeholder_is_marked():
    assert "placeholder" in PLACEHOLDER["note"].lower() and "not a simulation" in PLACEHOLDER["note"]


def test_no_stage_netlist_and_no_nfin_fails(tmp_path):
    stage = {k: v for k, v in PLACEHOLDER["stage"].items() if k != "starve_nfin"}
    with pytest.raises(params.ParameterError, match="starv"):
        params.starve_nfin(stage, netlist=tmp_path / "stage.sp")
    netlist = tmp_path / "stage.sp"
    netlist.write_text("n_ps sp pb vdd vdd pmos_rvt l=40n nfin=8   $ starving\n"
                       "n_pi out in sp vdd pmos_rvt l=20n nfin=3\n"
                       "n_ns sn nb vss vss nmos_rvt l=40n nfin=4\n")
    assert params.starve_nfin(stage, netlist=netlist)[0] == (4, 8)
    netlist.write_text("n_ns sn nb vss vss nmos_rvt l=40n nfin=4\n")
    with pytest.raises(params.ParameterError, match="PMOS"):
        params.starve_nfin(stage, netlist=netlist)


def test_measured_stage_offsets_replace_the_draw(tmp_path):
    stage = json.loads(json.dumps(PLACEHOLDER["stage"]))
    stage["mismatch_ps"] = {"3": [0, 0, 1.0, 0, 0, 0, -0.5, 0]}
    loaded = params.load(write_set(tmp_path, stage=stage))
    plant = Plant(loaded, seed=3, f_ghz=4.0)
    plant.sf[K.S_VCTRL] = 0.35      # the middle of vwin, where the offsets are taken
    delays = plant.stage_delays()
    assert delays[2] - delays[0] == pytest.approx(1.0, abs=1e-9)
    assert delays[6] - delays[0] == pytest.approx(-0.5, abs=1e-9)
    other = Plant(loaded, seed=4, f_ghz=4.0)
    other.sf[K.S_VCTRL] = 0.35
    assert abs(other.stage_delays()[2] - other.stage_delays()[0] - 1.0) > 1e-6


def test_short_offset_row_fails(tmp_path):
    stage = json.loads(json.dumps(PLACEHOLDER["stage"]))
    stage["mismatch_ps"] = {"1": [0.1] * 7}
    with pytest.raises(params.ParameterError, match="eight"):
        params.load(write_set(tmp_path, stage=stage))


def test_delay_may_bend_back_only_outside_vwin(tmp_path):
    # vctrl points 0, 0.05, 0.1 lie below vwin_lo = 0.105, so a rise there is kept as data
    stage = json.loads(json.dumps(PLACEHOLDER["stage"]))
    stage["delay_ps"]["1"][0] = stage["delay_ps"]["1"][1] - 0.5
    assert params.load(write_set(tmp_path, stage=stage)).delay_ps[1][0] == pytest.approx(36.935)
    stage["delay_ps"]["1"][7] = stage["delay_ps"]["1"][6] + 0.5
    with pytest.raises(params.ParameterError, match="between vwin_lo and vwin_hi"):
        params.load(write_set(tmp_path, stage=stage))
