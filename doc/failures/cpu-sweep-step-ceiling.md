# The stage characteriser's decks stop on a step over 2 ps

To cut the stage characterisation we ran the trim sweep with a 1 ps print step and
a ceiling of 2, 3 or 4 ps on the step, and the vctrl walk with a 2 ps ceiling. At tt
the sweep of band 3 at the low threshold ran at 2 and 3 ps. At 4 ps it stopped on
"Timestep too small" at node ref, 3.56 ns into the run, and so did band 0 at the high
threshold (213 ps in). Gear integration, `itl4=40`, `xmu=0.4` and a 5 fF c_ref each
stopped the same way. At ff the walk of band 0 stopped at 3.46 ns with the 2 ps
ceiling, and the sweep of band 0 at the high threshold at 219 ps (replay bench at ff).

Cause: not found. The node named is the output of the inverter that drives refbuf,
and the failures fall between reference edges. The earlier note on the line bench
found that bare inverter outputs (here the tap load inverters) fail Newton while
ngspice names another node. A 0.15 fF wire on those outputs moved the measured
delays by 0.08 ps (band 0, high threshold) and 0.22 ps (band 3, low threshold)
against the old table, so it was not kept.

Fix: the walk and the sweep both run at 1 ps, so no CPU is saved here. The
whole characterisation then ran at ff without an error line (1,136.7 CPU-s, inside
`signoff sim signoff/brume.toml replay --corner ff`). On a 2 ps step a straight line between samples misplaced a
starved edge by 0.04 ps (the 1 ps run thinned to every second sample), and a cubic
through four samples put the same thinned run within 0.003 ps. The sweep's
crossings now come from that cubic, which moves the 1 ps table by about 0.01 ps.
With the 2 ps ceiling the whole tt table had agreed with the old method within
0.028 ps (at most 0.22 of the row's mean step), and the characterisation took
1,281 CPU-s at tt on the shared machine (`python3 benches/char_stage.py --corner tt`),
against the 6 minutes the CI budget needs.

What holds now: the walk stopped at 2 ps because of the bare output of the
one-fin inverter that loads l4 (walk of band 0 at ff). With a wire load on that
output a walk at 2 ps ran at tt, ss and ff, and at 3 ps the ff walk of band 0
stopped again, on the bare output of the load on ph0, whose wire would move
stage 1's delay by about 0.05 ps. The sweeps at 2 ps ran at tt and ss. Against
1 ps they moved delays by at most 0.05 ps and trim steps by at most 0.01 ps where
we compared (tt, band 0 at the high threshold and band 3 at the low one, and ff,
band 0 at the high threshold). At ff the sweep of band 0 at the low threshold
stopped at 2 ps on "Timestep too small" at 2.117 ns, right at the end of a
reference edge, named at node vd3_4#branch, and again with wire loads on every trim
input driver (then named at vd3_1#branch). Just before the stop the outputs of
stage 3's trim plate drivers (tb4, tb3) were bootstrapped 70 to 140 mV above the
supply by the pass gates they drive. The cause was not found, so the
sweeps stay at 1 ps, and the walk runs at 2 ps from operating points with a wire
load on the l4 load's output.

Since then the sweeps are gone. The chains at the vwin thresholds latch stage 3 alone, and at 2 ps they ran at tt, ss and ff (band 0 at both thresholds, band 3 at the low one) and agreed with 1 ps within 0.005 ps at tt.
