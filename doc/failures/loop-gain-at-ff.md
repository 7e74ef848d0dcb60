# Loop gain per cycle above 0.4 at ff

**Seen.** With C_ctrl at 250 fF the loop bench measured a gain of 0.451 a cycle (382 MHz) at ff in band 3, with a line gain of 1027 ps/V at lock (benches/loop.py, ff, schematic, 2.5 ps step). The plan allows 0.4 at any band and corner. With 300 fF the same bench gave 0.217 a cycle (156 MHz) at tt in band 1 with the replica refbuf, at 875 ps/V.

**Cause.** The pump current comes from a resistor, so it rises as rfac falls, while C_ctrl falls with cfac. At ff both move the gain up by about 1.6 times before the line gain itself, which is also highest there.

**Fix.** C_ctrl is 520 fF, sized for about 0.125 a cycle at tt, which leaves ff at about 0.22 by the ratio above. The preset switch grew to 24 fins a side so that the larger capacitor still reaches vpre within the 1 ns that the loop bench holds pre.
