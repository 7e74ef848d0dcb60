# In band 0 the trim reaches less below mid-scale than above it

With the band-switched copies on their plate drivers in bands 0 and 1, the trim's
reach below code 32 grows far more slowly than its caps. In the scratch chain (first
edge from the operating point, 31.25 ps at code 32), band 0 gave:

| bit 2 cap | tt down / up, falling | ss down / up, rising | largest step near code 32 |
| --- | --- | --- | --- |
| 0.16 fF | 5.10 / 7.06 ps | 4.05 / 5.67 ps | 0.30 ps (ss, 31 to 32) |
| 0.216 fF | 5.77 / 9.30 ps | 4.63 / 7.14 ps | 0.27 ps (ss, 31 to 32, bit 5 2 % light) |
| 0.27 fF | 6.19 / 11.19 ps | 5.20 / 8.39 ps | 0.41 ps (ss, 31 to 32) |

Band 2 at the same caps is nearly symmetric (tt, 0.216 fF: 7.05 down and 8.09 up,
falling), and so is band 0 with the copies grounded (line-trim-copy-plate-ties.md).

Cause: in band 0 every copy and every clear bit kicks out the way it is going while
the stage's input is still switching. At low codes those kicks together are a large
share of out's swing, and part of each is taken back through the stage's own switch
that has not yet turned off, so a further clear bit buys less.

Open: a symmetric trim of about 7 ps a side in band 0 needs a stage with more current
to spare at ss, so that the copies can be grounded in bands 0 and 1.

Now: the stage stays on the 5-bit trim. A 6-bit trim of the 5-bit cells as bits 1 to 5 and a bit 0 of
half their step was built on a branch, but its reach is that of the 5-bit trim and its
64-code characterisation never completed a run (char-stage-trim-deck-parts.md), so it
was not taken.
