# Loop gain per cycle above 0.4 at ff

**Seen.** With C_ctrl at 250 fF the loop bench measured a gain of 0.451 a cycle (382 MHz) at ff in band 3, with a line gain of 1027 ps/V at lock (benches/loop.py, ff, schematic, 2.5 ps step). The plan allows 0.4 at any band and corner. With 300 fF the same bench gave 0.217 a cycle (156 MHz) at tt in band 1 with the replica refbuf, at 875 ps/V.

**Cause.** The pump current comes from a resistor, so it rises as rfac falls, while C_ctrl falls with cfac. At ff both move the gain up by about 1.6 times before the line gain itself, which is also highest there.

**Fix.** C_ctrl went to 520 fF, sized for about 0.125 a cycle at tt. On the same line the loop bench then gave 0.122 a cycle (82.6 MHz) at tt and 0.221 (159 MHz) at ff. The preset switch grew to 24 fins a side so that the larger capacitor still reaches vpre within the 1 ns that the loop bench holds pre.

**What holds now.** The line's next revision (starving devices of 16 and 8 fins) halved the line gain at tt to 403 ps/V in band 2, and 520 fF gave only 0.058 a cycle (38 MHz), too slow to settle in the run. C_ctrl is now 250 fF, which gives 0.120 a cycle (81 MHz) at tt in band 2 but 0.449 at ff in band 3, where the line gain is 1138 ps/V. The spread from tt to ff is 3.75 times, 2.8 from the line and the rest from the pump, so no single C_ctrl gives 80 MHz at tt and stays below 0.4 at ff (300 fF would give about 0.10 and 0.37). This stays open. A pump current that follows the line's own starving current would take out most of the spread. Only the lock band is measured at each corner, so the other bands' gains at their own lock points are not known yet.

**Now.** The pump copies rbias's PMOS diode (a sixth of it into a 3-fin diode, 16 fins of sink), so Icp is about 0.9 of the line's starving current and the loop gain follows the line's gm rather than gm/I. With C_ctrl still at 250 fF, the loop bench (signoff sim of the loop bench, schematic, 2.5 ps step) gave 0.120 a cycle at tt in band 2, 0.062 at ss in band 0 and 0.361 at ff in band 3 (1,105 ps/V). The band gain bench (benches/bandgain.py) walks every band and takes the gain at every segment that can lock between 3.2 and 4.8 GHz inside vwin's window, with the pump's DC sink current. It gave at most 0.162 at tt (band 2, 0.30 V) and 0.278 at ff (band 3, 0.28 V, the loop bench's own lock point). Its DC current reads about 1.3 times low against the loop bench at the same point, so the worst gain at ff is the loop bench's 0.361. The ss loop is slow enough that the loop bench's closed run went to 15 ns.

**After the stage was doubled.** On the doubled stage the tracking sink left 2.39 ps of static error at ff against a 7.56 ps preset, so the loop bench's settling check failed and ff read as not locked. The sink takes the fixed reference again. The ff loop bench on the doubled stage with the fixed sink (`signoff sim signoff/brume.toml loop --corner ff`, schematic, 2.5 ps step) locked with 0.61 ps of static error and 0.419 a cycle at 1,190 ps/V, so the gain at ff is again just over 0.4 and the row stays listed. pb stays wired to cp for a tracking sink with a floor current.
