# DR-4 check tripped on the common trim level

**Seen.** dr4_slow_stage_moves_only_its_own_trim (both simulators, spacing build, first bench run) moved trim 4 by −5 as it should, but two other trims moved by +2 from the baseline, where the check allowed 1.

**Cause.** The mean trim is held at 16 only to within half a code (sum 124 to 132). When trim 4 comes down by 6, the other seven rise by about 0.9 codes each. Moving every trim by the same amount changes no spacing, because the loop takes it back through vctrl. So the common level of two runs can differ by one code, on top of the 0.9 codes.

**Fix.** The DR-4, DR-5 and pulling cases now take the median move of all eight trims off before they judge any one trim. In that run the moves were [1, 1, 1, −5, 2, 1, 1, 2], that is [0, 0, 0, −6, 1, 0, 0, 1] about the median, and the case passes. The design was not changed.
