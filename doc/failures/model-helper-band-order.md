# Helper bands run the other way from the logic

**Seen.** benches/char_helper.py at tt (run at 09:25 into build/model/trial)
gives band 0 at 5.83 to 6.29 GHz and band 15 at 2.32 to 2.56 GHz, so a higher
hband is slower. brume_ctrl and the controller twin both take a higher hband as
faster (HBAND_UP_IS_FASTER in the RTL, hband_up_is_faster in the twin). Coarse
steering would then move the helper away from the reference at every band step.

**Cause.** The helper's bands were ordered with band 0 the fastest, like the
line's bands, while the logic was written for the opposite order. The fine code
does rise in frequency, as the logic expects.

**Fix.** The model bench now checks the band order in helper.json against the
logic's and fails with a message that says so. spice/helper.sp changed at 09:59,
and in the bench run that followed (build/model/tt, 10:03) band 0 runs at 2.44
GHz and band 15 at 6.07 GHz at code 256, the order the logic expects.
