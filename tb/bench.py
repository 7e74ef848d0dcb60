"""brume_ctrl closed around the phase-domain plant, one plant step a clk_cal cycle, with its twin beside it."""

import json
import os
import sys
from pathlib import Path

import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from model import params as model_params  # noqa: E402
from model.controller import Config, Controller  # noqa: E402
from model.plant import Plant, unpack_trims  # noqa: E402

OUTPUTS = (("band", 2), ("trim", 40), ("hband", 4), ("hcode", 9), ("sel", 3), ("swap", 1),
           ("window", 1), ("clr", 1), ("pre", 1), ("pd_en", 1), ("gate_en", 1), ("locked", 1),
           ("calibrated", 1), ("lost", 1), ("err", 1), ("trim_railed", 1))
INPUTS = (("beat_a", 1), ("beat_b", 1), ("count", 12), ("ovf", 1), ("lock", 1), ("late", 1),
          ("order", 2), ("vwin_hi", 1), ("vwin_lo", 1), ("refdiv", 1), ("cal_req", 1))

CLOCK_NS = 2

# state encoding of brume_ctrl's sequencer, in declaration order
STATES = ("PRE", "SETTLE", "CHECK", "STEER_FREQ", "STEER_BEAT", "CAL_SET", "CAL_MEASURE",
          "CAL_DECIDE", "CAL_MEAN", "CAL_NEXT", "LOCKED", "TRACK", "LOST", "RETURN", "ERROR")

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
                  bang_passes=int(os.environ.get("BRUME_PASS_LIMIT", 8)))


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

    async def reset(self):
        dut = self.dut
        dut.plant_in.value = 0
        dut.rst_n.value = 0
        Clock(dut.clk_cal, CLOCK_NS, unit="ns").start()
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

    async def run(self, cycles, until=None):
        """Step up to `cycles` cycles; return the cycles run when until(bench) held, else None."""
        dut = self.dut
        falling = FallingEdge(dut.clk_cal)
        source, sink, state = dut.plant_out, dut.plant_in, dut.ctrl.state
        for count in range(1, cycles + 1):
            await falling
            self.out = unpack(source.value.to_unsigned())
            now = STATES[state.value.to_unsigned()]
            self._compare(now)
            self._log(now)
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
            if until is not None and until(self):
                return count
        return None

    async def expect(self, cycles, until, what):
        ran = await self.run(cycles, until)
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
