# Stage characteriser: the vctrl walk read the delay before rbias had settled

The walk used to run one transient for each band, stepping vctrl every 400 to
750 ps and sending one reference edge 150 ps after each step. A walk that runs one
transient a step instead, each from its own operating point and stopped once l3
has crossed, read the steep part of every curve slower than the old walk,
by up to 0.57, 0.70, 0.83 and 0.89 ps in bands 0 to 3 at tt (the fourth point,
0.238 V) and 0.33 ps in band 0 at ff, with both ends of each curve within 0.01 ps.
Holding the edge back by 400 ps after the operating point gave the same delays to
0.0001 ps, so the operating point itself is settled.

Cause: rbias overshoots after a vctrl step and settles slowly. In the old walk at
ff, 150 ps after the step to 0.25 V, nb was 0.4668 V against 0.4603 V at its
operating point, and the stronger NMOS starving made the stage fast. The error is
largest where the delay moves fastest with vctrl, which is where the 4 GHz lock
point of band 0 lies at tt. It moves vctrl_4ghz by 2 to 6 mV and kdl_ps_per_v by
up to 6 % at tt.

Fix: every walk point starts from its own operating point and stops once l3 has
crossed, at a 2 ps step. This cost 93 CPU-s for the four bands at tt against about
190 CPU-s for the old walk at 1 ps, and ran at tt, ss and ff. The lock point that
the lanes runs use moves with the curve (band 0 at tt from 0.18275 to 0.18653 V).
