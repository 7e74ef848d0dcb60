"""brume_ctrl closed around the phase-domain plant, one plant step a clk_cal cycle."""

import sys
from pathlib import Path

import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import params as model_params  # noqa: E402
from model.plant import Plant, unpack_trims  # noqa: E402

OUTPUTS = (("band", 2), ("trim", 40), ("hband", 4), ("hcode", 9), ("sel", 3), ("swap", 1),
           ("window", 1), ("clr", 1), ("pre", 1), ("pd_en", 1), ("gate_en", 1), ("locked", 1),
           ("calibrated", 1), ("lost", 1), ("err", 1))
INPUTS = (("beat_a", 1), ("beat_b", 1), ("count", 12), ("ovf", 1), ("lock", 1), ("late", 1),
          ("order", 2), ("vwin_hi", 1), ("vwin_lo", 1), ("refdiv", 1), ("cal_req", 1))

CLOCK_NS = 2

# state encoding of brume_ctrl's sequencer, in declaration order
STATES = ("PRE", "SETTLE", "CHECK", "STEER_FREQ", "STEER_BEAT", "CAL_SET", "CAL_MEASURE",
          "CAL_DECIDE", "CAL_MEAN", "CAL_NEXT", "LOCKED", "TRACK", "LOST", "RETURN", "ERROR")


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


class Bench:
    def __init__(self, dut, seed, f_ghz=4.0, sync_delay=False, **plant_options):
        self.dut = dut
        self.plant = Plant(model_params.placeholder(), seed, f_ghz=f_ghz, **plant_options)
        self.rng = np.random.default_rng(seed + 1000)
        self.sync_delay = sync_delay
        self.raw_beats = (0, 0)
        self.force = {}
        self.out = None
        self.cycle = 0

    async def reset(self):
        dut = self.dut
        dut.plant_in.value = 0
        dut.rst_n.value = 0
        Clock(dut.clk_cal, CLOCK_NS, unit="ns").start()
        await ClockCycles(dut.clk_cal, 4)
        await FallingEdge(dut.clk_cal)
        dut.rst_n.value = 1
        self.out = unpack(dut.plant_out.value.to_unsigned())

    async def run(self, cycles, until=None):
        """Step up to `cycles` cycles; return the cycles run when until(bench) held, else None."""
        dut = self.dut
        falling = FallingEdge(dut.clk_cal)
        source, sink = dut.plant_out, dut.plant_in
        for count in range(1, cycles + 1):
            await falling
            self.out = unpack(source.value.to_unsigned())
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
            self.cycle += 1
            if until is not None and until(self):
                return count
        return None

    async def expect(self, cycles, until, what):
        ran = await self.run(cycles, until)
        assert ran is not None, f"{what} not reached in {cycles} cycles (state {self.state})"
        return ran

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

