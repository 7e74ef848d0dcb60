# Fastest stage delay misses 26 ps at ss, 125 C with the real tap loads

With the tap wire loads that dll.sp puts on l1 to l8 (0.15 fF each, times wire and
cfac) and the wire on ph0, nb and pb, the line bench gave 26.86 ps for band 0 at
vwin's high threshold at ss, 125 C, against the 26.0 ps limit. The same circuits
without those wire loads gave 25.26 ps at the same point.

The stage then went to 20 and 10 fins of starving device, and the line bench's
stand-in for the output gate went from a 3+3-fin inverter to the 7+7 fins the gate
really puts on a tap (its 6+6-fin clock pair and its 1+1-fin latch clock inverter).
With both, the line bench at ss, 125 C gives 26.61 ps, still over the limit, with
70.0 % band overlap.

Cause: the first line's bench left out the wire dll.sp adds around the line and
took the output gate as a 3+3-fin load, so its fast end was a few percent
optimistic. The row it met there was not met with the loads the line really has.

Open: band 0 must gain about 0.7 ps at ss, 125 C in the stage itself (more starving
current for the same self-load, or less fixed load on out); the bench keeps the
real loads. The runs were `python3 benches/line.py --corner ss --temp 125` on each
version.

What holds now: the stage is twice its former size (starving devices 40 and 20 fins,
switches 14 and 12 fins, band and trim caps doubled), so the gate, trimsync and wire
loads on each tap are a smaller share of what it drives. With the gate's clock pair
at 12+12 fins and the bench's gate stand-in at 13+13, band 0 at vwin's high threshold
gives 20.59 ps at ss, 125 C (`signoff sim signoff/brume.toml line --corner ss --at
temp=125`). The least slow band end over the six corner and temperature pairs is
42.37 ps (ff, -40 C), and the least band overlap 75.3 % (ss, 125 C).
