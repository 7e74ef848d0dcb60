import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from ngspice import BenchError  # noqa: E402

# a stand-in for ngspice -p: echoes, answers run with the line given, and quits
FAKE = """#!/usr/bin/env python3
import sys
count = 0
for line in sys.stdin:
    count += 1
    command = line.strip()
    print(f"ngspice {count} -> {command}", flush=True)
    if command.startswith("echo "):
        print(command[5:].strip('"'), flush=True)
    elif command == "run":
        print(RUN_LINE, flush=True)
    elif command == "die":
        sys.exit(3)
    elif command == "quit":
        sys.exit(0)
"""


class Folder:
    def __init__(self, path):
        self.folder = path


def fake_ngspice(tmp_path, monkeypatch, run_line):
    binary = tmp_path / "bin"
    binary.mkdir(parents=True)
    script = binary / "ngspice"
    script.write_text(FAKE.replace("RUN_LINE", repr(run_line)))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "loop.sp"
    deck.write_text("* deck\n.end\n")
    return loop.Session(Folder(tmp_path), deck)


def test_session_runs_commands_and_keeps_a_clean_log(tmp_path, monkeypatch):
    session = fake_ngspice(tmp_path, monkeypatch, "run simulation interrupted")
    session.send("run")
    session.send('echo "analysis done"')
    session.close()
    log = (tmp_path / "loop.log").read_text()
    assert "analysis done" in log
    assert "ngspice 1 ->" not in log


def test_session_fails_on_an_error_line(tmp_path, monkeypatch):
    session = fake_ngspice(tmp_path, monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 1e-10")
    with pytest.raises(BenchError, match="Timestep too small"):
        session.send("run")


def test_session_fails_when_ngspice_ends_early_or_never_finishes(tmp_path, monkeypatch):
    session = fake_ngspice(tmp_path, monkeypatch, "run simulation interrupted")
    with pytest.raises(BenchError, match="ended before"):
        session.send("die")
    session = fake_ngspice(tmp_path / "second", monkeypatch, "run simulation interrupted")
    session.send("run")
    with pytest.raises(BenchError, match="did not finish"):
        session.close()
