# Loop bench stops at ff with a 5 ps step

## What was seen
At ff the first deck of the loop bench (four DLL copies with vctrl held, trap, 5 ps maximum step) aborted 41 ps into the supply ramp with `Timestep too small ... trouble with node "xdll0.ph0"`, after four minutes of ever smaller steps (benches/loop.py, ff, schematic, scratch tree with the line's dummy loads added). The same deck failed with the supply present from the start and `uic` (at 252 ps, node xdll0.xgate5.x_n), with `itl4=100` and with gear integration (at 234 ps, node xdll0.xgate4.bb). It ran at a 2.5 ps step. A single copy ran at 5 ps, and removing one block or another made it pass or fail at random, so no one net is to blame.

## Cause
Not found. The step collapses to 6e-24 s, so the Newton iteration fails at every step size, which looks like a point where the device model is hard to converge from a 5 ps guess rather than a stiff node. At ff the devices are fastest and the passives 20 % smaller, so the internal nodes of the gates move most within one step.

## Fix
None in the circuit. With `--step 2.5` the whole bench ran at ff and locked (locked = 1, static error 6.1 ps, 1201 s of CPU). The bench keeps 5 ps by default, so the lock row at ff fails by a simulator stop until either the step goes to 2.5 ps for every corner, at about twice the CPU time, or the cause is found.
