# Small M can't resolve one trim LSB without jitter

**Seen.** With the plant's noise and mismatch off and M = 4 and 16, dr5_sampler_skew_leaves_codes moved trim 2 by 2 codes from the baseline, and pulling_biases_all_spacings_alike ended in err (Verilator, short build, before the spacing build existed). With M = 2 and 4, cal_request_reruns_calibration and locked_moves_band_when_vwin_flags ended in err on both simulators.

**Cause.** The window opens and closes on clk_cal edges, so each S is quantised to about 8 counts, while one LSB moves S by less than one count a window. The mean of the windows is right only when the beat's phase against the clk_cal grid spreads over the windows. Without jitter the phase only drifts by the fractional part of the beat period (0.15 of a cycle at 1,095 ppm), and 8 windows a swap order don't cover the grid. With 1 or 2 windows a decision is close to a coin toss, and a stage can fail to hold or reverse within 6 passes.

**Fix.** This is a limit of reduced M in the bench, not of the product M, where 64 windows a swap order cover the grid several times and the helper's jitter dithers it as well. The DR-2, DR-4, DR-5 and pulling cases run on a build with M = 16 and 64, and the cases that only need a calibration run with M = 4 and 16.
