# Replay bench measured the first edge through a line at rest

The replay bench took the far-tap spacings from the first rising and falling edge
through a line that starts from its operating point. In lock the line carries an edge
in every half period, and the first edge is not like the later ones. We clocked seed 1's
replay deck at tt (its trims and mismatch, vctrl 0.1775 V, 2 ps step) for five periods
at 4 GHz. The rising line delay was 248.2 ps on the first edge and 255.3, 256.2, 255.3
and 255.0 ps on the next four, the falling one 251.8 ps and then 263.2 to 260.9 ps.
The rising spacing errors moved by up to 1.2 ps from the first edge to the fifth. At the
model's vctrl the first edge gave 238.5 ps at tt and 237.8 ps at ff (seed 1), and the
seventh 245.9 and 246.0 ps. At ff 17 of 20 seeds sit in band 1, whose characterised
first-edge curve ends at 244.8 ps, so the first-edge replay could not bring them to a
period at all.

Cause: partly found. The stages share nb and pb with no decoupling, so every switching
stage kicks the bias of the others, and on the first edge stages 1 to 4 switch with no
other edge in the line. The same deck with the falling edge taken out moved the rising
line delay by 5.3 ps and its spacings 5 to 8 by 0.9 to 1.9 ps.

Fix: the replay clocks the line for four periods and measures the fifth edge pair. From
the fourth period on the spacings stayed within 0.05 ps of the seventh edge's at tt and
0.01 ps at ff (seed 1 at the model's vctrl, decks run by hand for seven periods). Each
run costs about 2.7 times the first-edge run, and the seeds' first runs now land up to
4.5 ps from a period instead of 1.1 ps, so the replay at tt took 35 runs and 1,512 CPU-s
against 22 runs and 433 CPU-s before (`python3 benches/replay.py --corner tt --params
...` on the parameters of main aaecc4b). The worst rising spacing error went from 3.35
to 2.90 ps, and each seed's worst spacing moved by 0.6 to 1.0 ps.

What holds now: the replay runs inside the model bench and starts every run from a snapshot of the nominal line clocked four periods at the lock point, measuring two periods later (replay-snapshot-warm.md).
