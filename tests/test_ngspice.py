import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngspice  # noqa: E402

needs_kit = pytest.mark.skipif(not ngspice.KIT_CELLS.exists(), reason="kit netlist missing")

CLEAN = """Note: No compatibility mode selected!
Circuit: * probe
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 532
tdelay              =   1.74357e-09
tdelay_late = 3.5e-09
v(xwin.th_lo) = 3.412e-01
analysis done
"""

STEPPING = """Warning: singular matrix:  check node c
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes n.xg2.n_a_p2#t and vdd#branch
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""

ABORT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
doAnalyses: TRAN:  Timestep too small; time = 2.01e-09, timestep = 1.25e-22: trouble with node "ref"

tran simulation(s) aborted
"""

# one line of each kind that voids a run, as ngspice 45 prints it
ERROR_LINES = {
    "Timestep too small": 'TRAN:  Timestep too small; time = 1.1e-08, timestep = 6.25e-24: trouble with node "l8"',
    "simulation(s) aborted": "run simulation(s) aborted",
    "Error": "Error: unknown subckt: x1 a b nosuch",
    "fatal error": "ERROR: fatal error in ngspice, exit(1)",
    "iteration limit reached": "Iteration limit reached",
    "Simulation interrupted due to error": "    Simulation interrupted due to error!",
    "no simulations run": "no simulations run!",
    "could not find a valid modelname": "Could not find a valid modelname for device n_p",
    "can't find model": "warning, can't find model 'nomodel' from line",
    "Undefined parameter": "Undefined parameter [tbad]",
    "Cannot compute substitute": "Cannot compute substitute",
    "vector not available": "Warning from checkvalid: vector zz is not available or has zero length.",
}


def test_clean_log_passes_with_its_values():
    ngspice.check_log(STEPPING + CLEAN, 0, "probe.sp")
    assert ngspice.measured(CLEAN, "tdelay") == 1.74357e-09
    assert ngspice.measured(CLEAN, "tdelay_late") == 3.5e-09
    assert ngspice.measured(CLEAN, "v(xwin.th_lo)") == 0.3412


def test_stepping_warnings_are_not_errors():
    assert ngspice.log_problems(STEPPING) == []


def test_stop_when_is_not_an_error():
    stopped = (" Reference value :  1.84000e-101 : condition met: stop  when v(l8) > 0.588\n"
               "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n")
    ngspice.check_log(STEPPING + stopped + CLEAN, 0, "line.sp")


@pytest.mark.parametrize("cause", sorted(ERROR_LINES))
def test_each_error_line_voids_the_run(cause):
    text = CLEAN.replace("analysis done", ERROR_LINES[cause] + "\nanalysis done")
    assert [c for c, _ in ngspice.log_problems(text)] == [cause]
    with pytest.raises(ngspice.BenchError, match="ngspice reported"):
        ngspice.check_log(text, 0, "probe.sp")


def test_every_listed_cause_has_a_test_line():
    assert {cause for cause, _ in ngspice.ERROR_LINES} == set(ERROR_LINES)


def test_abort_with_exit_1_names_the_cause():
    with pytest.raises(ngspice.BenchError, match="Timestep too small") as caught:
        ngspice.check_log(ABORT, 1, "loop.sp")
    assert "more" in str(caught.value)


def test_exit_1_without_a_cause_fails():
    with pytest.raises(ngspice.BenchError, match="exited 1"):
        ngspice.check_log(CLEAN, 1, "probe.sp")


def test_exit_0_without_the_end_marker_fails():
    text = CLEAN.replace("analysis done\n", "")
    with pytest.raises(ngspice.BenchError, match="did not finish"):
        ngspice.check_log(text, 0, "probe.sp")


def test_failed_measure_with_parentheses():
    text = CLEAN + ("Error: measure  v(x)  when(WHEN) : out of interval\n"
                    " .meas tran v(x) when v(b)=2 rise=1 failed!\n")
    with pytest.raises(ngspice.BenchError, match=r"measure v\(x\) failed"):
        ngspice.check_log(text, 0, "probe.sp")
    with pytest.raises(ngspice.BenchError, match="failed"):
        ngspice.measured(text, "v(x)")


@pytest.mark.parametrize("line", [
    "Error: measure  p(z)  when(WHEN) : out of interval",
    " meas tran p(z) when v(b)=3 rise=1 failed!",
    "p(z)                =   failed",
])
def test_each_form_of_a_failed_measure(line):
    assert ngspice.failed_measure(line) == "p(z)"
    assert ngspice.log_problems(line) == [("measure p(z) failed", line.strip())]


def test_failed_measure_keeps_no_old_value():
    text = CLEAN + "tdelay = failed\n"
    with pytest.raises(ngspice.BenchError, match="failed"):
        ngspice.measured(text, "tdelay")
    assert ngspice.measured(text, "tdelay_late") == 3.5e-09


def test_expected_failed_measure_passes_and_others_do_not():
    text = CLEAN + "Error: measure  t(2)  when(WHEN) : out of interval\n meas tran t(2) when v(b)=3 rise=1 failed!\n"
    ngspice.check_log(text, 0, "search.sp", may_fail=("T(2)",))
    with pytest.raises(ngspice.BenchError, match=r"t\(2\)"):
        ngspice.check_log(text, 0, "search.sp", may_fail=("t(3)",))


def test_missing_or_garbled_measure_fails():
    with pytest.raises(ngspice.BenchError, match="missing"):
        ngspice.measured(CLEAN, "tdel")
    with pytest.raises(ngspice.BenchError, match="missing"):
        ngspice.measured("tdelay = 1.2e-0x9\n", "tdelay")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """A stand-in ngspice on PATH that prints a given log and exits with a given code."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()

    def install(log, code):
        (tmp_path / "canned.log").write_text(log)
        script = bin_folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat {tmp_path / 'canned.log'}\nexit {code}\n")
        script.chmod(script.stat().st_mode | stat.S_IXUSR)
        monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
        deck = tmp_path / "probe.sp"
        deck.write_text("* probe\n.end\n")
        return deck

    return install


def test_run_with_exit_1_abort(fake_ngspice, tmp_path):
    deck = fake_ngspice(ABORT, 1)
    with pytest.raises(ngspice.BenchError, match="Timestep too small"):
        ngspice.run_ngspice(deck, tmp_path)
    assert (tmp_path / "probe.log").read_text() == ABORT


def test_run_with_exit_0_and_no_marker(fake_ngspice, tmp_path):
    deck = fake_ngspice(CLEAN.replace("analysis done\n", ""), 0)
    with pytest.raises(ngspice.BenchError, match="did not finish"):
        ngspice.run_ngspice(deck, tmp_path)


def test_run_clean(fake_ngspice, tmp_path):
    deck = fake_ngspice(STEPPING + CLEAN, 0)
    assert ngspice.measured(ngspice.run_ngspice(deck, tmp_path), "tdelay") == 1.74357e-09


def test_no_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.BenchError, match="not on PATH"):
        ngspice.run_ngspice(tmp_path / "probe.sp", tmp_path)


@needs_kit
def test_kit_cells_found_across_continuations():
    text = "* leaf\n\nx1 vss vdd a\n+ y INVx1_ASAP7_75t_R\nxf vss vdd ck d qn DFFHQNx1_ASAP7_75t_R\n"
    assert ngspice.kit_cells_used(text) == {"INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"}


@needs_kit
def test_kit_cell_devices_renamed():
    text = ngspice._kit_cell_text({"DFFHQNx1_ASAP7_75t_R"})
    devices = [line for line in text.splitlines() if line[:1] in ("N", "M", "m")]
    assert devices and all(line.startswith("NM") for line in devices)
    assert not any(" W=" in line or " w=" in line for line in devices)
    assert ".subckt PM_DFFHQNx1_ASAP7_75t_R%CLK" in text


@needs_kit
def test_unknown_kit_cell_fails():
    with pytest.raises(ngspice.BenchError):
        ngspice._kit_cell_text({"NOSUCHCELL_ASAP7_75t_R"})


@needs_kit
def test_deck_pulls_in_kit_cells_it_instantiates(tmp_path):
    run = ngspice.Run(tmp_path, corner="tt")
    deck = run.deck("probe", "* probe", "xb 0 vdd a b INVxp33_ASAP7_75t_R\nxc 0 vdd b c INVxp67_ASAP7_75t_R\n")
    kit = (tmp_path / "probe_kit.spice").read_text()
    assert ".subckt INVxp33_ASAP7_75t_R" in kit and ".subckt INVxp67_ASAP7_75t_R" in kit
    assert f".include {tmp_path / 'probe_kit.spice'}" in deck.read_text()


@needs_kit
def test_deck_without_kit_cells_adds_no_include(tmp_path):
    run = ngspice.Run(tmp_path, corner="tt")
    deck = run.deck("plain", "* plain", "r1 a 0 {1k*rfac}\n")
    assert "_kit.spice" not in deck.read_text()
    assert not (tmp_path / "plain_kit.spice").exists()
