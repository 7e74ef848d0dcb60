# hdac: per-code currents from a transient were not trustworthy

We tried to get the current of every DAC code from one transient of hdac into the helper's input mirror, through a zero-volt probe, so that the helper bench could combine it with a measured df/dI. At tt -40 C code 0 read 43.461 uA and code 1 read 43.349 uA, a fall of 112 nA where one count is about 9 nA, while the ibias node rose by 8 uV as one count should make it. Codes 1 to 511 lay on a straight line. Tightening reltol to 1e-4 did not change it, and 1e-6 made the run too slow to finish. We did not find the cause. The difference is 0.26 % of the total, close to the solver's accuracy on a branch current.

Before that, idle DAC elements left their nodes floating, and they drifted towards vdd and leaked into ibias. We added dump paths (n_v*) so that an idle element sinks its current to vss.

The helper bench now measures the frequency step itself, by transient, at code 0 to 1 in the fastest and the slowest band and at the carries 63 to 64 and 255 to 256 in the slowest band. At tt -40 C code 0 to 1 raised the frequency of the slowest band by 212 ppm (first helper bench run), so the helper does not see the fall that the probe showed. The hdac block bench, with the later three-times-wider hdac at tt 25 C, gives 155.547 uA at code 0 and 155.577 uA at code 1.
