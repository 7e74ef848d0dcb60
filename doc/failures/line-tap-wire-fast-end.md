# Fastest stage delay misses 26 ps at ss, 125 C once the taps carry their wire

With the tap wire loads that dll.sp puts on l1 to l8 (0.15 fF each, times wire and
cfac) and the wire on ph0, nb and pb, the line bench gives 26.86 ps for band 0 at
vwin's high threshold at ss, 125 C, against the 26.0 ps limit. The same circuits
without those wire loads gave 25.26 ps at the same point. The other five corner and
temperature pairs stay within the limit (13.7 to 20.8 ps).

Cause: the line bench left out the wire dll.sp adds around the line, so the fast
end was about 6 % optimistic.

Open: the fast band must gain that margin in the stage (the bench keeps the wire).
The runs were `python3 benches/line.py --corner ss --temp 125` on the stage and
refbuf of the line branch, with and without the wire loads.
