# Replay runs need two periods after the snapshot

**Seen.** The replay starts every run from a snapshot of the nominal line, taken after four clocked periods at the lock point, with the seed's trim levels and bias written over it. With the measured edge pair one period after the snapshot, seed 5 at tt (codes 17, 9, 16, 11, 27, 17, 11, 19 at 0.1684 V, 33 mV under the snapshot's vctrl) read spacings up to 0.12 ps away from a run clocked four periods, and seed 10 (at the snapshot's vctrl with its own codes) 0.09 ps away from two periods. Measured on the first edge pair, seed 5's line was 1.0 ps short and its spacings up to 0.4 ps off.

**Cause.** The trim plates and the starved nodes hold their mid-scale values from the snapshot, and rbias starts from its own operating point at the new vctrl while the line's nodes do not. They settle over the first periods. The seeds in the stage characteriser keep mid-scale and the snapshot's vctrl, and one period was enough for them (0.05 ps against four periods from rest).

**Fix.** Replay runs measure after two periods. Seed 5 then came within 0.03 ps of four periods (tt). A run costs about 30 % more than with one period.

**Now.** ngspice's own snsave and snload were not used. They need a `stop` and a resume, which ended ff runs on "Timestep too small" in two earlier benches (char-stage-lanes-resume.md, replay-stop-resume-ff.md), and every seed's deck differs from the snapshot's in its delvtrand draws.
