# Helper pulling: the tap pulses' corners read as pulling

To shorten the pulling run we tried a 2 ps step at reltol 1e-4 (tt, band 10 code 138, helper 4.0 % above the taps, `benches/pulling.py` deck from char_helper). The mean pull went from 4.6 ppm at 1 ps to 30.4 ppm, while the swing over the beat stayed near 1.8 ppm, and the run cost 109 CPU-seconds against 135.

Cause: the far taps were driven by pulse sources with 15 ps edges. Every corner of a pulse is a breakpoint, where ngspice cuts its step and restarts the integration at first order. Those points slide along the helper cycle with the beat, so they perturb the ring by an amount that depends on the sampling phase, which is what the run measures.

Fix: the tap drivers now take sines, which have no breakpoints after their start. The drivers square them up, so the sampler clock at cka has the same 4.5 ps rise and 131 ps high time as before, about 11 ps later. On the same deck at 1 ps and reltol 1e-4 the mean pull went from 4.6 to -1.75 ppm and the swing from 1.74 to 0.82 ppm. With sines a 2 ps step still did not hold (1.68 ppm mean, 5.41 ppm swing), and neither did reltol 1e-3 at 2 ps (-2.99 and 2.30 ppm, with about ±20 ppm of period noise while idle against ±3 ppm at 1e-4), so the run stays at 1 ps and reltol 1e-4.

A shorter settle before the idle window was tried and not kept. At tt the helper is within about 10 ppm of its final frequency 1 ns after the start, but at ss and 125 C (band 12 code 364, helper 4 % above the taps) its frequency fell steadily through the whole run, by about 190 ppm from 1 ns to 12 ns, before and after the clocks started. With a 2 ns settle the mean pull there read -76.1 ppm and the swing 32.6 ppm. The run measures the pull against the idle window, so that fall reads as pull, and it is likely most of the ss figure of DR-6 (-40.7 ppm mean and 29.7 ppm over the beat with the 4 ns settle). The settle stays at 4 ns, where the sine-driven run at ss and 125 C gives -47.1 ppm mean and 27.3 ppm over the beat (band 12 code 351), tt and 25 C gives -1.74 and 1.40 ppm, and ff and -40 C gives -4.22 and 4.22 ppm, with no fall to be seen at tt or ff. The fall at ss is not explained yet.

What holds now: the fall at ss comes from the floating band plates (see the note on them), and the run now measures the free frequency before and after the beat and takes the drift between them out.
