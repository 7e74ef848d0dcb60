# Trim range too short at ff, so calibration can't finish

**Seen.** The model bench at ff (`cd benches && python3 model.py --corner ff`,
11:05 to 11:22, all three characterisers run, build/model/ff) ended in err in
38 of its 40 runs, and 34 of those have a trim at 0 or 31. The worst spacing
error at 4 GHz is 2.81 ps, over the specification's 1.5 ps. No 4 GHz seed
calibrated, so refloss_flag_ns and relock_us are not printed at ff.

**Cause.** At ff (−40 °C) the line locks in band 1 at 4 GHz, where stage.json
gives a trim step of 0.0765 ps (0.056, 0.102 and 0.111 ps in bands 0, 2 and 3).
Fifteen codes from mid-scale then reach only 1.15 ps, while the stage offset
(0.45 ps sigma in band 1) and the assumed spine offset (0.5 ps sigma) need 2.3
ps at 3.4 sigma. The plan asks for ±4 ps of trim at every corner. stage.json at
ff also gives a positive kdl in band 0 (59 ps/V), so band 0 there does not
behave as a starved stage and has no 4 GHz operating point.

**Fix.** Not in the model. The trim step must grow at the fast, cold corner
(spice/stage.sp and spice/trimsync.sp, the line designer's files), and the
band 0 sign at ff needs a look on the line bench. The model bench will show
the result at its next ff run.

**Now.** The model no longer assumes a spine offset or derives the stage sigma from the starving devices. Each seed takes the far-tap spacing offsets that the line characteriser measures with delvtrand on stage, trimsync, gate and spine devices, and each stage's delay comes from the trim table at its own code and edge. The controller runs M = 64 binary and 128 bang-bang windows with up to 8 passes, and a railed trim holds. The figures above are from the first loop's circuits and controller.
