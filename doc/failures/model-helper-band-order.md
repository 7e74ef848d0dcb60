# Helper bands run the other way from the logic

**Seen.** benches/char_helper.py at tt (run at 09:25 into build/model/trial)
gives band 0 at 5.83 to 6.29 GHz and band 15 at 2.32 to 2.56 GHz, so a higher
hband is slower. brume_ctrl and the controller twin both take a higher hband as
faster (HBAND_UP_IS_FASTER in the RTL, hband_up_is_faster in the twin). With
that set, coarse steering from band 8 at 4 GHz moves the wrong way, runs off
band 15 and ends in err.

**Cause.** The band bits switch load or current so that band 0 is the fastest,
the same order as the line's bands, while the logic was written for the opposite
order. The fine code does rise in frequency, as the logic expects.

**Fix.** One of the two must change, and the choice is the helper designer's and
the logic designer's. The model bench now checks the band order in helper.json
against the logic's and fails with a message that says so. With the twin set the
other way round (and the characterised trim step replaced by 0.26 ps, see model-
trim-step.md), all 20 seeds at 4 GHz steer into the window and calibrate.
