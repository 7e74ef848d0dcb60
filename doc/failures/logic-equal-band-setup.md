# Equal band stored straight from the accumulator missed setup

**Seen.** To save flip-flops, brume_ctrl kept only the 11-bit equal band and wrote it at the end of the LSB measurement, straight from the accumulator. The logic bench agreed with the twin on every case, but the flow bench (`signoff sim signoff/brume.toml flow`) gave a setup slack of −127.5 ps at the slow corner, and synthesis gave 3,251 cells.

**Cause.** The worst path ran from acc_error through the 16-bit subtraction, the absolute value and the 11-bit add of 1/32 and 1/256 into the band register, 1.30 ns of logic against the 1.25 ns period. Before, the subtraction ended in lsb_change and the rest ran in the next cycle into band_limit.

**Fix.** The band is registered from lsb_change again, as before. We kept the two cuts that touch no path of that length: state and engine keep their declared binary codes instead of one-hot (`fsm_encoding = "none"`), and the 64-sample monitor counts are 6 bits, because they clear before they pass 63. Synthesis then gave 3,243 cells, and the logic bench again agreed with the twin on every case.
