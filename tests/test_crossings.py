import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402


def test_crossings_pair_each_process_with_the_other_end():
    table = crossings.conditions()
    assert table["ss_cold"] == ("ss", {"temp": -40})
    assert table["ff_hot_low"] == ("ff", {"temp": 125, "vdd": 0.665})
    assert table["ss_fast_rc"] == ("ss", {"rfac": 0.8, "cfac": 0.8})
    assert table["ff_slow_rc"] == ("ff", {"rfac": 1.2, "cfac": 1.2})


def test_check_bounds_both_ways():
    window = crossings.Check("dcd_ps", -25, 25, "min_pulse")
    assert window.holds(-25) and window.holds(24.9)
    assert not window.holds(25.1) and not window.holds(-25.1)
    floor = crossings.Check("min_pulse_pct", 40, None, "min_pulse")
    assert floor.holds(40.4) and not floor.holds(39.9)
    assert crossings.Check("count_error", 0, 0, "x").shown() == "= 0"
    assert crossings.Check("sigma", None, 0.1, "x").shown() == "≤ 0.1"


def fake_block(tmp_path, text, code, checks, shown=()):
    script = tmp_path / "bench.py"
    script.write_text(f"import sys\nprint({text!r})\nsys.exit({code})\n")
    return crossings.Block([sys.executable, str(script)], checks, list(shown))


def test_run_reads_figures_and_misses(tmp_path):
    block = fake_block(tmp_path, "min_pulse_pct = 38.5\ntck_q_rise_ps = 22.5", 0,
                       [crossings.Check("min_pulse_pct", 40, None, "min_pulse")], ["tck_q_rise_ps"])
    outcome = crossings.run_one(block, "ss", {"temp": -40})
    assert outcome["worked"] and outcome["figures"]["tck_q_rise_ps"] == 22.5
    assert outcome["misses"] == ["min_pulse_pct 38.5 (min_pulse)"]
    assert outcome["command"].endswith("--corner ss --at temp=-40")


def test_failed_bench_or_missing_figure_did_not_work(tmp_path):
    check = [crossings.Check("min_pulse_pct", 40, None, "min_pulse")]
    failed = crossings.run_one(fake_block(tmp_path, "min_pulse_pct = 45", 1, check), "ff", {})
    assert not failed["worked"]
    missing = crossings.run_one(fake_block(tmp_path, "other = 1", 0, check), "ff", {})
    assert not missing["worked"] and "min_pulse_pct" in missing["reason"]
    garbled = crossings.run_one(fake_block(tmp_path, "min_pulse_pct = 4x5", 0, check), "ff", {})
    assert not garbled["worked"]


def test_doc_reads_back_as_its_record(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "DOC", tmp_path / "crossings.md")
    worked = {"cpu_s": 3.5, "date": "2026-12-20", "worked": True, "misses": [],
              "figures": {"dcd_ps": 0.176, "delay_tap4_rise_ps": 40.09, "slew_tap4_rise_ps": 29.21, "power_uw": 293.2}}
    missed = {"cpu_s": 25.6, "date": "2026-12-20", "worked": True,
              "misses": ["step_0_1_na -512.561 (current rises with the code)"],
              "figures": {"step_0_1_na": -512.6, "step_63_64_na": 12.43, "i_code0_ua": 104.4, "i_code511_ua": 114.4}}
    broken = {"cpu_s": 22.0, "date": "2026-12-21", "worked": False, "figures": {},
              "reason": "bench error: counter.sp: ngspice reported 'Timestep too small'. See the log"}
    record = {"spine": {"tt": worked}, "hdac": {"ss_cold": missed}, "counter": {"ff_slow_rc": broken}}
    crossings.write_doc(record)
    back = crossings.recorded_in_doc(crossings.DOC.read_text())
    dates = "2026-12-20, 2026-12-21"
    assert back == {name: {c: {**o, "date": dates} for c, o in by.items()} for name, by in record.items()}


def test_doc_without_results_fails():
    with pytest.raises(ValueError):
        crossings.recorded_in_doc("# Corner crossings\n\nnothing here\n")
    with pytest.raises(ValueError):
        crossings.recorded_in_doc("Generated from its runs of 2026-12-20. Edit\n\n## Results\n\n"
                                  "| spine | tt | meets its checks | 3.5 |\n")
