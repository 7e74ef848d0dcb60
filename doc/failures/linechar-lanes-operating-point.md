# Operating point of the line with its gates and spines

The deck of the line with its eight gates and spines (about 1,100 devices) needed
15 to 24 s of gmin stepping for its operating point at tt, more than its 560 ps
transient. With delvtrand on every device (seed 1, tt) gmin and source stepping
both failed and the run stopped on "Timestep too small". A plain `op` ignores
`.ic`, so the gate latches settled closed and the first edges never reached the far
taps. Starting the transient with `uic` instead left the devices' internal nodes
at zero, and the line rang for about 100 ps before the first edge.

Fix: one operating point a corner comes from a 0.2 ps transient of the nominal deck
with the trim and gate latches held by `.ic`. Every later run (the nominal line and
each seed) holds every node at that point with `.ic`, so Newton converges at once
(1.3 s at tt), and the first edge comes 60 ps after the nodes are released. With
delvtrand set to zero the seed deck reproduced the nominal far-tap spacings exactly.
