# pd decided later on a slow fb edge

**Seen.** With ref from refbuf (10 ps, 20 to 80 %) and fb a linear ramp crossing vdd/2 at the same instant, up minus dn grew from 0.5 ps with a 10 ps fb edge to 5.1, 8.6 and 12.2 ps with 25, 40 and 60 ps edges (tt, schematic, benches/blocks/pd.sp with the edge-rate sweep, first pd). In the closed loop this put l8 5.5 to 7.2 ps ahead of ph0.

**Cause.** Each half starts on an NMOS stack, which switches near 0.65 vdd, so a slow edge reaches it late. Putting plain inverters in front did not help. A 1+1-fin rvt inverter, with its switching point at 0.50 vdd, moved by 8 ps between a 15 and a 60 ps input edge, because a high-gain stage follows a slow input only after its own output time constant, about gain times C/gm. Two slvt inverters still gave 2.4 ps (build/pd2, tt).

**Fix.** Each input now passes three slvt inverters loaded by diode-connected slvt inverters, then one inverter that restores full swing. Each such stage has a gain near 2 and stays linear through its switching point, so its delay hardly depends on the input edge. The same sweep (benches/blocks/pd.sp, schematic) now gives these values of up minus dn.

| Corner | ref edge (ps) | fb 10 ps | fb 25 ps | fb 40 ps | fb 60 ps |
| --- | --- | --- | --- | --- | --- |
| tt | 10.0 | 0.50 | 0.94 | 1.02 | 0.89 |
| ss | 15.6 | 0.02 | 0.95 | 1.40 | 1.68 |

At ss the 10 ps fb edge is faster than ref's own, so the 1.65 ps spread there overstates the error against ph0. The price is about 85 uA a chain at tt, and each input now presents 0.22 fF (0.19 fF at ss) against 0.10 fF for a refbuf input, taken from the charge drawn on a 60 ps edge.
