# Loop bench at ss: the line gain was taken outside its points

**Seen.** In the clean-clone sign-off run of d8cb747 the loop bench at ss stopped with "the parabola through the points does not reach that error nearby" after its preset had landed at -7.74 ps against -7.81 ps. The three points nearest the target lay between -7.7 and -12.6 ps, at 0.320 to 0.331 V.

**Cause.** The preset was fine. The line gain was then taken where the parabola reaches D = T, about 18 mV beyond the points, while the fit is trusted only within one span of them (12 mV here). At tt and ff the points straddled D = T, so the same call worked.

**Fix.** The line gain is taken at the preset's own error (-T/32), inside the points' span. It feeds only the printed line gain and the gain per cycle. The ss loop bench was rerun alone after the change.
