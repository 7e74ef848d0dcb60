# Helper: floating band plates drift after the ring starts

While trying a start from the DC operating point (ring held by en, supply already up) for the helper bench, the band sweep at ss and -40 C read every band about 0.27 % fast and the overlap of bands 0 and 1 fell to 159 ppm. A probe of that deck showed why. In band 15 every band capacitor's switch is off, and the plates y13 and y10 sat near 0 V at the operating point. Once the ring ran, they climbed by 60 to 70 mV over the next 30 ns, pumped through the off switches, and the helper slowed by about 600 ppm over 20 ns as they did. They were still moving at 36 ns.

A plate whose band bit has just been set starts from 0 V in the product too, because its switch held it there, so the same drift follows every band change into a band with more bits set. How long it lasts and whether it upsets the STEER count (256 clk_cal cycles) has not been measured. The helper benches went back to the supply ramp with uic, which is how the rows were met before, and the filter capacitor is given its settled voltage with `.ic`.
