# Helper jitter: kicks placed on a guessed period missed the sensitivity peak

The jitter estimate took the kick times from the target frequency (4.004 GHz), while the ring at the chosen band and code ran up to 1 % away (3.968 GHz at tt and -40 C). The kicks are spread by the golden ratio, but over 60 cycles a 1 % period error adds about 0.05 of a cycle to every step, and the phases then fell into three clusters near 0.05, 0.55 and 0.95 of the cycle. The largest values of the impulse sensitivity lie between those clusters, so the interpolated sensitivity was too small, and by an amount that changed with the code. At tt and -40 C, band 9 gave 29 ps at code 60 and 41 ps at code 110, and adding 200 fF to the ring's bias lines seemed to bring 41 ps down to 21 ps, which was nearly all this effect.

helpernoise now runs the ring for a few nanoseconds without kicks, measures its own period and places the kicks on it. With that, the same bias-line capacitors gave 37.1 ps against 40.6 ps, and they were left out because they slow the code steps. The extra run costs about 4 ns of simulated time at a 2 ps step, and the kicked run now starts 1 ns earlier, because the filtered reference no longer needs the time.

What holds now: both runs place their edges by cubic crossings and keep their 2 ps step and 3 ns settle. Shorter settings were tried and not kept. A 4 ps step with a 1.5 ns settle moved the jitter by 3 % at tt and 25 C (11.89 to 12.22 ps) and at ss and 125 C (14.33 to 14.78 ps), but at ff and -40 C it read 11.79 ps against 9.44 ps at nearly the same band and code (band 9, code 112 against 110). The 2 ps step with the 1.5 ns settle still read 11.91 ps there, and the 3 ns settle brought it back to 9.38 ps, so at ff the ring has not settled 1.5 ns after the supply ramp, and the edges that set the period for the kicks follow too soon.
