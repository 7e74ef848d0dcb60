# sampler: SR latch state loaded the StrongARM outputs

**Seen.** With the SR latch NANDs driven straight from the StrongARM outputs, the sampler bench (tt, schematic) failed to flip on alternating ±10 mV inputs and leaned toward repeating its last decision.

**Cause.** Each output drove a NAND input whose gate capacitance depended on the latch state, because the NAND's NMOS channel was on or off with the stored value. The output that had lost the last decision carried more capacitance, which acted as an input offset of several millivolts that followed the previous decision.

**Fix.** A one-fin inverter now buffers each output, and a NOR latch follows the inverters. Both outputs see the same load at the start of every evaluation, and the rerun resolved ±10 mV and ±1 mV about the threshold in both sweep directions with no hysteresis.
