# Loop bench stops at ff with a 5 ps step

## What was seen
At ff the loop bench's decks stopped on `Timestep too small` at a 5 ps maximum step, each time with the step cut to 6e-24 s. The first cut failed 41 ps into the supply ramp in its four-copy deck. With the new pd and cp the four-copy deck failed at 0.84 ns (node xdll0.xline.xs1.sn) and, with abstol=1e-10, at 0.61 ns (xdll0.xline.xs3.st4). With one deck a band, band 1 failed at 0.59 ns and band 3 at 0.44 ns, both at the drain of the first kit inverter that the ideal reference source drives. trtol=1 got band 1 through but not band 3, and gmin=1e-10, rshunt=1e9 and xmu=0.3 changed nothing. With the drivers written as plain devices, the line of the next revision failed in band 0 at 0.19 ns, at the output of the first inverter (benches/loop.py and scratch copies of its decks, ff, schematic).

## Cause
Not found in full. The failing node rang around 0 V from one step to the next (-6.6, +2.9, -0.6 and +0.5 mV) just before the stop, so the device's drain-source voltage crossed zero at every step, and no step size converged from there. Gear failed at the same instant. Slower source edges, a 1 fF load on that node or a 4 ps step only moved the stop to a later time.

## Fix
Every corner now runs at a 2.5 ps step, and every deck starts with `uic` from 0 V with the supply ramp. That skips an operating point that took about a minute a deck at ff and never converged by gmin or source stepping there anyway. The band 0 deck then ran at ff in 37 s of CPU, against 97 s with the operating point. The cost is kept inside the budget by running only the bands around the one nearest a period and by a 12.5 ns closed-loop run.
