# Helper: floating band plates drift after the ring starts

While trying a start from the DC operating point (ring held by en, supply already up) for the helper bench, the band sweep at ss and -40 C read every band about 0.27 % fast and the overlap of bands 0 and 1 fell to 159 ppm. A probe of that deck showed why. In band 15 every band capacitor's switch is off, and the plates y13 and y10 sat near 0 V at the operating point. Once the ring ran, they climbed by 60 to 70 mV over the next 30 ns, pumped through the off switches, and the helper slowed by about 600 ppm over 20 ns as they did. They were still moving at 36 ns.

A plate whose band bit has just been set starts from 0 V in the product too, because its switch held it there, so the same drift follows every band change into a band with more bits set. How long it lasts and whether it upsets the STEER count (256 clk_cal cycles) has not been measured. The helper benches went back to the supply ramp with uic, which is how the rows were met before, and the filter capacitor is given its settled voltage with `.ic`.

What holds now: this is also the settling that the pulling run at ss saw. A free-running deck at ss and 125 C (band 12 code 351, supply ramp with uic as the benches start, 2 ps step, outside CI) read the helper 54 ppm slower at 5 ns than at 2.75 ns, 111 ppm at 12.75 ns and 146 ppm at 38 ns, while the floating plates of bits 3 and 2 moved by 30 to 45 mV and every bias node held. The same deck with those six capacitors taken out stayed within 2 ppm over 20 ns, so the plates are the whole cause. A plate that swings below ground opens its off switch for a moment, which pumps the plate up until its lowest point just stops conducting, and the switch's junction load changes on the way.

Shorting each disabled capacitor through a transmission gate to its ring node (slvt, 4, 2, 1 and 1 fins for bits 3 to 0), so that no plate floats, held the same deck within 1.5 ppm at band 12 code 395. It also made band 15 code 511 at ss and -40 C 5.9 % slower (4.574 against 4.863 GHz in the same kind of deck), which would take helper_high below 4.806 GHz, so it was not kept.

In the product the settling follows power-up, where the bias filters take far longer, and every band change that floats a plate. Over the first 38 ns the helper gains about 1.3 ps of phase on its settled self at ss and 125 C, which is 2.5 ppm on a 256-cycle STEER count and about 5 reference cycles on the first beat after the change. CAL never changes band. The model therefore does not carry it. The pulling run now takes the drift out between idle windows before and after the beat, but a straight line between the two windows (about 12 ns apart) lies above this convex settling. At ss and 125 C the run gives -14.99 ppm mean and 4.86 ppm over the beat (band 12 code 395, 74.8 ppm of drift between the windows, `python3 benches/pulling.py --corner ss` as committed in 83954aa, 362 CPU-seconds on a loaded machine), where it gave -47.05 and 27.3 ppm before. The straight line through the free-running deck's points at the same times misses its middle by 15.4 ppm, so that mean is about all settling. The run now settles for 6 ns and takes 1.25 ns idle windows, which puts them about 10 ns apart on a flatter part of the curve. At the same band and code it gives -9.48 ppm mean and 3.37 ppm over the beat at ss and 125 C (56.4 ppm of drift between the windows). A clocked part of 1.25 beats instead of 1.5 gave -7.85 and 2.81 ppm there, but inside char_helper at ss the helper sat 3.8 % above the taps where its table put it at 5 %, so 1.25 expected beats held less than one and the run failed, and 1.5 beats were kept. With 1.25 beats tt and 25 C gave -0.20 and 2.27 ppm (band 10 code 256, 6.1 % above the taps) and ff and -40 C gave -0.05 and 0.91 ppm (band 10 code 141, 5.1 %). These are standalone runs of `python3 benches/pulling.py --corner C`. Inside char_helper at ss and 125 C the run gives -7.51 ppm mean and 4.15 ppm over the beat (band 12 code 351, 3.8 % above the taps, 52.3 ppm of drift, `python3 benches/char_helper.py --corner ss` on 60b9ec4), at ff and -40 C -0.89 and 2.29 ppm (band 9 code 389, 3.9 %, 5.4 ppm of drift), and the model runs on the figures as char_helper measures them.
