# hdac bench stopped at tt on its code steps

**Seen.** The hdac block bench at tt stopped at 15.0006 ns with "Timestep too small ... trouble with node vc2#branch", the instant the code0 source stepped. The old runner would have failed on it as well, so no hdac figure had come from this deck for a while.

**Cause.** The nine code inputs were ideal sources with 20 ps edges straight on the DAC's inverters.

**Fix.** Each code now comes through 1 kΩ, about a logic output's resistance, with 1 fF of wire. The deck then ran at tt (155.3 µA at code 0, 172.5 µA at code 511) in 19 CPU-seconds.
