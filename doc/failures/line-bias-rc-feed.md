# The RC feed of refbuf's replica and stage 9 needs a stiff private node

In lock ph0 lines up with l8 and l1 with l9, so refbuf's replica stage switches with
stage 8 and the dummy stage 9 with stage 1. On the shared nb and pb their kicks land
in those two stages' time slots. Both now take nb and pb through an RC of their own
(stage 10, added behind stage 9, shares stage 9's).

We measured the offsets of the eight spacings from their mean with the line bench's
clocked deck (four periods from the operating point, then the next edge pair) at tt,
25 C, band 0, vctrl 0.184 V (a line delay of 256 to 258 ps), with l9 loaded like a
tap (line-spacing-eight-load.md). These were scratch runs of `clocked()` in
benches/line.py on the working tree, schematic.

| Feed of the replica and stages 9, 10 | Spacing 1 (ps) | Spacing 8 (ps) | Rising spread (ps) | Falling spread (ps) |
| --- | --- | --- | --- | --- |
| shared nb and pb | -0.82 | +0.22 | 0.82 | 1.09 |
| 10 kOhm, 10 fF | -1.03 | +0.65 | 1.03 | 0.41 |
| 100 kOhm, 5 fF | -1.72 | +0.89 | 1.72 | 0.94 |
| 2 kOhm, 20 fF | -0.56 | +0.38 | 0.56 | 0.45 |
| 5 kOhm, 20 fF | -0.68 | +0.51 | 0.68 | 0.41 |
| 20 kOhm, 20 fF | -0.78 | +0.64 | 0.78 | 0.39 |
| 50 kOhm, 20 fF | -0.82 | +0.65 | 0.82 | 0.41 |
| 10 kOhm, 50 fF | -0.50 | +0.49 | 0.50 | 0.38 |
| 5 kOhm, 100 fF | -0.39 | +0.47 | 0.47 | 0.38 |
| 1 MOhm, 1 pF (no kick reaches nb) | -0.24 | +0.43 | 0.54 | 0.35 |

The cap sets the result and the resistor matters much less. A small cap leaves the
private node soft, so the replica's own kick bends ph0's edge and spacing 1 moves
further off than on the shared bias.

Every cap must be charged from nb and pb after power-up, and the benches that power
the line up from zero measure after about 1 ns. In a deck of rbias with the eight
stages' starving devices and the two RC feeds, powered up from zero in 50 ps
(scratch, schematic), nb came within 3 mV of its final value after:

| Feed | tt, 25 C, 0.184 V | ss, 125 C, 0.24 V | ff, -40 C, 0.30 V |
| --- | --- | --- | --- |
| shared nb and pb | 0.92 ns | 1.62 ns | 0.54 ns |
| 10 kOhm, 10 fF | 1.97 ns | 3.23 ns | 1.02 ns |
| 20 kOhm, 20 fF | 2.62 ns | 4.24 ns | 1.16 ns |
| 5 kOhm, 100 fF | | over 8 ns | |
| 20 kOhm, 20 fF, caps returned as built | 1.76 ns | 1.97 ns | 0.67 ns |
| 2 kOhm, 20 fF, caps returned as built | 1.79 ns | 2.53 ns | 0.76 ns |

Twice the rbias amplifier's tail current took 20 kOhm and 20 fF at ss, 125 C only
from 4.24 to 3.33 ns, so it was not kept. 50 fF directly on nb and pb had already
cost 4.2 ns at ss and broken the loop bench's open-loop runs at ff
(linechar-chain-stage-one.md).

The first loop bench run at tt with 20 kOhm and 20 fF went wrong in the same way, and
we stopped it. Its open-loop deck of band 0 at 0.35 V gave a line delay near 400 ps
between 1.0 and 1.5 ns instead of 136 ps, because ph0 had no rising edge for the
first 700 ps. With the nb side's cap returned to vss and the pb side's to vdd, the
private nodes start from zero and vdd after power-up, which cuts the replica's
starving devices off and drags nb and pb along while they charge. With the caps
returned the other way round the loop bench locked at tt and ff, but at ss (125 C) its
preset search stopped ("the parabola through the points does not reach that error
nearby"): band 1 gave -13.72 ps at 0.333 V and -14.15 ps at 0.3225 V, where a lower
vctrl must give a longer line. The private nodes were still 60 to 70 mV off 1 ns
after power-up there.

Fix: 2 kOhm and 20 fF, written with rfac and cfac, with the nb side's cap returned to
vdd and the pb side's to vss. vdd and vss are ideal in every deck, so the kicks see the
same RC either way, but after power-up the replica and the dummy stages now start
unstarved and push nb and pb the way they settle. At ss, 125 C nb is 5.8 mV off 1 ns
after power-up (10.4 mV on the shared bias) and the private nodes 9 mV, but at tt nb
is 14 mV off (2 mV on the shared bias). It also gave the least rising spread of the
20 fF feeds. The loop bench figures on this feed are in line-refbuf-edge.md.

Note that with a noisy supply each private node follows the far rail above the RC's
corner, so supply noise reaches the replica's starving gates almost whole, and the
replica's edge is ph0. The jitter bench must cover it once it is built.

A larger cap would do better but needs an rbias with a stiffer output. The lanes
power-up in the line bench, which the stage characteriser and the replay start from,
now settles for 2.5 ns instead of 1 ns, which leaves nb and the private nodes within
2 mV at every corner.
