# Gate clock input set the largest share of the tap mismatch

One-device delvtrand runs on a gate hung on a line tap (tt, 4 GHz point of band 0,
+10 mV on each device in turn, scaled to 20 mV/sqrt(nfin)) gave 1.6 ps of sigma on
the rising tap edge from the gate's 2-fin clock NMOS alone, against 0.2 ps or less
from every other gate device. The same runs on the stage gave 0.8 to 0.9 ps from
each starving device and 0.7 to 0.9 ps from each switch on its own edge, and 0.5 ps
from the stage before through its edge rate.

Cause: the first device on a tap sees a starved stage edge of about 30 ps, so its
threshold error turns into time at roughly 1 ps per 14 mV.

Fix: the gate's clock pair is 6 fins (0.92 ps). The heavier tap took the fast end at
ss, 125 C to 27.24 ps, so the starving devices went to 20 and 10 fins.

Still open: a stage alone shows 1.0 to 2.2 ps of sigma per edge over six seeds
(stage block bench, tt, ss and ff), so a spacing is well over the 0.8 ps the trim
range was sized for. At a fixed delay the starving devices' share falls only with
more current and load (their fins do not help at a fixed current), so the next step
costs line power.
