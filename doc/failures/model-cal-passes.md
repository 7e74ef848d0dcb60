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

**Cause.** Two figures are away from the plan. The trim step in band 0 is 0.127
ps (0.26 ps planned), and the helper's accumulated jitter is 5.3 ps over 100 ns
(4 ps planned, and this is thermal noise only). A window at 4 GHz and 1,000 ppm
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

**Fix.** Not chosen yet, and it belongs to the logic and the plan. For the first
cause any of these helps: more windows for the binary passes, more than six
bang-bang passes, a larger trim step in band 0, a quieter helper, or a stop of
the fine steering nearer 1,200 ppm so that windows are shorter. The second needs
a larger trim step in band 0 or less spine offset. The start-up time has room
for it (3.4 ms worst in the what-if run against 5 ms).
