# Helper: a lightly starved ring gave a fine range that moved with the corner

The first helper ring had rvt switching devices of 4 and 6 fins, fixed load capacitance, and starving devices that limited the current only weakly. With an ideal bias current of 40 and then 60 uA we measured the sensitivity alpha = dln(f)/dln(I) at band 0: 0.19 at ss 125 C, 0.31 at tt 25 C and 0.51 at ff -40 C (prototype transients under build/helper/proto, not kept). The fine code range is alpha·ln(1 + X) and the largest step is alpha·X/511, so a DAC sized for 250 ppm at ff gave only a 3.5 % fine span at ss, far short of a band step.

The cause is that the stage delay was mostly the inverter's own delay, which moves with the corner, while the starving current was fixed by the mirror.

We made the switching devices slvt and much wider than the starving devices (48 and 32 fins against 12 and 8, later three times that), so the starving current sets the delay at every corner. With 64 and 96 fins against 8 and 12, alpha was 0.92 at tt 25 C, 0.77 at ss 125 C and 1.03 at ff -40 C in the same prototype runs, and the helper bench now sees fine spans of 9 to 11 % in every band.
