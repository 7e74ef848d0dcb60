# Line bench stops with "Timestep too small" at a 2 ps step

With a 2 ps maximum step, the line bench aborted at ff, -40 C ("Timestep too small",
trouble with node ref, about 90 ps into a point). At tt, 25 C the 2 ps and 1 ps
results agreed within 0.02 ps. The same deck ran at 1 ps.

Cause: the dummy refbufs that even out the tap loads, and the dummy stage after l8,
drove nets with nothing on them. An unloaded output has only its own device
capacitance, and at a coarse step the Newton iteration on those nodes fails while
ngspice names another node. The loop deck met the same failure at 5 ps (see
loop-unloaded-dummy-outputs.md).

Fix: refbuf now carries a wire load on its output as well, and the dummy stage drives
one more dummy refbuf. The line bench then ran at ff, -40 C with a 2 ps step (71 s of
CPU). Each transient also stops as soon as l8 has risen (`stop when`).

Now the dummy after l8 is a pair of stages (9 and 10) on their own RC feed of the
bias, with a tap's load on l9 and a small inverter with its wire on l10, so no
dummy output is left bare (line-spacing-eight-load.md).
