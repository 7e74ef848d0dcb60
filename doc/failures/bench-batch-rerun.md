# Block decks ran twice and hid a failed measure

**Seen.** With the runner matching failed measures of any name, the rbias block bench at tt stopped on `ratio_hi_lo = failed` and the div8 bench on `ratio = failed`. Both figures had been printed correctly a few lines earlier in the same log.

**Cause.** In batch mode ngspice runs a deck's analysis once more after the `.control` block when the netlist holds `.meas` lines. In the second run every `.meas ... param=` failed with "insertnumber: fails". block.py read only the part of the log before "analysis done", so the failures went unseen, and each such deck cost twice its CPU time.

**Fix.** The rbias, div8, vwin and hdac decks end their `.control` block with `quit`, so the analysis runs once. The two benches then gave ratio_hi_lo 4.887 and ratio 8.000 at tt, and div8 and vwin took 6 and 12 CPU-seconds instead of 12 and 26. The decks of hbuf, helper, refbuf and trimsync have the same pattern and still run twice.
