# The power-up wait made the twin alone differ from the logic bench

**Seen.** The first logic bench run with the power-up wait (`python3 benches/logic.py`, Icarus, product build) failed startup_calibrates_at_product_m although the RTL and the twin beside it agreed on every cycle. The twin alone, run again through model.loop on a fresh plant, reached the beat stage of STEER at cycle 67,061 against the RTL's 67,051, so the decision logs differed from decision 9 on.

**Cause.** model.loop offered the 65,536-cycle wait as one call into numba. The plant refills its noise only between calls and keeps a margin of 2^16 draws, and a wait that long uses about 30 draws a cycle, so the kernel ran off the end of the block and started again from its beginning. The logic bench feeds its waits in pieces of 1,024 cycles with a refill before each, so its plant drew fresh noise and the two helpers drifted apart. No wait before this one was longer than 512 cycles outside the error state.

**Fix.** model.loop now runs a wait in pieces of at most 1,024 cycles (WAIT_CHUNK), the same as the bench's feed, and a test holds the two equal. A test runs a start-up through the power-up wait batched and cycle by cycle and compares the decisions, trims and plant steps, and it fails with the pieces made unbounded.
