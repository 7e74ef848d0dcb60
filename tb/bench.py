"""brume_ctrl closed around the phase-domain plant, one plant step a clk_cal cycle, with its twin beside it."""

import json
import os
import sys
from pathlib import Path

import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, Timer
from numba import njit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import kernels as K  # noqa: E402
from model import loop  # noqa: E402
from model import params as model_params  # noqa: E402
from model.controller import FE_IDLE, FE_RISE, Config, Controller  # noqa: E402
from model.plant import Plant, unpack_trims  # noqa: E402

OUTPUTS = (("band", 2), ("trim", 8 * model_params.TRIM_BITS), ("hband", 4), ("hcode", 9), ("sel", 3), ("swap", 1),
           ("window", 1), ("clr", 1), ("pre", 1), ("pd_en", 1), ("gate_en", 1), ("locked", 1),
           ("calibrated", 1), ("lost", 1), ("err", 1), ("trim_railed", 1))
INPUTS = (("beat_a", 1), ("beat_b", 1), ("count", 12), ("ovf", 1), ("lock", 1), ("late", 1),
          ("order", 2), ("vwin_hi", 1), ("vwin_lo", 1), ("refdiv", 1), ("cal_req", 1))

CLOCK_PS = 2000                      # brume_tb's own clock
FEED_ROWS, ROW_WORDS = 32, 32        # brume_tb's feed

# Longest fed wait. The plant's noise is refilled every 1,024 steps, and a
# longer wait would run past the margin it keeps.
FEED_DEPTH = FEED_ROWS * ROW_WORDS

# state encoding of brume_ctrl's sequencer, in declaration order
STATES = ("PRE", "SETTLE", "CHECK", "STEER_FREQ", "STEER_BEAT", "CAL_SET", "CAL_MEASURE",
          "CAL_DECIDE", "CAL_MEAN", "CAL_NEXT", "LOCKED", "TRACK", "LOST", "RETURN", "ERROR", "WAIT")

PARAMETER_SETS = {"placeholder": ROOT / "tests" / "cases" / "model_params_placeholder.json",
                  "tt": ROOT / "tests" / "cases" / "model_params_tt.json"}


class TwinMismatch(AssertionError):
    pass


def layout(fields):
    """(name, shift, mask) of each field, the first field at the top of the bus."""
    shift = sum(width for _, width in fields)
    out = []
    for name, width in fields:
        shift -= width
        out.append((name, shift, (1 << width) - 1))
    return tuple(out)


OUTPUT_LAYOUT = layout(OUTPUTS)
INPUT_LAYOUT = layout(INPUTS)


def unpack(value, fields=OUTPUT_LAYOUT):
    return {name: (value >> shift) & mask for name, shift, mask in fields}


def pack(values, fields=INPUT_LAYOUT):
    return sum((int(values[name]) & mask) << shift for name, shift, mask in fields)


def parameter_set(name):
    """Model parameters from one of the committed sets; a missing or broken file raises."""
    doc = json.loads(PARAMETER_SETS[name].read_text())
    return model_params.build(doc["stage"], doc["helper"], doc["pump"], source=f"{name} set")


def twin_config():
    """The twin's constants for this build, from the runner's environment."""
    return Config(binary_windows=int(os.environ.get("BRUME_M_BINARY", 64)),
                  bang_windows=int(os.environ.get("BRUME_M_FINE", 128)),
                  bang_passes=int(os.environ.get("BRUME_BANG_PASSES", 8)),
                  powerup_cycles=int(os.environ.get("BRUME_POWERUP_CYCLES", 1 << 16)))


# brume_ctrl's input bus from the plant's integer state, as Plant.read_inputs and pack() give it.
# Each row: column of the state, right shift, mask, place on the bus. cal_req stays 0 in a wait.
INPUT_BITS = np.array([
    (K.I_A2, 0, 1, 22), (K.I_B2, 0, 1, 21), (K.I_COUNT, 0, 0xFFF, 9), (K.I_OVF, 0, 1, 8),
    (K.I_LOCK, 0, 1, 7), (K.I_LATE, 0, 1, 6), (K.I_ORDER1, 0, 1, 5), (K.I_ORDER0, 0, 1, 4),
    (K.I_VWIN_HI, 0, 1, 3), (K.I_VWIN_LO, 0, 1, 2), (K.I_REF_EDGES, 5, 1, 1)], dtype=np.int64)


@njit
def pack_row(si, bits):
    word = 0
    for column, right, mask, place in bits:
        word |= ((si[column] >> right) & mask) << place
    return word


@njit
def feed_wait(pf, table, ratio, sf, si, ctl, noise, trace, fe, depth, sampler, cycles, idle_limit, bits, words):
    """model.loop's wait one cycle at a time, keeping brume_ctrl's input bus after each cycle in words."""
    for cycle in range(cycles):
        loop.run_request(pf, table, ratio, sf, si, ctl, noise, trace, fe, depth, sampler, 1, idle_limit)
        words[cycle] = pack_row(si, bits)
        if (sampler >= 0 and fe[FE_RISE + sampler] != 0) or fe[FE_IDLE] >= idle_limit:
            return cycle + 1
    return cycles


def check_last_word(words, inputs):
    """The last fed word must be the bus that pack() makes of the plant's inputs after the wait."""
    if words[-1] != pack(inputs):
        raise RuntimeError(f"fed word {words[-1]:#x} is not the plant's inputs {pack(inputs):#x}")


def decision(state, out):
    return (state, out["band"], out["hband"], out["hcode"], tuple(unpack_trims(out["trim"])), out["locked"],
            out["calibrated"], out["lost"], out["err"], out["trim_railed"])


class Bench:
    def __init__(self, dut, seed, f_ghz=4.0, sync_delay=False, params="placeholder", helper=None, **plant_options):
        self.dut = dut
        self.seed, self.f_ghz, self.params_name = seed, f_ghz, params
        self.params = parameter_set(params)
        if helper is not None:
            self.params = helper(self.params)
        self.plant = Plant(self.params, seed, f_ghz=f_ghz, **plant_options)
        self.plant_options = plant_options
        self.twin = Controller(twin_config())
        self.rng = np.random.default_rng(seed + 1000)
        self.sync_delay = sync_delay
        self.raw_beats = (0, 0)
        self.force = {}
        self.out = None
        self.cycle = 0
        self.decisions = []
        self.words = np.zeros(FEED_DEPTH, dtype=np.int64)
        self.queued = 0
        self.rows = [dut.feed[row] for row in range(FEED_ROWS)]

    async def reset(self):
        dut = self.dut
        dut.plant_in.value = 0
        dut.rst_n.value = 0
        # the feed's count carries on from the case before in the same simulator
        self.queued = dut.queued.value.to_unsigned()
        await ClockCycles(dut.clk_cal, 4)
        await FallingEdge(dut.clk_cal)
        dut.rst_n.value = 1
        self.out = unpack(dut.plant_out.value.to_unsigned())
        self._log(self.state)

    def _log(self, state):
        entry = decision(state, self.out)
        if not self.decisions or self.decisions[-1][1:] != entry:
            self.decisions.append((self.cycle,) + entry)

    def _compare(self, state):
        twin = self.twin
        if self.out != twin.out or state != twin.state:
            differ = {name: (self.out[name], twin.out[name]) for name in self.out if self.out[name] != twin.out[name]}
            raise TwinMismatch(f"cycle {self.cycle}: RTL in {state}, twin in {twin.state}; "
                               f"outputs that differ (RTL, twin): {differ}")

    async def run(self, cycles, until=None, batch=True):
        """Step up to `cycles` cycles; return the cycles run when until(bench) held, else None.

        Where the twin offers a wait, the plant runs it ahead in numba and
        brume_tb plays its inputs, so until() must then read the outputs
        alone, and it may be called twice on the same outputs. An until()
        that reads the plant needs batch=False.
        """
        dut = self.dut
        falling = FallingEdge(dut.clk_cal)
        source, sink, state = dut.plant_out, dut.plant_in, dut.ctrl.state
        last = None
        count = 0
        while count < cycles:
            await falling
            raw, code = source.value.to_unsigned(), state.value.to_unsigned()
            now = STATES[code]
            if (raw, code) != last:
                last = (raw, code)
                self.out = unpack(raw)
                self._log(now)
            self._compare(now)
            # outputs hold through a wait, so an until() false now stays false to its end
            if batch and self._batchable() and not (until is not None and until(self)):
                count += await self._play_wait(cycles - count)
            else:
                inputs = self.plant.step(self.out)
                if self.sync_delay:
                    # each beat edge reaches the synchroniser one cycle late half the time
                    a, b = inputs["beat_a"], inputs["beat_b"]
                    late_a, late_b = self.rng.random(2) < 0.5
                    inputs["beat_a"] = self.raw_beats[0] if late_a else a
                    inputs["beat_b"] = self.raw_beats[1] if late_b else b
                    self.raw_beats = (a, b)
                inputs.update(self.force)
                sink.value = pack(inputs)
                self.twin.step(inputs)
                self.cycle += 1
                count += 1
            if until is not None and until(self):
                return count
        return None

    def _batchable(self):
        twin = self.twin
        return (twin.request is not None and twin.monitor is None and not self.plant.cal_req
                and not self.force and not self.sync_delay)

    async def _play_wait(self, most):
        """Run the twin's wait as model.loop does, with brume_tb playing the plant's inputs to the RTL.

        The first word goes on plant_in at once and the rest into the feed.
        brume_tb flags any change of the outputs or the state before the last
        word, which is where the twin's held outputs would differ from the
        RTL's. Returns just before the falling edge that follows the last word.
        """
        plant, twin, dut = self.plant, self.twin, self.dut
        _, sampler, left = twin.request
        plant.apply(self.out)
        plant.refill()
        idle_limit = twin.cfg.refdiv_idle if twin.state != "LOST" else 1 << 62
        done = feed_wait(plant.pf, plant.table, plant.ratio, plant.sf, plant.si, plant.ctl, plant.noise,
                         plant.trace, twin.fe, twin.cfg.debounce, sampler, min(left, FEED_DEPTH, most),
                         idle_limit, INPUT_BITS, self.words)
        plant.steps += done
        words = self.words[:done].tolist()
        inputs = plant.read_inputs()
        check_last_word(words, inputs)

        dut.plant_in.value = words[0]
        if done > 1:
            rows = {}
            for index, word in enumerate(words[1:], self.queued):
                row = index // ROW_WORDS % FEED_ROWS
                rows[row] = rows.get(row, 0) | word << (23 * (index % ROW_WORDS))
            for row, value in rows.items():
                self.rows[row].value = value
            start = self.queued
            self.queued += done - 1
            dut.queued.value = self.queued
            # wake after the rising edge of the last word, before its falling edge
            await Timer(CLOCK_PS * done - CLOCK_PS // 4, "ps")
            if dut.moved.value:
                at = self.cycle + dut.moved_at.value.to_unsigned() - start
                raise TwinMismatch(f"near cycle {at}: the RTL moved while the twin waited in {twin.state}")
        twin.resume(done, inputs)
        self.cycle += done
        return done

    async def expect(self, cycles, until, what, batch=True):
        ran = await self.run(cycles, until, batch)
        assert ran is not None, f"{what} not reached in {cycles} cycles (state {self.state})"
        return ran

    def replay_twin(self):
        """The twin alone on a fresh plant with the same seed, through model.loop with its batched waits.

        Only for cases that touch no plant hook, so the plant runs the same.
        Its decision log must equal the RTL's up to the cycle reached.
        """
        plant = Plant(self.params, self.seed, f_ghz=self.f_ghz, **self.plant_options)
        twin = Controller(twin_config())
        loop.close(plant, twin, self.cycle)
        rtl = [entry for entry in self.decisions if entry[0] < self.cycle]
        alone = [entry for entry in twin.decisions if entry[0] < self.cycle]
        for index, (ours, theirs) in enumerate(zip(rtl, alone)):
            if ours != theirs:
                raise TwinMismatch(f"decision {index}: RTL {ours}, twin alone {theirs}")
        if len(rtl) != len(alone):
            raise TwinMismatch(f"{len(rtl)} RTL decisions against {len(alone)} from the twin alone")
        return len(rtl)

    @property
    def state(self):
        return STATES[self.dut.ctrl.state.value.to_unsigned()]

    @property
    def trims(self):
        return unpack_trims(self.out["trim"])

    def spacing_errors(self):
        """Far-tap spacing error of each phase in ps, from the plant."""
        return self.plant.tap_spacing() - 1e3 / self.plant.f_ghz / 8


def calibrated(bench):
    return bench.out["calibrated"] == 1 and bench.out["locked"] == 1


def halted(bench):
    return bench.out["err"] == 1
