# Six bang-bang passes are not enough for a fine trim step and a noisy helper

**Seen.** The model bench at tt (`cd benches && python3 model.py --corner tt`,
10:03 to 10:16, all three characterisers run, build/model/tt) ended in err in 10
of its 40 runs: seeds 3, 4, 8, 14, 16, 17 and 19 at 4 GHz and 14, 16 and 20 at
3.2 GHz. In seed 19 at 4 GHz the line locked in band 0, CAL measured an equal
band of ±0.074 ps, and trim 1 left the binary passes at 15 while its target was
near 21. The bang-bang passes then moved it up one code a pass without ever
holding or turning back, so the sixth pass ended CAL with err, although every
spacing was by then within 0.15 ps. An earlier what-if run with a 0.26 ps trim
step (build/model/trial) failed the same way in 1 of 20 runs at 3.2 GHz.

With the twin set to the RTL's four binary passes
(model-twin-extra-binary-pass.md) it gets worse. Under `signoff sim` at tt
(10:35 to 10:49, build/model/tt_signoff) 19 of the 40 runs ended in err, 11 of
them with a trim at 0 or 31, and the worst spacing error was 1.33 ps. At ss
(`python3 model.py --corner ss`, 10:51 to 11:04, build/model/ss) 19 of 40 ended
in err, 9 with a trim at a rail, worst spacing 1.18 ps. The err comes from
stages that walk one code a pass without holding or turning back, or that sit
at a rail.

**Cause.** Two figures are away from the plan. The trim step in band 0 is 0.12 to
0.13 ps at tt and 0.16 ps at ss (0.26 ps planned), and the helper's accumulated jitter is 5.3 ps over 100 ns
at tt and 7.0 ps at ss (4 ps planned, and this is thermal noise only). A window at 4 GHz and 1,000 ppm
lasts about 31 ns and carries about 3 ps of helper wander, so a binary decision
on 16 windows has about 0.7 ps of noise, five or six codes of 0.127 ps. A stage
can leave the binary passes that far off, and the bang-bang passes only walk
back one code each.

Seeds 4 and 14 at 4 GHz fail for a second reason. Their trims reach the rails
(31 and 0), because 15 codes of 0.127 ps reach only 1.9 ps from mid-scale while
the stage offset (0.33 ps sigma in band 0) and the spine offsets (0.5 ps sigma
assumed) need 2.0 to 2.7 ps at 3.4 sigma. What-if runs of the twin on the same
parameters at 4 GHz with 32 binary windows, or with 12 bang-bang passes, still
failed for these two seeds and for no other.

**Fix.** Not chosen yet, and it belongs to the logic and the line. What-if runs
of the twin on the tt parameters of build/model/tt_signoff, with the product's
limit of 6 bang-bang passes and everything else as the RTL builds it
(`python3 model.py --corner tt --params ../build/model/tt_signoff --what-if ...`,
11:23 to 11:34, build/model/whatif/), give:

| Binary windows (steps 8, 4, 2, 1) | Runs in err (of 40) | With a trim at a rail | Worst spacing | Worst cal time of those that calibrated |
| --- | --- | --- | --- | --- |
| 16 (RTL today) | 19 | 11 | 1.33 ps | 3.37 ms |
| 16, 16, 64, 128 | 17 | 11 | 1.35 ps | 3.97 ms |
| 64 | 7 | 6 | 1.29 ps | 4.10 ms |
| 128 | 8 | 8 | 1.30 ps | 4.58 ms |
| 16, 16, 64, 128, 128 (steps 8, 4, 2, 1, 1) | 14 | 10 | 1.29 ps | 3.97 ms |

More windows on the first binary steps matter most, because a wrong step of 8
or 4 sends a stage to a rail. We recommend M_BINARY = 64 in brume_ctrl. Of the
runs that still fail, 6 of 7 at M_BINARY = 64 and all 8 at 128 have a trim at a
rail (seeds 2, 4, 6 and 14 among them), which no controller change mends: the trim range in band 0 must grow (about 2.1
ps from mid-scale at tt, against 1.84 ps now). The cal time of 4.1 ms at
M_BINARY = 64 is at tt, and the limit is 5 ms at ss, so it must be checked
there.

**Now.** The model no longer assumes a spine offset or derives the stage sigma from the starving devices. Each seed takes the far-tap spacing offsets that the line characteriser measures with delvtrand on stage, trimsync, gate and spine devices, and each stage's delay comes from the trim table at its own code and edge. The controller runs M = 64 binary and 128 bang-bang windows with up to 8 passes, and a railed trim holds. The figures above are from the first loop's circuits and controller.
