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

**Now.** With the curves taken from the clocked line and the replay inside the model bench (`signoff sim signoff/brume.toml model --corner ff`, commit 2c0f516), the model calibrates 10 of the 20 seeds at 4 GHz in band 1, and three of them (seeds 1, 2 and 15) still can't reach a period there: seed 1 gave 247.67 ps at 0.119 V and 248.01 ps at 0.076 V. The line's curve put band 1's 4 GHz point at 0.104 V, under vwin_lo (0.110 V), where the curve is almost flat (60 ps/V for the line). The stage characteriser had taken band 1 as the lock point from the chain's curve (0.150 V), and it now finds the lock point again on the clocked line's curves, which moves it to band 2 at ff. Whether the model then leaves band 1 is up to the controller's BAND rules.

Since then each band's curve carries its own clocked line factor: the stage
characteriser clocks the line alone with its tap loads at 4 GHz at each band's 4 GHz
point (held between the thresholds), and the lock band's factor again from the line
with its lanes. In the model bench's ff run on these curves band 1 no longer reaches
31.25 ps a stage anywhere on its curve, 16 of the 20 seeds calibrate in band 2, and the
four that still end in band 1 (their offsets and codes make their lines long enough)
reach a period on the transistor line too: every seed replayed, and spacing_error at
ff read 2.193 ps.
