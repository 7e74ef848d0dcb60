import importlib.util
import json
import sys
from pathlib import Path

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
    params = bench.characterise(tmp_path / "run", "tt")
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
