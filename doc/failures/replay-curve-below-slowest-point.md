# Replay stopped on a curve that rises below its slowest point

**Seen.** In the clean-clone sign-off run of 7955536 the model bench at ff stopped after its model runs with "band 2: the characterised delay does not fall with vctrl". The other corners replayed every seed (tt 1.072 ps, ss 1.821 ps).

**Cause.** At ff the walk's two lowest points in band 2 read 37.07 and 37.22 ps a stage (0.0735 and 0.1323 V), so the curve rises a little before it starts to fall, and the replay refused the whole curve. The check ran while the first seeds' runs were turned into a correction for the others, outside the per-seed handling, so one curve stopped the bench and every figure it had printed went with it.

**Fix.** The replay's curve starts at the line's slowest point, and a seed whose prediction fails while the correction is made is left out of the correction instead of stopping the bench. The same ff parameters and model codes of that run, replayed standalone with the mended module (six workers), gave no value: 7 of 20 seeds are in band 1, which the clocked line can't bring to a period, and the other 13 replayed with a worst rising spacing error of 2.133 ps.
