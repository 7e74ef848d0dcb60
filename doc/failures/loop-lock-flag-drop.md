# lockdet's lock fell with the loop settled at tt

**Seen.** In a loop bench run at tt (schematic, the line before the replica refbuf, C_ctrl at 320 fF) the phase error settled at +0.79 ps and stayed there, but lockdet's lock output fell at 13.77 ns and stayed low, so detector_lock and locked read 0. The error had crept from +0.78 to +0.80 ps over the last few nanoseconds. The first cut, with a settled error of 0.75 ps, had held lock.

**Cause.** Not found. The window of lockdet is ±T/16 (15.6 ps) and the error was far inside it, so one of its flops decided wrong near zero error. ph0 then left refbuf with a 10 ps edge and l8 with a 40 ps edge, and edge-rate differences of that size had moved the pd's decision point by several ps before.

**Fix.** None in lockdet here. With the replica refbuf, which gives ph0 a stage edge, the loop bench held lock at tt (+0.52 ps settled) and at ff (+0.34 ps). The case is left for lockdet's own bench to cover.
