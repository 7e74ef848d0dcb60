# Loop preset misses at ff on the doubled stage

**Seen.** After the line's doubled stage was merged, the loop bench at ff (signoff sim of the loop bench, schematic, 2.5 ps step) put the preset at an initial error of -0.30 ps, a miss of 96 % against -T/32, and the bench stopped on its 25 % check. The loop itself held at -2.38 ps with the detector's lock set. Its three open-loop points in band 3 were -92.0 ps at 0.367 V, -57.5 ps at 0.307 V and +38.4 ps at 0.221 V, and the fitted gain was 0.108 a cycle at 1,215 ps/V.

**Cause.** The new stage bends much harder over the 146 mV that the three points span, so the parabola through them lands about 7 ps off. The pump copies rbias and not the stage, so the doubled stage also seems to have lowered the gain per cycle at ff from 0.361 to the 0.108 fitted here, a fit over only a few ps of error.

**Fix.** The bench now takes up to two more open-loop points, each from the parabola through the three points nearest the target, until one lies within a tenth of a quarter stage. At ff the extra points gave -0.59 ps at 0.2569 V and -8.47 ps at 0.2634 V, and the preset then missed by 3.4 % (loop bench at ff, fixed sink).
