# Odd spine faster than the even one

## What was seen
In the first sizing, both spines had the same first stage (4 n, 6 p fins) and final driver (48 n, 72 p fins), and the odd spine had a middle stage of 14 n, 21 p fins. At tt the even spine took 54.7 ps from in to tap4 and the odd one 47.4 ps, although the odd one has an extra inversion (build/gate/wip/tt, explore deck).

## Cause
The even spine drove its final stage from a first stage twelve times smaller, and that fanout cost more than the odd spine's extra, lightly loaded stage.

## Fix
The even first stage went up to 9 n, 14 p fins and the odd first stage stayed small (6 n, 8 p), with both finals at 72 n, 100 p and the p/n ratios set for equal rise and fall at tap4. The block benches at tt now give 40.0 ps (spine) and 40.3 ps (spine_inv) to tap4, 0.23 ps apart.
