# Helper bench: a code step read several ppm off, and a slow drift adds to it

The helper bench took each frequency as the count of rising crossings over a window divided by the time from the first to the last, with the crossings interpolated linearly on a 4 ps step. At tt and -40 C it gave 189.1, 185.3, 25.4 and 66.9 ppm for the steps at band 15 code 0 and band 0 codes 0, 63 and 255. Fitting a line to every edge of the same waveform (cubic crossings) moved these by up to 4 ppm, and shorter windows cut from it moved them by up to 20 ppm.

Cause: on a fixed step the simulator misplaces each edge by an amount that depends on where the edge falls between two time points. That position walks slowly along the run (in band 0 by about a third of a step a cycle), so a window that does not hold whole turns of it keeps part of the error, and the two windows of a pair start at different positions. Counting from the first to the last edge puts the error of two edges at full weight.

Fix: helper.frequency fits a line to every edge of the window, each placed by a cubic, and adds one harmonic of the edge's position between time points to the fit where the positions cover the whole step. Against a 2 ps run of the same schedule (a separate deck of the band 0 and band 15 pairs with 10 ns windows at tt and -40 C), the band 0 steps at an 8 ps step then agree within 3 ppm for windows of 4 ns and more. The band 15 step read about 9 ppm low at 8 ps with any window, so that pair now runs in its own deck at 4 ps, where it reads 191.6 ppm against 188.9 ppm at 1 ps on the same schedule. At ff and 125 C, where band 15 runs at 6.8 GHz and the old bench read that step as 234.3 ppm (the largest step of the six runs), the 4 ps deck reads 219.0 ppm and a 1 ps run of the same schedule 219.7 ppm.

We also found a slow upward drift of about 0.5 to 1 ppm per ns in the first tens of nanoseconds of every helper transient at tt and -40 C, seen in consecutive 1.5 ns windows of the 2 ps run. It adds to each step in proportion to the time between the centres of its two windows, which is 6 ns now and was 8 ns before. It is not taken out. The 2 ps run above, with 13 ns between its windows, read band 15's step as 201.1 ppm, which is about this drift on top of the 1 ps figure.

The main transient first ran at 8 ps. At ff and -40 C it stopped on "Timestep too small" 63.6 ns in (trouble with node en, inside band 8's window at code 511), and so did the same deck with en driven through 100 Ohm instead of 1 kOhm (52.0 ns), with a 1 fF wire load on en (63.8 ns), with en driven by a 1-fin inverter (58.1 ns) and at a 7 ps step (77.3 ns). At 6 ps it ran to the end, so the main transient runs at 6 ps. The 6 ps step was not compared with a 2 ps run on its own.
