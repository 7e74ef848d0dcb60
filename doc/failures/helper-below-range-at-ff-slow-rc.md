# The helper stays below 3.2 GHz at ff with slow passives

## What was seen
At ff, 0.735 V, −40 °C with R and C +20 % (the ff_slow_rc crossing, which the specification's ±20 % passives allow), `python3 benches/helper.py --corner ff --at rfac=1.2 cfac=1.2` (hdac, helper and hbuf with the samplers' and div8's loads, schematic, run outside CI on 2026-12-22, 92 CPU-s) stopped on its own measure. Band 6 at code 511 gave only 2 rising edges in its 1.5 ns window, and the bench's windows are sized for 1.7 GHz and up. Read from that run's table by the mean edge spacing in each window, the fastest setting, band 15 at code 511, ran at about 3.02 GHz (4 edges in 1.5 ns) and band 0 at code 0 at 1.13 GHz. At ff with its own passives (R and C −20 %) the same bench gives 2.39 to 5.96 GHz. No band reaches 600 to 1,200 ppm above a 3.2 to 4.8 GHz reference, so by the controller's rule STEER runs off the fastest band and start-up ends in err. The logic bench has no case at this crossing.

## Cause
hdac's reference is a beta multiplier, whose current falls with the square of its resistor. The band capacitors grow with C. Going from R and C −20 % to +20 % thus cuts the bias current and adds load at once.

## Fix
Not made. The crossing is listed as failing (review:crossings), and the datasheet's operating conditions say R and C +20 % with fast transistors is not supported. A repair needs a helper bias that does not fall with R squared, or more range in the fast bands. The helper bench would also need windows long enough for 1.1 GHz to print its figures at this crossing.
