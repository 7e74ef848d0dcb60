# One travelling stage kept every stage off its mean

**Seen.** With the six-bit trim, r4_17_noisy_helper_trims_end_on_the_mean_of_four_passes
(Verilator, spacing build, seed 73, twice the placeholder's helper jitter) ended
its first CAL with every trim on its last code instead of the rounded mean of
its last four passes. Stage 8 had moved up in each of the last four passes
(29, 30, 32, 33, 34 after passes 3 to 7), so it was still travelling.

**Cause.** CAL applied the means only when no stage was travelling, and a
travelling stage locked the whole line on its last codes. At the helper noise
we measure, a stage that already sits on its best code moves in about half of
the passes, so four moves the same way happen for some stage in a good share of
start-ups, and then no stage got the averaging.

**Fix.** The final rounding now applies to every stage that is not travelling,
and a travelling stage alone keeps its code until the requested CAL moves it on
(brume_ctrl and the twin together). The same case then ended with stages 1 to 7
on their means and stage 8 on its code, with spacing errors of −0.34 to +0.26 ps
in the case's own plant.
