# phmux: a wide low-trip branch that never reset in steady clocking

**Seen.** To bring each tap's own branch under 0.1 ps at ss, we first gave it a 1,024-fin slvt input NMOS, a 32-fin PMOS and 256-fin tristates. The branch-sigma bench, which then measured the first rising edge after power-up, gave 0.090 ps at ss, 0.052 ps at tt and 0.034 ps at ff (schematic). The phmux block bench at tt then found no cka or ckb edge on any path. A run of one branch clocked at 4.8 GHz at ss showed pb stuck near 0.2 V and the bus near 0.6 V just before each rising edge, and the delay moved by 2.6 ps over the first four edges.

**Cause.** A low trip leaves pb only the short part of the period in which the tap sits below about 0.1 vdd to rise. The pb node carried the drains of 1,024 fins and the gates of both tristates, and each bus carried eight 256-fin tristate drains, far too much for the 32-fin PMOS and the 16-fin tristate NMOS to restore in that time. The bench could not see it, because every node had settled during the supply ramp before its single edge.

**Fix.** The bench now measures the second rising edge at 4 GHz, one period after the first, so a branch that does not reset gives a different delay and a different sigma. The branch was rebuilt with an lvt input, a 64-fin PMOS and tristates of 96 and 24 fins. At ss and 4.8 GHz pb is back at 0.65 V and the bus at 0 V 20 ps before the next edge, and the delay moves by 0.13 ps from the first edge to the second. On the earlier designs the first edge gave per-device sensitivities up to 25 % off the steady ones, in both directions.
