# Trim steps on the clocked line scatter with the neighbours' codes

**Seen.** The every-code deck runs the line with its lanes at the 4 GHz lock point and moves every stage to a new code each period (stage k at code (j + 4k) mod 32 in period j, each code written in the stage's high phase). At tt (band 0, 0.2013 V) the single steps of the measured rows run from -0.56 to +1.01 ps around a mean of 0.331 ps, with 12 of the 496 steps negative. The large steps fall on different codes and periods in each stage, not on the first or last code of a sweep.

**Cause.** A stage's delay also depends on its neighbours' codes. The next stage's trim plate drivers hang on its output, and the stage before sets its input edge, and both change code every period in this deck. Fitted by an offset and one weight a bit, the rows leave 0.160 ps rms (0.588 ps at most) of scatter. The mean fitted weights of bits 0 to 4 are 0.325, 0.658, 1.352, 2.654 and 5.169 ps rising and 0.296, 0.639, 1.333, 2.737 and 5.245 ps falling, so the trim itself is binary within about 5 % on average. Single stages fit bit 0 between 0.16 and 0.41 ps, which is more than the scatter alone explains, so part of the step spread is in the stage. One deck can't tell the two apart, and a second deck with another stride would.

**Fix.** The model takes the bit fit of each stage's row. The raw rows and the far taps' lane delays stay in stage.json under trim_table.lock. The fitted rows, with the lane delay's fit added as commit eaafa19 did, gave a largest step of 0.793 ps and a reach of 5.11 ps down and 4.85 ps up at tt, against 10.20 ps that 4 sigma, the static error and the spacing offsets need. So the step misses the 0.4 ps target and the reach falls short by about half, as listed for the trim.

**At ss.** The lane delay moves 3.0 ps over the codes, and single entries stand out from both neighbours: stage 6's falling edge at codes 3, 11 and 19 runs 1.1 ps fast in the stage and another 1.5 ps in its lane, and stage 1's rising lane is 1.2 ps short at code 0 (commit a7655b7, `signoff sim signoff/brume.toml model --corner ss`). The bit fit with the lane added then gave a largest step of 1.655 ps, more than any raw step (1.198 ps). The lane fit is out of the table since, and the lane's movement is printed. The cause of those entries is not found. A code that reaches the plates late at ss would look like this, and the latch's timing at ss was not checked beyond the code read back at each input edge.

**Now.** Figures from `signoff sim signoff/brume.toml model` at tt on commit eaafa19 and at ss on commit a7655b7.
