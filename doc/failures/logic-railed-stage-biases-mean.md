# A railed stage kept the other stages from settling

**Seen.** With stage 5 made 6 ps slow on the placeholder line (noise and mismatch off, M = 16 and 64), railed_trim_holds_and_reports ran out of its 400,000 cycles in CAL on Icarus, and the twin on the same plant ended in err after the eighth bang-bang pass. Trim 5 sat at 0 and was marked, but trims 2, 3, 7 and 8 moved up in every pass and the mean hold moved them back.

**Cause.** The mean of the eight errors is taken off every spacing. Trim 5 could not take back the last 2.2 ps of its stage, and that residue raised the mean by about 37 counts against an equal band of 27, so every other spacing read short in every pass and none of them held or reversed.

**Fix.** A stage that has been pushed against its rail keeps its error out of the sum from then on. The others then read within about δ/56 of their own error. The twin on the same plant calibrated in 203,240 cycles with trim_railed set, and the case now runs in the short build.
