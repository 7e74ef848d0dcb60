# phmux: the far tap's edge holds the branch above 0.1 ps at ss

**Seen.** With a 1,024-fin lvt input NMOS and a 96-fin PMOS, the branch-sigma bench (second edge, 20 seeds) gave 0.101 ps at ss, 0.060 ps at tt and 0.032 ps at ff. That input puts 64 fF on every far tap (tt, charge taken from a ramp on all eight inputs), and with it on tap 4 of both spines the gating bench at ss gave a shortest pulse of 37.18 % (even4, 92.94 ps) against the 40 % row. Going to 1,280 fins gave 0.104 ps at ss, so more width no longer helped.

**Cause.** At ss the far tap rises at only 8 to 9 mV/ps near the trip, and the input's own gate slows it further, so each millivolt of input threshold costs 0.11 to 0.14 ps almost whatever the width. Reaching 0.1 ps with the tristates and the PMOS added takes about 0.7 mV of trip sigma, which is about a thousand fins. The spine pays for that load on one edge. Clocked steadily at ss, the 64 fF input delayed the even spine's rising edge at tap 4 by 10.8 ps and its falling edge by only 3.3 ps, so its high pulse shrank (the odd spine's edges moved by 8.8 and 7.7 ps).

**What holds now.** The input is 384 lvt fins with a 64-fin PMOS, 25.6 fF a tap at tt. The branch-sigma bench (muxsigma's measure at each corner, schematic, b049ea7) gives 0.124 ps at ss, 0.092 ps at tt and 0.074 ps at ff, and the gating bench at ss (`signoff sim signoff/brume.toml gating --corner ss`, ff0ad1e) gives 40.21 % (40.44 % with a 32-fin PMOS, whose branch gave 0.135 ps), so there is no room for a wider input. The branch reaches 0.1 ps at ss only if the spine keeps its pulse with about 60 fF more on tap 4, or if the far tap's edge gets faster.
