# Replay at ff: a seed the line can't bring to a period, and a short secant

At ff the model calibrated seed 10 in band 0 at 0.124 V, where the transistor line
with that seed's trims and mismatch gave 235.7 ps, and the band's slowest point in
the characterised walk is 240.8 ps at 0.074 V. The secant step along the walk's
curve then landed at -0.112 V and the whole bench stopped with a bench error.

The other ff seeds ran, but one step along the walk's curve left the line 0.5 to
3.5 ps short of a period (246.6 to 249.5 ps), which shifts each spacing by up to
about 0.4 ps. At tt the same step left the line within 1.9 ps.

Fix: a seed whose line can't reach a period in the model's band is listed on stderr
and leaves spacing_error without a value, while the other seeds still run. After
the first step, up to two secant steps through the seed's own runs bring the line
within 0.2 ps of a period. Why the model finds band 0 at ff when the walk says it
can't reach 4 GHz is not found yet.

What holds now: the bench no longer walks the mean line delay to within 0.2 ps. It
brings the rising line delay to a period (replay-lock-edge.md) in one to four shorter
runs, and a seed whose line can't get there in the model's band still fails alone
with its reason on stderr.
At ff on the present circuits the same happens in band 1 for ten seeds
(replay-ff-band1-short.md).
