# Loop settles with l8 early because the pd sees a slow fb edge late

## What was seen
The closed loop at tt locked and held, but l8 settled 7.2 ps before ph0 at the vdd/2 crossing (benches/loop.py, tt, schematic, band 1, scratch tree with the line's dummy loads added, 20 ns at a 5 ps step). The specification allows 3 ps. At ss the same bench gave 5.5 ps. After the line's next revision the bench chose band 2 at tt and gave 6.9 ps at a 5 ps step and 5.5 ps at a 1 ps step. The settled error depends strongly on the threshold at which it is read.

| Threshold (share of vdd) | l8 against ph0 (ps) |
| --- | --- |
| 0.2 | -19.7 |
| 0.35 | -12.6 |
| 0.5 | -7.2 |
| 0.65 | -1.1 |
| 0.8 | +9.4 |

## Cause
The two pd inputs have very different edges. ph0 comes from refbuf and rises in 10 ps (20 to 80 %), while l8 is a starved stage output that rises in 39 ps. The pd halves start on an NMOS stack, so they switch well above vdd/2 (about 0.65 vdd from the table), and a slow fb edge reaches that level late. The loop then pulls l8 early until the two edges cross the pd's level together. A pd-only deck shows the same effect (build/loop/pdcheck, tt): with both inputs crossing vdd/2 within 0.7 ps, up minus dn was 3.8 ps with a 15 ps fb ramp and 12.0 ps with a 65 ps ramp.

## Fix
This is not fixed yet. Either the two pd inputs must see the same edge, for example through identical static inverters whose switching point sits at vdd/2, or ph0 must have the edge of a stage output, as the plan intends for refbuf. With inputs at vdd/2 within 20 mV the residual would be about 1.4 ps at these edge rates. The change belongs to pd.sp or refbuf.sp and is requested from their owners.
