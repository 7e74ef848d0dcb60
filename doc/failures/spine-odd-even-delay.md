# Odd spine faster than the even one

## What was seen
In the first sizing, both spines had the same first stage (4 n, 6 p fins) and final driver (48 n, 72 p fins), and the odd spine had a middle stage of 14 n, 21 p fins. At tt the even spine took 54.7 ps from in to tap4 and the odd one 47.4 ps, although the odd one has an extra inversion (build/gate/wip/tt, explore deck).

## Cause
The even spine drove its final stage from a first stage twelve times smaller, and that fanout cost more than the odd spine's extra, lightly loaded stage.

## Fix
The even first stage went up to 9 n, 14 p fins and the odd first stage stayed small (6 n, 8 p), with both finals at 72 n, 100 p and the p/n ratios set for equal rise and fall at tap4. The block benches at tt now give 40.0 ps (spine) and 40.3 ps (spine_inv) to tap4, 0.23 ps apart.

## What holds now
With the doubled stage and the wider gate, the line with its lanes at the 4 GHz lock point (tt, band 0) put spine_inv's rising tap4 edge 0.8 ps ahead of spine's, which made the odd far-tap spacings 2 ps shorter than the even ones on that edge. spine_inv's final driver is now 94 p and 71 n fins. The same deck then gives tap offsets within 0.3 ps of each other on both edges at tt, and a spread of the eight far-tap spacings of 0.43 ps on the rising edge. At ss (band 0) the falling edge of spine_inv stays 1.8 ps late (2.2 ps before), and at ff (band 2) spine_inv is 0.6 ps late rising and 1.1 ps early falling, so calibration still takes up a corner-dependent odd and even offset. These runs were scratch decks built on the stage characteriser's lanes deck.
