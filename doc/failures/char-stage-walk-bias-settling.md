# Stage characteriser: the vctrl walk read the delay before rbias had settled

The walk used to run one transient for each band, stepping vctrl every 400 to
750 ps and sending one reference edge 150 ps after each step. When the walk was
moved to one transient a step, each from its own operating point, the delays on
the steep part of the curve came out longer: by up to 0.33 ps at ff (band 0) and
up to 0.89 ps at tt (band 3, the fourth point), with the ends of the curve within
0.01 ps. Holding the edge back by 400 ps after the operating point gave the same
delays to 0.0001 ps, so the operating point itself is settled.

Cause: rbias overshoots after a vctrl step and settles slowly. In the old walk at
ff, 150 ps after the step to 0.25 V, nb was 0.4668 V against 0.4603 V at its
operating point, and the stronger NMOS starving made the stage fast. The error is
largest where the delay moves fastest with vctrl, which is where the 4 GHz lock
point of band 0 lies at tt.

Fix: every walk point starts from its own operating point and stops once l3 has
crossed. At tt this walk took 93 CPU-s for the four bands on the shared machine
(`python3 benches/char_stage.py --corner tt`), of which about 0.55 s a point is the
operating point. The lock point that the lanes runs use moves with the curve.
