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

What holds now: refbuf's replica and the line's dummy stages 9 and 10 take nb and pb
through RC feeds of their own (line-bias-rc-feed.md), l9 carries a tap's load, and
the line bench puts the pd's input on ph0 as well as l8 (line-spacing-eight-load.md).
The line bench now measures the spacings on the clocked line at the 4 GHz lock point,
on the rising ph0 edge after four periods and the falling edge before it, with every
trim at 16. The target for the rising spread is 1 ps. In the table, odd/even is the
mean alternation of spacings 2 to 7 on the rising edge (positive when the even ones
are long), and spacings 1 and 8 are given beyond that alternation.

| Corner | Lock band, vctrl | Rising spread | Falling spread | Odd/even | Spacing 1 | Spacing 8 |
| --- | --- | --- | --- | --- | --- | --- |
| tt, -40 C | 0, 0.191 V | 0.96 ps | 0.83 ps | +0.60 ps | -0.29 ps | +0.30 ps |
| tt, 125 C | 0, 0.184 V | 0.56 ps | 0.70 ps | -0.39 ps | -0.44 ps | +0.30 ps |
| ss, -40 C | 0, 0.259 V | 0.77 ps | 0.69 ps | +0.56 ps | -0.12 ps | +0.21 ps |
| ss, 125 C | 0, 0.242 V | 0.67 ps | 0.75 ps | -0.50 ps | -0.27 ps | +0.25 ps |
| ff, -40 C | 2, 0.238 V | 1.39 ps | 1.24 ps | +0.97 ps | -0.41 ps | +0.25 ps |
| ff, 125 C | 1, 0.170 V | 0.39 ps | 0.29 ps | -0.03 ps | -0.42 ps | +0.28 ps |

These come from `signoff sim signoff/brume.toml line --corner C --at temp=T` on
commit 68c175f (schematic), which also meets band_overlap (75.3 % or more), delay_fast
(20.47 ps or less) and delay_slow (42.39 ps or more) at all six. The target is missed
only at ff, -40 C, where the alternation of odd and even stages sets most of the
spread: at low temperature the falling stage outputs are faster than the rising ones,
and at 125 C slower except at ff. Spacing 1 still runs 0.1 to 0.4 ps short and
spacing 8 0.2 to 0.3 ps long beyond the alternation.

The loop bench on the same commit (`signoff sim signoff/brume.toml loop --corner C`,
schematic) locks at tt, ss and ff with no simulator error line. Its static error is
0.19 ps at tt, 0.12 ps at ss and 0.72 ps at ff, with a gain per cycle of 0.158, 0.096
and 0.488.
