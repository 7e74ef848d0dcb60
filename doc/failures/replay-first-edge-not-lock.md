# Replay bench measures the first edge through a line at rest

The replay bench takes the far-tap spacings from the first rising and falling edge
through a line that starts from its operating point. In lock the line carries an edge
in every half period, and the first edge is not like the later ones. We clocked seed 1's
replay deck at tt (its trims and mismatch, vctrl 0.1775 V, 2 ps step) for five periods
at 4 GHz. The rising line delay was 248.2 ps on the first edge and 255.3, 256.2, 255.3
and 255.0 ps on the next four, the falling one 251.8 ps and then 263.2 to 260.9 ps.
The rising spacing errors moved by up to 1.2 ps from the first edge to the fifth, and
still by up to 0.16 ps from the fourth to the fifth.

Cause: partly found. The stages share nb and pb with no decoupling, so every switching
stage kicks the bias of the others. On the first edge stages 1 to 4 switch with no other
edge in the line. The same deck with the falling edge taken out moved the rising line
delay by 5.3 ps and its spacings 5 to 8 by 0.9 to 1.9 ps. What settles over the
following nanosecond is not found.

Fix: not made. A run in periodic steady state needs five or more periods, about three
times the present run, and the bench would no longer fit its CPU budget. Until then
spacing_error from this bench is the first-edge figure, and the bench says so where it
prints it. The runs were made by hand from the replay's seed 1 deck with a longer stop
time (1,720 ps) and with the reference's falling edge removed.
