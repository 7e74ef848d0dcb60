# A sparser placement made detailed routing slower

**Seen.** Detailed routing takes about three quarters of the flow bench's CPU
(1,392 of 1,918 CPU-s for 4,195 cells in the clean-clone run of 7955536, almost
all of it in the 0th iteration, which ends with about 1,000 violations on M1 to
M3). We tried a sparser placement to ease it, with CORE_UTILIZATION 30 and
PLACE_DENSITY 0.45 in place of 40 and 0.6, on the six-bit brume_ctrl with one
thread (`BRUME_CORES=1 signoff sim signoff/brume.toml flow`).

**Cause.** The 0th iteration ran longer, not shorter: 10.8 minutes to 90 %
against about 9 minutes to 90 % before, with a similar violation count, and
global routing's pin access took 216 s. The larger die gives longer wires and
more routing work, and the violations come from local pin access on M1 and M2
rather than from overall congestion.

**Now.** The run was stopped and the placement settings stay at 40 and 0.6. The
flow's CPU is listed with the other benches' on signoff/pending; a smaller
brume_ctrl is the lever left.
