"""The logic bench's fed waits: input words and the plant run ahead of the RTL."""

import copy
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import bench  # noqa: E402

from model import kernels as K  # noqa: E402
from model import loop  # noqa: E402
from model.controller import Config, Controller  # noqa: E402
from model.plant import Plant  # noqa: E402


def word_of(**values):
    state = np.zeros(K.I_SIZE, dtype=np.int64)
    for index, value in values.items():
        state[getattr(K, index)] = value
    return bench.pack_row(state, bench.INPUT_BITS)


@pytest.mark.parametrize("field, value, word", [
    ("I_A2", 1, 1 << 22),
    ("I_B2", 1, 1 << 21),
    ("I_COUNT", 0xABC, 0xABC << 9),
    ("I_OVF", 1, 1 << 8),
    ("I_LOCK", 1, 1 << 7),
    ("I_LATE", 1, 1 << 6),
    ("I_ORDER1", 1, 1 << 5),
    ("I_ORDER0", 1, 1 << 4),
    ("I_VWIN_HI", 1, 1 << 3),
    ("I_VWIN_LO", 1, 1 << 2),
    ("I_REF_EDGES", 32, 1 << 1),
    ("I_REF_EDGES", 31, 0),
])
def test_each_field_lands_on_its_own_bits(field, value, word):
    assert word_of(**{field: value}) == word


def test_words_match_the_plant_cycle_by_cycle():
    plant = Plant(bench.parameter_set("placeholder"), seed=3)
    # no power-up wait, so that the helper's beats reach the bus within the run
    twin = Controller(Config(binary_windows=4, bang_windows=16, powerup_cycles=2))
    words, expected = [], []
    for _ in range(600):
        inputs = plant.step(twin.out)
        twin.step(inputs)
        words.append(bench.pack_row(plant.si, bench.INPUT_BITS))
        expected.append(bench.pack(inputs))
    assert words == expected
    # the run holds both polarities of the beats and refdiv, so the match is not trivial
    assert len(set(expected)) > 10


def waiting_twin():
    """A placeholder start-up run to its first offered wait outside the monitor."""
    plant = Plant(bench.parameter_set("placeholder"), seed=5)
    twin = Controller(Config(binary_windows=4, bang_windows=16))
    for _ in range(200_000):
        if twin.request is not None and twin.monitor is None and twin.request[2] > 20:
            return plant, twin
        twin.step(plant.step(twin.out))
    raise AssertionError("no wait offered")


def test_feed_wait_runs_the_plant_as_model_loop_does():
    plant, twin = waiting_twin()
    other_plant, other_twin = copy.deepcopy(plant), copy.deepcopy(twin)
    _, sampler, left = twin.request
    words = np.zeros(bench.FEED_DEPTH, dtype=np.int64)
    for p in (plant, other_plant):
        p.apply(twin.out)
        p.refill()
    args = (twin.cfg.debounce, sampler, min(left, bench.FEED_DEPTH), twin.cfg.refdiv_idle)
    done = bench.feed_wait(plant.pf, plant.table, plant.ratio, plant.sf, plant.si, plant.ctl, plant.noise,
                           plant.trace, twin.fe, *args, bench.INPUT_BITS, words)
    alone = loop.run_request(other_plant.pf, other_plant.table, other_plant.ratio, other_plant.sf,
                             other_plant.si, other_plant.ctl, other_plant.noise, other_plant.trace,
                             other_twin.fe, *args)
    assert done == alone > 1
    assert np.array_equal(plant.si, other_plant.si) and np.array_equal(plant.sf, other_plant.sf)
    assert np.array_equal(twin.fe, other_twin.fe)
    bench.check_last_word(words[:done].tolist(), plant.read_inputs())
    assert not words[done:].any()


def test_a_last_word_off_the_plant_fails():
    plant = Plant(bench.parameter_set("placeholder"), seed=3)
    inputs = plant.step(Controller(Config()).out)
    word = bench.pack(inputs)
    bench.check_last_word([0, word], inputs)
    for wrong in (word ^ 1 << 1, word ^ 1 << 22, word >> 1):
        with pytest.raises(RuntimeError):
            bench.check_last_word([word, wrong], inputs)


def test_fed_waits_come_in_the_chunks_model_loop_runs():
    # the plant's noise stays the same only while both cut long waits alike
    assert bench.FEED_DEPTH == loop.WAIT_CHUNK
