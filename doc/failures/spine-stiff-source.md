# Timestep too small in the gate bench at ff

## What was seen
The gate block bench aborted at ff with `Timestep too small; time = 3.24633e-10 ... trouble with node "ckc"` and then failed on every measurement.

## Cause
The copy of the gate that measures the ck input charge was driven by a 10 ps edge through 100 ohm into about 0.3 fF, a 30 fs time constant. At the fast corner ngspice could not step across the falling edge.

## Fix
That source is now 1 kohm with 20 ps edges (0.3 ps), and every bench source resistor into a stage-like driver carries 1 fF of wire. The gate bench then ran at tt, ss, ff and both crossings.
