# Calibration can't finish with the characterised trim step

**Seen.** The model was run at tt with the stage.json that benches/char_stage.py
wrote at 09:15 (build/model/trial), the pump.json of benches/char_pump.py and
the placeholder helper. Seed 1 at 4 GHz locked in band 1, steered the helper to
709 ppm and entered CAL, where six bang-bang passes ended in err with the trims
spread to both rails (20, 24, 8, 31, 18, 0, 28, 2). The spacing errors left were
up to 0.73 ps.

**Cause.** stage.json gives a trim step of 0.0032, 0.0056, 0.0068 and 0.0061 ps
for bands 0 to 3, so the whole code range moves a stage by about 0.2 ps, where
the plan asks for ±4 ps at an LSB of at most 0.3 ps. The per-stage offset from
Vt mismatch alone is 0.46 ps sigma in band 1 (kdl of 744 ps/V, starving devices
of 6 and 12 fins), so no code can take it up and the three-way compare never
holds or turns back. The model's own LSB measurement agrees, reading an equal
band 50 times narrower than at 0.26 ps a code.

**Fix.** Not in the model. Both spice/stage.sp and spice/trimsync.sp changed at
09:45, and char_stage.py then gave 0.142, 0.210, 0.287 and 0.305 ps a code for
bands 0 to 3 (build/model/trial2), which the calibration can use. Until the trim
step is right the model bench fails, as it should, rather than print a spacing
figure.
