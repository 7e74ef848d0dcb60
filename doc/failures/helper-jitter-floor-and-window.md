# Helper jitter: the noise floor counted twice, and the interval that matters

The jitter estimate took every device's whole `.noise` spectrum through the DC term of the impulse sensitivity (the cycle average of |h|·√S) as frequency noise, and then added the white rate (the cycle average of h²·S at the ring frequency) on top. The cycle average of h² already holds the DC term, so each device's white floor was counted twice. The estimate now reads each device's floor off its spectrum at f0, keeps it in the white rate only, and upconverts just the excess over it (flicker and the filtered bias noise). A bias or DAC device reaches all three stages at once, so the DC term of its floor counts six more times in the white rate, nine in all, as its coloured part always did. tests/test_ringnoise.py checks white only, flicker only and both on a made-up ring, where a doubled floor moves the answer by about 90 %.

On the same circuit at tt and 25 C the figure over 100 ns went from 11.89 ps to 10.48 ps (`python3 tests/cases/generate_model_params.py --corner tt --add-helper-keys` on 9bd8828, band 9 code 205). This is an estimate from `.noise` and the kicks.

## Jitter over one spacing window

The calibration never sees 100 ns. It compares 8·S with N_b from the same beats, so the helper's wander inside the window counts 7/8 and its wander over the other seven windows of the beat counts −1/8. That weighting has zero area, so anything slower than the beat cancels and no low cutoff is needed. char_helper now integrates the spectrum through exactly that weighting and divides the rms by √(7/8). The result is the jitter a helper with white frequency noise alone would need over the window to give the same compare error, which is the σ_w of the spacing budget.

The window is taken at N_b = 1,146, the long end of what STEER accepts (867 to 1,146), at the band and code that put the helper there. The model's tt start-ups at 4 GHz on the previous tt set (seeds 1 to 10, a short script outside the benches) ended STEER on code 202 (N_b 958) or code 201 (N_b 1,153, read inside the window through the helper's noise), so the helper sits at the long end in 6 of those 10 start-ups.

| N_b | Window | Per window | White floor alone | 100 ns figure scaled by √τ |
| --- | --- | --- | --- | --- |
| 867 | 27.09 ns | 5.32 ps | 4.73 ps | 5.43 ps |
| 958 | 29.94 ns | 5.63 ps | 4.97 ps | 5.71 ps |
| 1,146 | 35.81 ns | 6.25 ps | 5.44 ps | 6.25 ps |

These come from the spectra of a jitter-only run at tt and 25 C (band 9 code 202, outside CI), and char_helper's own run above gives 6.27 ps at 1,146. At ss and 125 C char_helper gives 7.24 ps a window (6.64 ps from the white floor alone) and 12.10 ps over 100 ns, where it gave 14.39 ps over 100 ns before (`python3 benches/char_helper.py --corner ss` on 60b9ec4, band 11 code 406). At ff and -40 C it gives 5.00 ps a window (4.11 ps) and 8.47 ps over 100 ns, against 9.38 ps before (band 9 code 111). Against the 2.5 ps a window that M = 128 allows, the helper is still 2 to 3 times too noisy.

The plant's helper is a random walk, and it is now scaled to the per-window figure at its window (the step over one reference period is σ_w·√(T/τ_w)), so one compare in the model carries exactly the measured error. The coloured part is about a quarter of the window variance at tt and grows as τ² instead of τ. The random walk therefore overstates it at shorter windows (5.44 against 5.32 ps at N_b = 867), and it ignores the correlation between consecutive windows, which brings the coloured part of a 64- or 128-window average down to 0.76 to 0.83 of what independent windows give. Both errors are on the safe side and move the decision noise by about 3 % in σ, so the flicker part does not get a shape of its own.
