import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PLACEHOLDER = json.loads((ROOT / "tests" / "cases" / "model_params_placeholder.json").read_text())


def fake_characterisers(root, broken=None, how="exit"):
    """Scripts that copy the placeholder's sections, one of them broken."""
    (root / "benches").mkdir()
    for script, produced in bench.CHARACTERISERS:
        if script == broken and how == "missing":
            continue
        name = produced.removesuffix(".json")
        body = ("import json, sys\n"
                "out = sys.argv[sys.argv.index('--out') + 1]\n"
                f"doc = {PLACEHOLDER[name]!r}\n")
        if script == broken and how == "exit":
            body += "sys.exit(3)\n"
        elif script != broken or how != "silent":
            body += f"json.dump(doc, open(out + '/{produced}', 'w'))\n"
        (root / "benches" / script).write_text(body)


def test_characterised_set_loads(tmp_path, monkeypatch):
    fake_characterisers(tmp_path)
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    params, spent = bench.characterise(tmp_path / "run", "tt")
    assert set(spent) == {"char_stage", "char_helper", "char_pump"} and min(spent.values()) >= 0
    assert params.source.startswith("characterised") and params.corner == "tt"


@pytest.mark.parametrize("how", ["missing", "exit", "silent"])
def test_broken_characteriser_fails_the_bench(tmp_path, monkeypatch, how):
    fake_characterisers(tmp_path, broken="char_helper.py", how=how)
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError, match="char_helper"):
        bench.characterise(tmp_path / "run", "tt")


def test_stale_output_is_not_reused(tmp_path, monkeypatch):
    # a pump.json left from an earlier run must not stand in for a silent characteriser
    fake_characterisers(tmp_path, broken="char_pump.py", how="silent")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    (run / "pump.json").write_text(json.dumps(PLACEHOLDER["pump"]))
    with pytest.raises(bench.BenchError, match="char_pump"):
        bench.characterise(run, "tt")


def test_what_if_reads_constants():
    assert bench.what_if(["binary_windows=32", "binary_steps=8,4,2,1,1"]) == {
        "binary_windows": 32, "binary_steps": (8, 4, 2, 1, 1)}
    with pytest.raises(bench.BenchError, match="no constant"):
        bench.what_if(["binary_window=32"])


class FakePlant:
    def __init__(self, seed, f_ghz, error_ps):
        self.seed, self.f_ghz, self.error_ps = seed, f_ghz, error_ps
        self.time_ns = 1e6 * seed / 10
        self.vctrl = 0.4

    def tap_spacing(self):
        spacing = np.full(8, 1e3 / self.f_ghz / 8)
        spacing[self.seed % 8] += self.error_ps
        return spacing


class FakeController:
    def __init__(self, done):
        self.out = {"band": 1, "err": 0 if done else 1, "locked": int(done), "trim_railed": 0}
        self.trims = [16] * 8
        self.state = self.rtl_state = "LOCKED" if done else "CAL_MEASURE"
        self.plan_state = "LOCKED" if done else "CAL"
        self.cal_pending = 0


class FakeParams:
    def loop_gain(self, band, f_ghz):
        return None, 80.0


def fake_bench(monkeypatch, failing, flag_ns=lambda plant: 30.0 + plant.seed,
               relock_us=lambda plant: 1.0 + 0.01 * plant.seed, sweep=(), after_relock=None):
    """The bench's run() around fake start-ups; seeds in failing end in err with a 0.9 ps spacing error.

    after_relock(plant, controller) stands for the CAL that a relock may request.
    """
    def start(params, seed, f_ghz, config):
        done = seed not in failing
        return FakePlant(seed, f_ghz, 0.1 + 0.01 * seed if done else 0.9), FakeController(done), done

    monkeypatch.setattr(bench, "start", start)
    monkeypatch.setattr(bench, "loss_and_return", lambda plant, controller: (flag_ns(plant), relock_us(plant)))
    monkeypatch.setattr(bench, "new_frequency_return", lambda plant, controller: 4.0)
    monkeypatch.setattr(bench, "band_sweep", lambda params, config: (list(sweep), []))
    monkeypatch.setattr(bench.loop, "phase_step_response", lambda *args: (None, 2.5, 1.0))

    def close(plant, controller, cycles, until=None, batch=True):
        if after_relock is not None:
            after_relock(plant, controller)
        return 0

    monkeypatch.setattr(bench.loop, "close", close)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_failed_seeds_give_no_row_values(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, failing={3, 17})
    bench.run(FakeParams(), tmp_path, bench.Config())
    captured = capsys.readouterr()
    found = figures(captured.out)
    assert found["calibrated_seeds"] == 36
    for row in ("spacing_error_ps", "cal_time_ms", "refloss_flag_ns", "relock_us"):
        assert row not in found
        assert f"no value for {row}" in captured.err

    # the seeds that did calibrate are still summed up under their own names
    assert found["spacing_error_calibrated_ps"] == pytest.approx(0.3)
    assert found["cal_time_calibrated_ms"] == pytest.approx(2.0)
    listed = (tmp_path / "model_failures.txt").read_text().splitlines()
    assert [line.split(":")[0] for line in listed] == [
        "seed 3 at 4.0 GHz", "seed 17 at 4.0 GHz", "seed 3 at 3.2 GHz", "seed 17 at 3.2 GHz"]
    assert "seed 17 at 3.2 GHz" in captured.err


def test_every_seed_calibrated_gives_every_row(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, failing=set())
    bench.run(FakeParams(), tmp_path, bench.Config())
    found = figures(capsys.readouterr().out)
    assert found["calibrated_seeds"] == 40
    assert found["cal_time_ms"] == pytest.approx(2.0)
    assert found["spacing_error_ps"] == pytest.approx(0.3)
    assert found["spacing_worst_seed"] == 20
    assert found["refloss_flag_ns"] == pytest.approx(50.0)
    assert found["relock_us"] == pytest.approx(1.2)
    assert found["relock_spacing_error_ps"] == pytest.approx(0.3)
    assert found["relock_recalibrations"] == 0
    assert (tmp_path / "model_failures.txt").read_text() == ""


def widen_after_relock(seed, ps):
    def after(plant, controller):
        if plant.seed == seed:
            plant.error_ps = ps
    return after


@pytest.mark.parametrize("seed, ps", [(1, 1.7), (20, -1.7)])
def test_relock_spacing_is_the_worst_after_every_relock(tmp_path, monkeypatch, capsys, seed, ps):
    fake_bench(monkeypatch, failing=set(), after_relock=widen_after_relock(seed, ps))
    bench.run(FakeParams(), tmp_path, bench.Config())
    found = figures(capsys.readouterr().out)
    assert found["relock_spacing_error_ps"] == pytest.approx(1.7)
    assert found["spacing_error_ps"] == pytest.approx(0.3)
    rows = (tmp_path / "model_seeds.txt").read_text().splitlines()
    assert rows[0].split()[-1] == "relock_spacing_error_ps"
    assert rows[seed].split()[-1] == "1.700"


def test_a_cal_that_never_ends_after_a_relock_leaves_the_figure_out(tmp_path, monkeypatch, capsys):
    def stuck(plant, controller):
        if plant.seed == 4:
            controller.state = "CAL_MEASURE"
    fake_bench(monkeypatch, failing=set(), after_relock=stuck)
    bench.run(FakeParams(), tmp_path, bench.Config())
    captured = capsys.readouterr()
    found = figures(captured.out)
    assert "relock_spacing_error_ps" not in found and found["loss_failures"] == 2
    assert "no value for relock_spacing_error_ps" in captured.err


def test_worst_is_taken_in_either_order(tmp_path, monkeypatch, capsys):
    # the same figures falling with the seed: the worst is seed 1's, at either frequency
    fake_bench(monkeypatch, failing=set(), flag_ns=lambda plant: 60.0 - plant.seed,
               relock_us=lambda plant: 1.5 - 0.01 * plant.seed - 0.1 * (plant.f_ghz < 4))
    bench.run(FakeParams(), tmp_path, bench.Config())
    found = figures(capsys.readouterr().out)
    assert found["refloss_flag_ns"] == pytest.approx(59.0)
    assert found["relock_us"] == pytest.approx(1.49)


def test_seeds_at_3g2_count_for_refloss_and_relock(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, failing=set(), relock_us=lambda plant: 3.0 if plant.f_ghz < 4 else 1.0)
    bench.run(FakeParams(), tmp_path, bench.Config())
    assert figures(capsys.readouterr().out)["relock_us"] == pytest.approx(3.0)


def test_missing_relock_leaves_the_figure_out(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, failing=set(), relock_us=lambda plant: None if plant.seed == 5 else 1.3)
    bench.run(FakeParams(), tmp_path, bench.Config())
    captured = capsys.readouterr()
    found = figures(captured.out)
    assert found["loss_failures"] == 2 and "relock_us" not in found
    assert found["refloss_flag_ns"] == pytest.approx(50.0)
    assert "no value for relock_us" in captured.err


def test_band_sweep_failures_are_counted_and_listed(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, failing=set(), sweep=["band sweep at 3380 MHz: err in STEER"])
    bench.run(FakeParams(), tmp_path, bench.Config())
    captured = capsys.readouterr()
    assert figures(captured.out)["band_sweep_failures"] == 1
    assert "3380 MHz" in captured.err
    assert "3380 MHz" in (tmp_path / "model_failures.txt").read_text()


def test_band_sweep_reaches_cal_on_the_placeholder():
    placeholder = bench.parameters.placeholder()
    failures, _ = bench.band_sweep(placeholder, bench.Config(), frequencies=[3200, 4000])
    assert failures == []


def test_band_sweep_lists_a_frequency_no_band_reaches():
    # 2 GHz needs 62.5 ps a stage, beyond every band, so HARMONIC ends in err
    placeholder = bench.parameters.placeholder()
    failures, _ = bench.band_sweep(placeholder, bench.Config(), frequencies=[2000])
    assert len(failures) == 1 and failures[0].startswith("band sweep at 2000 MHz: err")
