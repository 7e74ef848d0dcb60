# At ff the clocked line can't reach a period in band 1

At ff the model calibrates 16 of the 20 seeds at 4 GHz in band 1. Replayed on the
transistor line, clocked for four periods, those lines stay short of 250 ps however far
vctrl goes down. Seed 1 gave 246.0 ps at the model's 0.144 V and 247.2 ps at 0.094 V,
seed 11 245.9 and 246.9 ps at 0.139 and 0.080 V, seed 19 248.7 ps at 0.093 V. The
secant through such runs lands below the bottom of the characterised vctrl range
(0.074 V), and for five more seeds the step along the characterised curve asked for
more delay than band 1's curve holds (244.8 ps at 0.074 V). Ten seeds therefore have
no replayed spacings, and spacing_error has no value at ff (replay at ff on the
parameters of the lead's ff run of main, `python3 benches/replay.py --corner ff
--params ...`).

Cause: not found. At its calibrated vctrl the model's line is about 4 ps longer than
the clocked transistor line (250 against 246.0 ps for seed 1, and the same at tt), and
band 1's slow end at ff lies within those few ps of a period, so the model keeps a band
that the line can't use. In the chip the BAND state would be expected to move such a
part to band 2.

Fix: none yet. The bench lists each such seed with its reason on stderr.
