# Operating point of the line with its gates and spines

The deck of the line with its eight gates and spines (about 1,100 devices) needed
15 to 24 s of gmin stepping for its operating point at tt, more than its 560 ps
transient. With delvtrand on every device (seed 1, tt) gmin and source stepping
both failed and the run stopped on "Timestep too small". At band 0 (tt, vctrl
0.244 V) the nominal deck failed the same way. A plain `op` ignores `.ic`, so the
gate latches settled closed and the first edges never reached the far taps.
Starting the transient with `uic` from an operating point left the devices'
internal nodes at zero, and the line rang for about 100 ps before the first edge.

Fix: once a corner, the nominal deck powers up from zero with `uic` (the supply
ramps in 100 ps, ph0 pulses once to write the trim and gate latches, and the bias
settles for 1 ns). Every later run (the nominal line and each seed) holds every
node at the state reached with `.ic`, so Newton converges at once (1.3 s at tt),
and the first edge comes 60 ps after the nodes are released. With delvtrand set to
zero the seed deck reproduced the nominal far-tap spacings exactly (tt, band 0).
