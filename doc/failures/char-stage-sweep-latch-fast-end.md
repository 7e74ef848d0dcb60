# Stage characteriser: the trim latch missed its period at the fast end

**Seen.** After the stage was doubled, `python3 benches/model.py --corner tt` stopped in the stage characteriser with "trim0_1: stage 1 holds code 0 on its rise edge of code 16". In that sweep (band 0 at vwin's high threshold) the stage delay is 14.7 ps, and the reference toggled every four stage delays, so the stage output was low for only 59 ps. The trim latch passed bit 4 about 47 ps after the output fell, 1.6 ps after the input edge that the code was meant for.

**Cause.** The sweep's timing followed the stage delay down to a point that no lock ever uses: 4.8 GHz needs 26 ps a stage, so in lock the output is low for at least 104 ps. The latch itself is unchanged. Wider output drivers on bit 4 and bit 3 moved the crossing by only 0.2 ps, because the time goes into the clock buffer and the pass gates, and they were put back.

**Fix.** The sweep's half period is never shorter than four times 26 ps. Points slower than 26 ps a stage keep their old timing.
