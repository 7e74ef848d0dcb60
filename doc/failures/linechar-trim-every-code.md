# Trim steps on the clocked line scatter with the neighbours' codes

**Seen.** The every-code deck runs the line with its lanes at the 4 GHz lock point and moves every stage to a new code each period (stage k at code (j + 4k) mod 32 in period j, each code written in the stage's high phase). At tt (band 0, 0.2013 V) the single steps of the measured rows run from -0.56 to +1.01 ps around a mean of 0.331 ps, with 12 of the 496 steps negative. The large steps fall on different codes and periods in each stage, not on the first or last code of a sweep.

**Cause.** A stage's delay also depends on its neighbours' codes. The next stage's trim plate drivers hang on its output, and the stage before sets its input edge, and both change code every period in this deck. Fitted by an offset and one weight a bit, the rows leave 0.160 ps rms (0.588 ps at most) of scatter. The mean fitted weights of bits 0 to 4 are 0.325, 0.658, 1.352, 2.654 and 5.169 ps rising and 0.296, 0.639, 1.333, 2.737 and 5.245 ps falling, so the trim itself is binary within about 5 % on average. Single stages fit bit 0 between 0.16 and 0.41 ps, which is more than the scatter alone explains, so part of the step spread is in the stage. One deck can't tell the two apart, and a second deck with another stride would.

**Fix.** The model takes the bit fit of each stage's row, with the far tap's lane delay fitted the same way and added, because the lane delay follows the stage's output slew and moves up to 1.23 ps over the codes. The raw rows stay in stage.json under trim_table.lock. The fitted rows give a largest step of 0.793 ps and a reach of 5.11 ps down and 4.85 ps up at tt, against 10.20 ps that 4 sigma, the static error and the spacing offsets need. So the step misses the 0.4 ps target and the reach falls short by about half, as listed for the trim.

**Now.** Figures from `signoff sim signoff/brume.toml model --corner tt` on commit eaafa19.
