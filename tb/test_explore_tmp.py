import cocotb
from bench import Bench, calibrated, halted

async def one(dut, seed):
    bench = Bench(dut, seed)
    await bench.reset()
    passes, last_sel = 0, 0
    def watch(b):
        nonlocal passes, last_sel
        if b.out["sel"] == 0 and last_sel == 7:
            passes += 1
        last_sel = b.out["sel"]
        return calibrated(b) or halted(b)
    await bench.run(1_200_000, watch)
    dut._log.info("SEED %d: cycles %d err %d cal %d passes %d max spacing %.2f ps", seed, bench.cycle,
                  bench.out["err"], bench.out["calibrated"], passes, max(abs(bench.spacing_errors())))

@cocotb.test()
async def seeds(dut):
    for seed in range(101, 109):
        await one(dut, seed)
