# KLU loses the operating point of the line decks

With `.option klu` the operating point of the trim sweep chain failed at tt for
band 2 at vwin's low threshold, and that of the line bench failed at tt and ff at
-40 C (band 1 at the slow threshold, band 3 at the fast one). Dynamic and true gmin
stepping and source stepping all failed, and the runs stopped on "Timestep too
small" at node ref. The same decks found their operating point with the default
solver.

Fix: every deck that needs an operating point (line bench, trim sweep, vctrl walk,
power-up of the lanes) uses the default solver. KLU stays only in the lanes runs
that start with every node held by `.ic`, where Newton converges at once, and
there it cut the run time by about 30 % at tt.
