# Calibration can't finish with the characterised trim step

**Seen.** The model was run at tt with the stage.json that benches/char_stage.py
wrote at 09:15 (build/model/trial), the pump.json of benches/char_pump.py and
the placeholder helper. Seed 1 at 4 GHz locked in band 1, steered the helper
to 709 ppm and entered CAL, where six bang-bang passes ended in err with trims
at 0 and 31 (20, 24, 8, 31, 18, 0, 28, 2). The spacing errors left were up to
0.73 ps.

**Cause.** stage.json gives a trim step of 0.0032, 0.0056, 0.0068 and
0.0061 ps for bands 0 to 3, so the whole code range moves a stage by about
0.2 ps, where the plan asks for ±4 ps at an LSB of at most 0.3 ps. The
per-stage offset from Vt mismatch alone is 0.46 ps sigma in band 1 (kdl of
744 ps/V, starving devices of 6 and 12 fins), so no code can take it up and
the three-way compare never holds or turns back. The model's own LSB
measurement agrees, reading an equal band 50 times narrower than at
0.26 ps a code.

**Fix.** Not in the model. Either the trim capacitors do not reach the stage
output in spice/stage.sp, or char_stage.py does not get the codes through the
trimsync latches (stage 3's latch is closed at the start of each transient,
because l3 is high there). The line must give a step near 0.26 ps before the
model bench can print a spacing figure, and the model bench fails until then.
