# STEER let go at 223 ppm on the characterised helper

**Seen.** The logic bench case r3_8_steer_at_3g383_on_characterised_helper (Icarus, characterised tt set, 3.383 GHz, seed 81) left STEER with the helper at band 5, code 75, 223 ppm above the reference, where the window is 800 to 1,200 ppm. The twin made the same decisions.

**Cause.** The band and code search worked: the coarse search stepped the helper band from 8 down to 5 through code 0, and the count came within 0.3 % at code 64. The fine steps then read one beat each, and at code 75 (true N_b about 4,500) one reading came out at 1,112 with the helper above, inside the 867 to 1,146 that ends STEER. The characterised helper carries 41.6 ps of accumulated jitter over 100 ns, which spreads a single reading by about 24 % rms at N_b = 1,000, so the readings near the window are mostly noise. The twin alone on seeds 81 to 100 at 3.383 GHz let go outside 800 to 1,200 ppm in 13 of 20 runs with that jitter, 7 of 20 at 20 ps, 2 of 20 at 10 ps and none at 4.6 ps. Two equal readings in a row before letting go still left 9 of 20 outside, so we did not adopt that rule.

**Fix.** None in the logic. The helper must come within its 4.6 ps jitter ceiling. The case stays a listed miss, and r3_8_steer_at_3g383_with_helper_jitter_at_its_limit runs the same helper bands and codes at 4.6 ps and passes.
