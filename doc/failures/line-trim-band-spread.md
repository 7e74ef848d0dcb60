# Trim step and reach change with the band that 4 GHz locks in

The trim sweep at the 4 GHz lock point (stages 1 and 3 of the characteriser's chain,
all 32 codes on both edges) gives a step of 0.32 to 0.39 ps at tt and 0.35 to 0.40 ps
at ss, where 4 GHz locks band 0, but only 0.17 to 0.20 ps at ff, where band 0 and
band 1 are too fast at the bottom of the control range and 4 GHz locks band 2. The
reach each side of code 16 is then 4.7 to 6.1 ps at tt, 5.4 to 6.4 ps at ss and only
2.4 to 3.2 ps at ff. Every code was monotonic on both edges at all three corners.
The step between codes 30 and 31 on stage 3's falling edge was 0.82 ps at tt and
0.65 ps at ss, and between codes 0 and 1 on stage 1's rising edge about 0.6 ps. We
have not yet found whether these two come from the stage or from the sweep.

Cause: the trim caps are fixed, so their share of the load falls as the band adds
load. The same share at every band needs caps switched with the band, or a trim on
the starving current, whose step in ps follows the delay and not the load.

Open: neither is built. A reach of 4 sigma plus 3 ps of static error plus the odd
and even offsets (about 12 ps at the present sigma) does not fit in 15 steps of 0.4
ps in any case. The trim caps were cut by 6 % after the first ss sweep gave 0.401 ps
on one edge. The runs were scratch scripts calling the characteriser's sweep at
the lock point (tt and ss at a 2 ps walk, ff at 1 ps because the 2 ps walk of band 0
stopped on Timestep too small).
