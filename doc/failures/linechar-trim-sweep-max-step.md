# A longer maximum step does not make the line decks cheaper

To cut the stage characterisation, we tried the trim sweep deck of band 0 at vwin's
high threshold (tt) with a maximum step of 3, 4 and 5 ps instead of 2 ps. All three
stopped on "Timestep too small" at node ref (the inverter that drives refbuf), at
584 ps, 1.35 ns and 210 ps. The line bench deck of band 2 at the slow threshold
(tt, 125 C) ran at 3 and 4 ps with a third and a half fewer time points, but took
26.7 and 26.9 CPU-s against 28.4 to 35.3 s for repeats at 2 ps on this shared
machine, which is no clear gain. ngspice's `rusage` on that deck at 2 ps put 87 %
of the analysis time in device evaluation, at about three Newton iterations a
time point, and 15 % of the iterations in the operating point. On the trim sweep
deck KLU gave the same edges and saved under 3 % (33.6 against 34.5 s), because
device evaluation took 90 % there too.

Fix: both benches keep the 2 ps step and evaluate fewer devices instead. Parallel
inverter loads on a node are one inverter of the summed fins, which gave the same
trim sweep edges to 0.0001 ps, and static trim inputs share one driver for each
level. At tt this took the stage characterisation from 1,213 to 1,168 CPU-s and the
line bench at 125 C from 186.5 to 162.5 CPU-s, so both are still over their share
of the CI time.

What holds now: the stops at 3 to 5 ps named node ref but came from elsewhere in
the chain, and the sweep also stops at 2 ps at ff (cpu-sweep-step-ceiling.md).
The sweep runs at 1 ps and the walk at 2 ps.
