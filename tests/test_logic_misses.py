"""The logic bench's list of known misses."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402


def test_lines_give_simulator_case_and_reason(tmp_path):
    path = tmp_path / "misses"
    path.write_text("# header\n\nicarus case_a the reason, in words\nverilator case_b another\n")
    assert logic.listed_misses(path) == {("icarus", "case_a"): "the reason, in words",
                                         ("verilator", "case_b"): "another"}


def test_a_line_without_reason_fails(tmp_path):
    path = tmp_path / "misses"
    path.write_text("icarus case_a\n")
    with pytest.raises(ValueError):
        logic.listed_misses(path)


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic.listed_misses(tmp_path / "absent")


def test_the_project_list_reads():
    for (simulator, case), reason in logic.listed_misses().items():
        assert simulator in ("icarus", "verilator") and case and reason
