# Helper pulling: most of the first figure was simulator error

The first pulling run (benches/pulling.py at tt, reltol 1e-3 and a 2 ps maximum step) gave 46.5 ppm of mean shift and 14.9 ppm over the beat, and we took it as sampler kickback through hbuf. A shorter run of the same kind at tt (band 8, code 290, helper 4.4 % above the taps) gave 28.1 ppm mean and 11.7 ppm over the beat. While the samplers were idle the helper's period scattered by 4.8 ppm from cycle to cycle, and once they were clocked by 31.6 ppm.

The cause is the simulator's truncation error. Every sampler clock edge forces a time point at a place that slides along the helper cycle with the beat, and at reltol 1e-3 the ring's period moves with where those points fall. That is a frequency shift which depends on the sampling phase, which is exactly what the bench measures.

The same deck at reltol 1e-4 and a 1 ps step gave 5.9 ppm mean and 1.5 ppm over the beat, and at reltol 2e-5 and 0.5 ps it gave 1.3 ppm and 0.55 ppm (262 CPU-seconds, outside CI). The figures fall with every tightening, so the pull itself is no more than 1.3 ppm mean and 0.55 ppm over the beat at tt. The pulling run in char_helper now uses reltol 1e-4 and 1 ps, which costs about twice the first setting. Its figures still carry some of the simulator's error. At tt they came out at 5.9 and 6.6 ppm mean (1.2 and 0.76 ppm over the beat), but at ss 125 C two runs at 4 % and 5 % offset gave -8.4 and +14.2 ppm mean (0.72 and 0.92 ppm over the beat), so there the mean is resolved only to about 15 ppm. hbuf was not changed.

What holds now: most of the remaining error came from the pulse corners of the tap sources (see the note on the tap pulses' breakpoints). With sines on the tap drivers, still at reltol 1e-4 and 1 ps, char_helper's pulling run at tt gives -1.74 ppm mean and 1.40 ppm over the beat, where the pulses gave 4.6 and 1.74 ppm.
