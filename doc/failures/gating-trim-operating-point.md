# Gating bench changed trims with the line 36 ps longer than a period

**Seen.** With the DLL's wire loads added to the gating bench (0.15 fF on ph0, l1 to l8, nb, pb and each gate output), its trim half at tt gave min_pulse 39.64 %, below the 40 % row. The line ran at 286.4 ps during the trim changes, not at the 250 ps period the loop holds.

**Cause.** The bench picks vctrl by interpolating between two probe points 0.21 V apart (310.0 ps at 0.140 V and 194.2 ps at 0.350 V in band 1). The delay bends with vctrl, so the straight line between them missed by 36 ps. A slower line stretches the stage edges, and the duty error at the taps grew with it.

**Fix.** The line is probed once more at the interpolated vctrl and one secant step is taken towards the probe point on the other side of a period. At tt the line then ran at 245.0 ps (vctrl 0.285 V) and min_pulse came out at 44.85 % (gating bench, tt, schematic).
