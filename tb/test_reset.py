"""Every output of brume_ctrl must be known after reset, with the inputs left floating."""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.params import TRIM_BITS, TRIM_MID  # noqa: E402

OUTPUTS = ("band", "trim", "hband", "hcode", "sel", "swap", "window", "clr", "pre", "pd_en", "gate_en",
           "locked", "calibrated", "lost", "err", "trim_railed")
RESET_VALUES = {"band": 0, "trim": sum(TRIM_MID << (TRIM_BITS * k) for k in range(8)), "hband": 8, "hcode": 256,
                "window": 0, "pre": 1, "pd_en": 0, "gate_en": 0, "locked": 0, "calibrated": 0, "lost": 0,
                "err": 0, "trim_railed": 0}


def unknown_ports(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


@cocotb.test()
async def outputs_known_after_reset(dut):
    # inputs stay x or z on purpose: reset alone must set every output
    dut.rst_n.value = 0
    await Timer(5, "ns")
    during = unknown_ports(dut)

    Clock(dut.clk_cal, 2, unit="ns").start()
    await ClockCycles(dut.clk_cal, 4)
    clocked = unknown_ports(dut)

    unknown = sorted(set(during) | set(clocked))
    with open(os.environ["RESET_REPORT"], "w") as report:
        json.dump({"unknown_outputs": len(unknown), "ports": unknown}, report)
    assert not unknown, f"unknown after reset: {unknown}"

    for name, value in RESET_VALUES.items():
        got = int(getattr(dut, name).value)
        assert got == value, f"{name} is {got:#x} in reset, not {value:#x}"
