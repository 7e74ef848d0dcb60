# Loop preset missed a quarter stage by a third

## What was seen
The loop bench aims the preset at l8 a quarter stage early (-7.81 ps at 4 GHz), but the closed-loop run measured -5.18 ps between the release of pre and pd_en, a miss of 34 % (tt, schematic, benches/loop.py with C_ctrl at 160 fF). The old review had seen the same 34 %.

## Cause
Two things added up. vctrl was pulled about 9 mV low during the supply ramp, and the 4-fin preset switch into C_ctrl at mid-range brought it back so slowly that it was still 2.2 mV short of vpre when pre was released at 1 ns. The open-loop copies, whose vctrl comes from a source, took the line delay from the one launch that arrived before 1 ns, while the line was still settling from the ramp, and the closed loop read its error over the two edges after that.

## Fix
The preset switch has 12 fins a side. The open-loop copies now run until pd_en would rise and average the same edges as the closed loop's initial error. The next tt run missed by 11 % (-6.93 ps) with C_ctrl at 320 fF.

## What holds now
The ff run of the first clean-clone sign-off missed by 24.1 %, close to the bench's 25 % check. The last step was a secant through the last two points, and the delay bends strongly over the 60 mV that the points span. The preset now comes from the parabola through all three points, and the loop bench missed by 10.6 % at ff and 0.01 % at ss (tracking pump, schematic).
