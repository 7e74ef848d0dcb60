# The predicted vctrl left the first replay runs short of a period

**Seen.** The replay starts each seed at the vctrl where the characterisation's line, with the seed's codes and measured offsets, is one period long. At tt every first run fell short, by 0.5 to 5.9 ps (244.1 to 249.5 ps), so 18 of 20 seeds needed a second or third run and the replay took 41 runs and 902 CPU-s (`signoff sim signoff/brume.toml model --corner tt`, commit eaafa19).

**Cause.** The delay curve is piecewise linear on eleven vctrl points 56 mV apart, and band 0's lock point at tt sits at the knee, where the segment's slope is 847 ps/V for the whole line. The clocked line's own slope measured between the seeds' runs was 420 to 610 ps/V. The curve meets the clocked line at the lock point, and the seeds lock 2 to 33 mV below it.

**Fix.** The first seeds of each band (one for each worker) run from the prediction. Their runs give the miss (measured less predicted line delay) against vctrl, and a straight line through those misses corrects the prediction for the other seeds of the band.

**Now.** A finer vctrl grid near each band's lock point would fix the curve itself, for the model's loop gain as well.

**At ss.** The first version of the correction carried the fitted line across the whole vctrl range. At ss the three leaders' runs spanned 4 mV, and the slope added about 50 ps at the ends of the range, so the corrected prediction for the 17 other seeds no longer crossed a period anywhere and each of them failed without a run (commit a7655b7, `signoff sim signoff/brume.toml model --corner ss`). The correction now holds its end values outside the span of the misses, and a prediction that still fails falls back to the plain one, then to the model's own vctrl, because it only places the first run.

**Now.** At ss on commit c4be7bf, 18 of the 20 seeds needed one run, and the replay took 23 runs and 696 CPU-s.
