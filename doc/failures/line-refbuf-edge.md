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
| tt, -40 C | 0, 0.185 V | 1.11 ps | 0.68 ps | +0.66 ps | -0.45 ps | +0.33 ps |
| tt, 125 C | 0, 0.182 V | 0.40 ps | 0.65 ps | -0.33 ps | -0.54 ps | +0.30 ps |
| ss, -40 C | 0, 0.258 V | 0.78 ps | 0.58 ps | +0.59 ps | -0.19 ps | +0.17 ps |
| ss, 125 C | 0, 0.242 V | 0.57 ps | 0.69 ps | -0.49 ps | -0.30 ps | +0.20 ps |
| ff, -40 C | 2, 0.237 V | 1.55 ps | 1.06 ps | +1.00 ps | -0.55 ps | +0.32 ps |
| ff, 125 C | 1, 0.169 V | 0.64 ps | 0.34 ps | +0.03 ps | -0.61 ps | +0.34 ps |

These come from `signoff sim signoff/brume.toml line --corner C --at temp=T` on
commit f4409ee (schematic). The target is missed at tt and ff at -40 C, and there the
alternation of odd and even stages sets most of the spread: at low temperature the
falling stage outputs are faster than the rising ones, and at 125 C slower except at
ff. Spacing 1 still runs 0.2 to 0.6 ps short and spacing 8 0.2 to 0.3 ps long beyond
the alternation.

The loop bench on the same commit (`signoff sim signoff/brume.toml loop --corner tt`,
and `--corner ff`, schematic) locks at both corners with no simulator error line. Its
static error is 0.22 ps at tt and 0.81 ps at ff, with a gain per cycle of 0.159 and
0.464.
