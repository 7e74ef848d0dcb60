# Trim change that never reached the stage

## What was seen
The first trim-change runs of the gating bench at tt drove all five trim inputs of stage 2 from one shared inverter (a starved one first, then a plain 4-fin one). With the 4-fin inverter the trim net never rose above 0.42 V, the latch inside trimsync stayed at 0.18 V, and the stage delay moved by 0.06 ps between codes 0 and 31 (build/gating/tt, gating_trim).

## Cause
Each trimsync input is a pass gate into a latch whose keeper is always on. While a latch is open, its keeper pulls back on the input net through the pass gate, and five of them held the shared net at 0.42 V.

## Fix
The bench drives every trim bit from its own INVx1-sized inverter, as the logic's cells will. The latch then follows within one low phase of the stage output, and stage 2 moves by 5 ps at tt. The bench also fails now when a trimmed stage moves by less than 1 ps, so a trim that does not arrive can never pass as glitch-free.
