# One-fin trim cells make the bit weights depend on the code

To keep the sixth bit's plate driver (8x bit 2's cell) off the stage before, we first
built bit 2's cell from 1-fin devices, so bit 5 came to 8 fins and the drivers' input
load stayed that of the 5-bit trim. In the scratch chain at tt, band 0, 31.25 ps at
code 32, the bit weights measured from code 0 were about half of what the same bits
moved near mid-scale: the falling edge reached 3.86 ps below code 32 and 6.73 ps
above it, with bit 0 worth 0.096 ps from code 0 and 0.154 ps from code 32.

Cause: each plate driver also drives its plate's wire (0.15 fF on u, w and the copy's
x), which is larger than bit 2's cap. With one fin the plates swing late, and a late
plate gives back less charge when the stage is fast, which it is at low codes.

Fix: the 2-fin cell came back, with the larger bits its exact copies. The same chain
then gave 5.10 ps below and 7.06 ps above mid-scale (falling, bit 2 at 0.16 fF), but
the plate drivers of that 6-bit trim loaded the stage before with 34 fins of each
type instead of 18.

Now: the stage stays on the 5-bit trim. A 6-bit trim of the 5-bit cells as bits 1 to 5 and a bit 0 of
half their step was built on a branch, but its reach is that of the 5-bit trim and its
64-code characterisation never completed a run (char-stage-trim-deck-parts.md), so it
was not taken.
