# Enabling the pd near lock gives one pump pulse a period long

## What was seen
From a preset with l8 about 2.5 ps early, the first pulse after pd_en rose was a dn pulse of 295 ps, and vctrl fell from 0.37 V to 0.1 V (tt, schematic, first version of the loop bench, scratch deck build/loop/tree/build/loop/tt/dbg.sp). The line then ran 90 to 120 ps late and took about 3 ns to come back, partly because the pump works poorly near 0.1 V. The current bench, with a preset 8.5 ps early, still shows the pulse (tt, band 1). The error jumps to +54 ps two cycles after enable and is back within 1 ps after 7 more cycles.

## Cause
After en rises, pd ignores ref until its first fb edge, and only then lets the ref half go. In the run the first fb edge came at 1167 ps, the arm latch set at 1191 ps and dn rose at 1202 ps. The ref edge at 1169 ps had already passed, so up waited for the next reference edge one period later. Whenever fb leads ref by less than this latency (about 25 to 35 ps), the first pairing spans a whole period instead of the phase error. From the minimum-delay start that the controller uses, fb leads by far more, so the pulse there is only as long as the error.

## Fix
This is not fixed. The loop still locks at tt and ss, so the lock rows do not hang on it, but the settling seen by the loop bench is the recovery from this pulse rather than from the quarter-stage error. Releasing the ref half straight from the fb input edge, with one gate rather than through dn and the latch, would shorten the window. The change belongs to pd.sp and is requested from its owner.
