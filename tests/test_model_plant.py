import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import kernels as K, loop, params  # noqa: E402
from model.plant import Plant, pack_trims, unpack_trims  # noqa: E402
from model.params import CODES, TRIM_BITS, TRIM_MID  # noqa: E402

PLACEHOLDER = json.loads(params.PLACEHOLDER.read_text())


@pytest.fixture(scope="module")
def placeholder():
    return params.placeholder()


def write_set(folder, stage=None, helper=None, pump=None):
    for name, doc in (("stage", stage), ("helper", helper), ("pump", pump)):
        (folder / f"{name}.json").write_text(json.dumps(doc if doc is not None else PLACEHOLDER[name]))
    return folder


def outputs(**changes):
    base = {"band": 0, "trim": pack_trims([TRIM_MID] * 8), "hband": 8, "hcode": 256, "sel": 0, "swap": 0,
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


def copy(section):
    return json.loads(json.dumps(PLACEHOLDER[section]))


@pytest.mark.parametrize("section, key", [("stage", "trim_table"), ("stage", "tap_offset_ps"),
                                          ("stage", "mismatch"), ("helper", "pull_ppm_mean"),
                                          ("helper", "pull_ppm_beat"), ("helper", "mux_sigma_ps"),
                                          ("helper", "jitter_ps_100ns"), ("helper", "jitter_ps_window"),
                                          ("helper", "jitter_window_beats"), ("helper", "jitter_window_ns"),
                                          ("helper", "sources")])
def test_missing_key_fails(tmp_path, section, key):
    doc = copy(section)
    del doc[key]
    with pytest.raises(params.ParameterError, match=key):
        params.load(write_set(tmp_path, **{section: doc}))


def test_trim_width_other_than_the_controllers_fails(tmp_path):
    stage = copy("stage")
    stage["trim_bits"] = TRIM_BITS + 1
    with pytest.raises(params.ParameterError, match=f"{TRIM_BITS + 1}-bit"):
        params.load(write_set(tmp_path, stage=stage))


def test_short_trim_row_fails(tmp_path):
    stage = copy("stage")
    stage["trim_table"]["bands"]["2"]["fall"][1][4] = stage["trim_table"]["bands"]["2"]["fall"][1][4][:31]
    with pytest.raises(params.ParameterError, match="band 2"):
        params.load(write_set(tmp_path, stage=stage))


def test_garbled_mismatch_fails(tmp_path):
    stage = copy("stage")
    stage["mismatch"]["seeds"]["7"]["rise"][3] = "x"
    with pytest.raises(params.ParameterError, match="seed 7"):
        params.load(write_set(tmp_path, stage=stage))
    stage = copy("stage")
    del stage["mismatch"]["seeds"]["20"]
    with pytest.raises(params.ParameterError, match="1 to 20"):
        params.load(write_set(tmp_path, stage=stage))


@pytest.mark.parametrize("key", ["mux_sigma_ps", "jitter_ps_window"])
def test_unsourced_helper_value_fails(tmp_path, key):
    helper = copy("helper")
    del helper["sources"][key]
    with pytest.raises(params.ParameterError, match=key):
        params.load(write_set(tmp_path, helper=helper))


def test_helper_rows_name_every_helper_source(placeholder):
    rows = params.helper_rows(placeholder)
    text = " ".join(source for _, _, source in rows)
    for key in params.HELPER_SOURCED:
        assert placeholder.helper_sources[key] in text


def test_packed_file_loads_and_needs_every_section(tmp_path):
    packed = tmp_path / "set.json"
    packed.write_text(json.dumps(PLACEHOLDER))
    assert params.load_packed(packed).pull_ppm_beat == PLACEHOLDER["helper"]["pull_ppm_beat"]
    packed.write_text(json.dumps({k: v for k, v in PLACEHOLDER.items() if k != "pump"}))
    with pytest.raises(params.ParameterError, match="pump"):
        params.load_packed(packed)


# plant
def test_trim_bus_round_trip():
    trims = [0, CODES - 1, 5, TRIM_MID, TRIM_MID + 1, CODES - 2, 1, 9]
    assert unpack_trims(pack_trims(trims)) == trims
    assert pack_trims([1] + [0] * 7) == 1 and pack_trims([0] * 7 + [1]) == 1 << (7 * TRIM_BITS)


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
    # helper 1000 ppm above: a beat about every 1000 reference cycles, phase k's beat first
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
    # the placeholder's mean pull adds to the 1,000 ppm
    assert np.mean(np.diff(b[1:])) * 8 == pytest.approx(1e6 / (1000 + placeholder.pull_ppm_mean) + 1, rel=0.005)
    lag = (a[-1] - b[b < a[-1]][-1]) * 8
    assert lag == pytest.approx(1000 / 8, abs=10)


def test_phase_step_time_constant(placeholder):
    gain, _ = placeholder.loop_gain(0, 4.0)
    error, recovery_ns, tau_ns = loop.phase_step_response(placeholder, 4.0, 0, 7.8)
    assert error[0] == pytest.approx(-7.8, abs=0.01)
    assert tau_ns == pytest.approx(-0.25 / math.log(1 - gain), rel=0.05)
    assert recovery_ns == pytest.approx(tau_ns * math.log(9), rel=0.25)


def test_phase_step_with_vctrl_at_a_rail_fails(placeholder):
    # band 0 can't stretch to 3 GHz, so vctrl sits at its slow end and the line never answers
    with pytest.raises(RuntimeError, match="band 0"):
        loop.phase_step_response(placeholder, 3.0, 0, 10.4)


def test_same_seed_same_run(placeholder):
    runs = []
    for _ in range(2):
        plant = Plant(placeholder, seed=7, f_ghz=4.0)
        plant.set_helper_offset(900)
        runs.append([plant.step(outputs(sel=2))["beat_a"] for _ in range(3000)])
    assert runs[0] == runs[1]


def test_placeholder_is_marked():
    assert "placeholder" in PLACEHOLDER["note"].lower() and "not a simulation" in PLACEHOLDER["note"]


def test_delay_may_bend_back_only_outside_vwin(tmp_path):
    # vctrl points 0, 0.05, 0.1 lie below vwin_lo = 0.105, so a rise there is kept as data
    stage = json.loads(json.dumps(PLACEHOLDER["stage"]))
    stage["delay_ps"]["1"][0] = stage["delay_ps"]["1"][1] - 0.5
    assert params.load(write_set(tmp_path, stage=stage)).delay_ps[1][0] == pytest.approx(36.935)
    stage["delay_ps"]["1"][7] = stage["delay_ps"]["1"][6] + 0.5
    with pytest.raises(params.ParameterError, match="between vwin_lo and vwin_hi"):
        params.load(write_set(tmp_path, stage=stage))


def one_stage_table(stage, band, k, edge, code, low_ps, high_ps):
    stage["trim_table"]["bands"][str(band)][edge][0][k - 1][code] = low_ps
    stage["trim_table"]["bands"][str(band)][edge][1][k - 1][code] = high_ps
    return stage


def test_stage_delay_comes_from_its_own_edge_and_code(tmp_path):
    # stage 3 falls after a rising reference, so its fall row counts and its rise row never does
    stage = one_stage_table(copy("stage"), 1, 3, "fall", 20, 40.0, 30.0)
    stage = one_stage_table(stage, 1, 3, "rise", 20, 10.0, 10.0)
    stage = one_stage_table(stage, 1, 3, "fall", 21, 99.0, 99.0)
    loaded = params.load(write_set(tmp_path, stage=stage))
    plant = Plant(loaded, seed=1, mismatch=False, noise=False)
    plant.apply(outputs(band=1, trim=pack_trims([TRIM_MID, TRIM_MID, 20, TRIM_MID, TRIM_MID, TRIM_MID, TRIM_MID, TRIM_MID])))
    low, high = loaded.trim_vctrl
    for vctrl, expected in ((low, 40.0), (high, 30.0), (low - 0.05, 40.0 / loaded.mid_trim_delay(1, low))):
        plant.sf[K.S_VCTRL] = vctrl
        if vctrl < low:
            expected *= loaded.mid_trim_delay(1, vctrl)
        assert plant.stage_delays()[2] == pytest.approx(expected, abs=1e-9)

    # half-way in vctrl the ratio to the mid-scale curve is half-way too
    middle = 0.5 * (low + high)
    plant.sf[K.S_VCTRL] = middle
    ratio = 0.5 * (40.0 / loaded.mid_trim_delay(1, low) + 30.0 / loaded.mid_trim_delay(1, high))
    assert plant.stage_delays()[2] == pytest.approx(ratio * loaded.mid_trim_delay(1, middle), abs=1e-9)


def test_far_taps_carry_their_tap_offsets(tmp_path, placeholder):
    stage = copy("stage")
    stage["tap_offset_ps"]["rise"][3] += 1.0
    stage["tap_offset_ps"]["fall"][3] -= 5.0
    shifted = params.load(write_set(tmp_path, stage=stage))
    spacings = []
    for loaded in (placeholder, shifted):
        plant = Plant(loaded, seed=1, mismatch=False, noise=False)
        loop.hold_lock(plant, band=0, cycles=200)
        spacings.append(plant.tap_spacing())
    assert spacings[1] - spacings[0] == pytest.approx([0, 0, 0, 1.0, -1.0, 0, 0, 0], abs=1e-3)


def test_seed_sees_its_measured_spacing_offsets(placeholder):
    def spacings(seed, mismatch):
        plant = Plant(placeholder, seed=seed, mismatch=mismatch, noise=False)
        loop.hold_lock(plant, band=placeholder.mismatch_band, cycles=300)
        return plant.tap_spacing()

    ideal = spacings(3, False)
    measured = placeholder.spacing_offsets_ps[3]["rise"]
    assert spacings(3, True) - ideal == pytest.approx(measured, abs=0.02)
    assert spacings(23, True) - ideal == pytest.approx(measured, abs=0.02)
    assert np.abs(spacings(4, True) - ideal - measured).max() > 0.5


def beat_cycles(plant, cycles=3000):
    loop.hold_lock(plant, band=0, cycles=100)
    plant.set_helper_offset(1000)
    rises, last = [], 0
    for cycle in range(cycles):
        now = plant.step(outputs(sel=3))["beat_b"]
        if now and not last:
            rises.append(cycle)
        last = now
    return np.mean(np.diff(rises[1:])) * 8


def test_pulling_mean_shortens_the_beat(placeholder):
    # 1,000 ppm from the codes and 100 ppm of mean pull give a beat of 1/1,100 ppm
    plant = Plant(placeholder, seed=1, mismatch=False, noise=False)
    plant.set_pulling(0.0, 100.0)
    assert beat_cycles(plant) == pytest.approx(1e6 / 1100 + 1, rel=0.01)
    plant = Plant(placeholder, seed=1, mismatch=False, noise=False)
    plant.set_pulling(0.0, -100.0)
    assert beat_cycles(plant) == pytest.approx(1e6 / 900 + 1, rel=0.01)


def test_mux_branches_scale_with_the_measured_sigma(tmp_path):
    helper = copy("helper")
    helper["mux_sigma_ps"] = 0.1
    small = Plant(params.load(write_set(tmp_path, helper=helper)), seed=5)
    helper["mux_sigma_ps"] = 0.2
    large = Plant(params.load(write_set(tmp_path, helper=helper)), seed=5)
    assert np.any(small.measure != 0)
    assert large.measure == pytest.approx(2 * small.measure)


@pytest.mark.parametrize("window_ns", [35.8125, 18.0])
def test_helper_walk_reaches_its_jitter_over_one_window(tmp_path, window_ns):
    # 18 clk_cal cycles of 2 ns at a 4 GHz helper make 36 ns
    helper = copy("helper")
    helper["jitter_window_ns"] = window_ns
    measured = params.load(write_set(tmp_path, helper=helper))
    plant = Plant(measured, seed=2, f_ghz=4.0, mismatch=False)
    plant.set_helper_offset(0)
    drift = []
    for _ in range(40_000):
        plant.step(outputs(pd_en=0, gate_en=0))
        drift.append(plant.sf[K.S_HTIME] - plant.sf[K.S_HPHASE] / plant.sf[K.S_HFREQ])
    steps = np.diff(np.array(drift)[::18])
    expected = measured.jitter_ps_window * math.sqrt(36 / window_ns)
    assert np.std(steps) == pytest.approx(expected, rel=0.08)


def test_edge_sums_place_the_taps_as_the_stage_delays_do(placeholder):
    plant = Plant(placeholder, seed=9, f_ghz=4.0)
    plant.apply(outputs(band=2, trim=pack_trims([0, CODES - 1, 5, TRIM_MID, TRIM_MID + 1, CODES - 2, 1, 9])))
    plant.set_stage_extra(4, 1.5)
    for vctrl in (0.05, 0.3, 0.65):
        plant.sf[K.S_VCTRL] = vctrl
        sums = np.zeros(27)
        K.line_sums(2, plant.ctl, plant.pf, plant.ratio, sums)
        base = K.interpolate(vctrl, plant.table, 3)
        share = K.threshold_share(vctrl, plant.pf)
        taps = [K.line_tap(j, base, share, sums) for j in range(9)]
        assert taps == pytest.approx(np.concatenate([[0.0], np.cumsum(plant.stage_delays())]), abs=1e-9)


# tracking pump
def tracking(pump, low, high):
    track = dict(pump["icp_track"], icp_ua=[low, high], vctrl_v=[0.0, 0.7], reference_v=0.35)
    return dict(pump, icp_track=track)


def test_pump_tracking_scales_the_loop_gain(tmp_path, placeholder):
    loaded = params.load(write_set(tmp_path, pump=tracking(PLACEHOLDER["pump"], 10.0, 70.0)))
    fixed, _ = placeholder.loop_gain(0, 4.0, vctrl=0.525)
    tracked, _ = loaded.loop_gain(0, 4.0, vctrl=0.525)
    # 55 uA at 0.525 V against 40 uA at the reference point
    assert tracked / fixed == pytest.approx(55 / 40, rel=1e-3)
    low, _ = loaded.loop_gain(0, 4.0, vctrl=0.175)
    assert low / fixed == pytest.approx(25 / 40, rel=1e-3)


def test_pump_tracking_sets_the_step_response(tmp_path, placeholder):
    loaded = params.load(write_set(tmp_path, pump=tracking(PLACEHOLDER["pump"], 10.0, 70.0)))
    gain, _ = loaded.loop_gain(0, 4.0)
    fixed, _ = placeholder.loop_gain(0, 4.0)
    assert abs(gain / fixed - 1) > 0.2
    _, _, tau_ns = loop.phase_step_response(loaded, 4.0, 0, 7.8)
    assert tau_ns == pytest.approx(-0.25 / math.log(1 - gain), rel=0.05)


@pytest.mark.parametrize("change", [{"icp_ua": [10.0, -1.0]}, {"vctrl_v": [0.7, 0.0]}, {"reference_v": "mid"}])
def test_pump_tracking_rejects_a_bad_sweep(tmp_path, change):
    pump = dict(PLACEHOLDER["pump"], icp_track=dict(PLACEHOLDER["pump"]["icp_track"], **change))
    with pytest.raises(params.ParameterError):
        params.load(write_set(tmp_path, pump=pump))


def test_pump_without_tracking_is_refused(tmp_path):
    pump = {k: v for k, v in PLACEHOLDER["pump"].items() if k != "icp_track"}
    with pytest.raises(params.ParameterError):
        params.load(write_set(tmp_path, pump=pump))


def test_power_up_follows_the_start_up_ramp(placeholder):
    # the clk_cal period itself, eight helper cycles, shows what the kernel applies
    plant = Plant(placeholder, seed=1, f_ghz=4.0, mismatch=False, noise=False, power_up=True)
    settled = Plant(placeholder, seed=1, f_ghz=4.0, mismatch=False, noise=False)
    assert plant.helper_ppm < -4e5 < settled.helper_ppm
    span_ns = 1e3 * (placeholder.startup_us[-1] - placeholder.startup_us[0])
    points = []
    while plant.time_ns < span_ns + 100:
        before = plant.time_ns
        plant.step(outputs(pd_en=0, gate_en=0))
        points.append((0.5 * (before + plant.time_ns), 8 / ((plant.time_ns - before) * 1e3)))
    times, frequency = np.array(points).T
    offset = (frequency / settled.sf[K.S_HFREQ] - 1) * 1e6
    expected = np.interp(times * 1e-3 + placeholder.startup_us[0], placeholder.startup_us, placeholder.startup_ppm)
    # the kernel's knots follow the table within 2 % of the largest offset
    assert np.max(np.abs(offset - expected)) < 0.02 * 5e5
    assert np.all(np.abs(offset - expected)[expected > -2000] < 0.05 * np.abs(expected)[expected > -2000] + 1)
    assert abs(offset[-1]) < 0.01 and plant.pf[K.P_RAMP_ON] == 0
    assert plant.helper_ppm == pytest.approx(settled.helper_ppm)


def test_ramp_follows_a_code_change(placeholder):
    plant = Plant(placeholder, seed=1, f_ghz=4.0, mismatch=False, noise=False, power_up=True)
    for _ in range(2000):
        plant.step(outputs(pd_en=0, gate_en=0))
    before = plant.helper_frequency / plant.sf[K.S_HFREQ]
    plant.step(outputs(pd_en=0, gate_en=0, hcode=300))
    assert plant.sf[K.S_HFREQ] * 1e3 == pytest.approx(placeholder.helper_ghz[8, 300])
    assert plant.helper_frequency / plant.sf[K.S_HFREQ] == pytest.approx(before, rel=2e-3)


@pytest.mark.parametrize("change", ["missing", "falling", "unsettled", "short"])
def test_start_up_ramp_must_be_whole(tmp_path, change):
    helper = copy("helper")
    if change == "missing":
        del helper["startup_ppm"]
    elif change == "falling":
        helper["startup_us"] = helper["startup_us"][::-1]
    elif change == "unsettled":
        helper["startup_ppm"][-1] = -80.0
    else:
        helper["startup_ppm"] = helper["startup_ppm"][:-1]
    with pytest.raises(params.ParameterError, match="startup"):
        params.load(write_set(tmp_path, helper=helper))
