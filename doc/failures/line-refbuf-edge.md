# Stage 1 ran fast behind the two-inverter refbuf

With refbuf made of two plain inverters, ph0 reached stage 1 with a 7.3 ps edge
against about 35 ps from a stage, so stage 1 took 22.5 ps where stages 2 and 3 took
31.6 and 30.9 ps (tt, band 2, 0.35 V). The loop holds the sum of the eight stages, so
spacing 1 sat about 7.7 ps short, beyond the trim's reach.

Fix: refbuf is an INVxp67-sized inverter into a replica stage on the line's nb, pb and
band, with its trim held at 16, so ph0 leaves with a stage edge. ph0 carries the same
loads as a tap (the counter gate, the pd ref input and two lockdet inputs, and a
one-fin inverter inside refbuf for the trim latch clock that every tap has).

The line bench's band figures moved with it, because the first stage no longer runs
fast: band 0 at the upper vwin threshold went from 15.58 to 18.51 ps at tt, 25 C (old
stage, line bench before and after the change).
