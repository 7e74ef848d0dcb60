# Seed runs measured in the first period after the snapshot

**Seen.** To shorten the stage characteriser's 20 seed runs we measured the edge pair in the first period after the clocked snapshot instead of the second (warm 0 instead of 1). Seeds 1 and 5 at tt, on the parameters and snapshot of the clean-clone run of 7955536, read their rising far-tap spacings 0.02 to 0.065 ps longer than the characterised warm-1 runs, with every spacing moving the same way, and their falling spacings within 0.022 ps. Each run took 20 to 21 CPU-s against about 26 CPU-s.

**Cause.** The snapshot holds the nominal line's edges in flight. With a seed's delvtrand draws those edges reach the spines at other times than the snapshot assumed, and the first edge pair still carries that.

**Fix.** None taken. The shift goes straight into every seed's offsets, and through them into the model and the replay's predicted vctrl, for about 120 CPU-s a corner. The seed runs stay at one period.
