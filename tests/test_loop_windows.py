import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop, params  # noqa: E402
from model.controller import Config, Controller  # noqa: E402
from model.plant import Plant  # noqa: E402

QUICK = Config(binary_windows=4, bang_windows=16, powerup_cycles=1024)


@pytest.fixture(scope="module")
def placeholder():
    return params.placeholder()


@pytest.fixture
def counted(monkeypatch):
    """Cycles that measure_windows ran, with the monitor off and on."""
    ran = {"unlocked": 0, "locked": 0}
    original = loop.measure_windows

    def measure(plant, controller, cycles):
        done = original(plant, controller, cycles)
        ran["locked" if controller.locked else "unlocked"] += done
        return done

    monkeypatch.setattr(loop, "measure_windows", measure)
    return ran


def calibrated(plant, controller):
    return loop.calibrated(plant, controller) or loop.halted(plant, controller)


def snapshot(plant, controller):
    return (controller.decisions, controller.history, controller.trims, controller.out, plant.steps,
            plant.time_ns, plant.vctrl, plant.tap_spacing().tolist())


def locked_recalibration(parameters, batch, disturb=None):
    """Start-up, then a requested CAL under the lock flag, with a hook applied part way through it."""
    plant = Plant(parameters, seed=4, f_ghz=4.0)
    controller = Controller(QUICK)
    loop.close(plant, controller, 400_000, until=calibrated, batch=batch)
    assert loop.calibrated(plant, controller)
    plant.request_calibration()
    loop.close(plant, controller, 3_000, batch=batch)
    if disturb is not None:
        disturb(plant)
    loop.close(plant, controller, 60_000, batch=batch)
    return snapshot(plant, controller)


# 80 ps on one stage takes the line out of lock, so the monitor fails inside a measurement
@pytest.mark.parametrize("disturb, after", [(None, "CAL"), (Plant.lose_reference, "LOST"),
                                            (lambda plant: plant.set_stage_extra(5, 80.0), "HARMONIC")],
                         ids=["undisturbed", "reference lost", "lock lost"])
def test_locked_calibration_windows_match_cycle_by_cycle(placeholder, counted, disturb, after):
    batched = locked_recalibration(placeholder, True, disturb)
    assert counted["locked"] > 1_000
    plans = [plan for _, plan in batched[1]]
    assert after in plans[plans.index("LOCKED") + 1:]
    assert batched == locked_recalibration(placeholder, False, disturb)


def test_product_start_up_matches_the_plain_waits(monkeypatch, counted):
    """One 4 GHz start-up on the committed tt set, with and without the windows in numba."""
    parameters = params.load_packed(ROOT / "tests" / "cases" / "model_params_tt.json")
    runs = []
    for stretch in (True, False):
        if not stretch:
            monkeypatch.setattr(loop, "measuring", lambda plant, controller: False)
        plant = Plant(parameters, seed=2, f_ghz=4.0, power_up=True)
        controller = Controller(Config())
        loop.close(plant, controller, 2_000_000, until=calibrated)
        runs.append(snapshot(plant, controller))
    assert counted["unlocked"] > 500_000
    assert loop.calibrated(plant, controller)
    assert runs[0] == runs[1]
