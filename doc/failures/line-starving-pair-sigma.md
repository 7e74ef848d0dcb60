# Per-spacing mismatch stays over 1.2 ps after widening the gate

The 20-seed mismatch run at the 4 GHz lock point (tt, band 0) gave 2.2 to 4.0 ps of
sigma per far-tap spacing, against about 0.8 ps for the trim to cover it.

We bumped each timing device's delvtrand by three of its own sigma (20 mV/sqrt(nfin)),
one device type at a time on one stage, gate or spine of the line with its lanes,
and read the far-tap spacing it owns. Per sigma, on the edge each device sets:

| Device | Before (ps) | After (ps) |
| --- | --- | --- |
| stage starving PMOS (rising output) | 1.05 | 0.92 |
| stage starving NMOS (falling output) | 1.32 | 1.12 |
| stage PMOS switch, on the falling output | 0.60 | 0.43 |
| stage NMOS switch, on the rising output | 0.67 | 0.49 |
| gate clock PMOS | 0.74 | 0.52 |
| gate clock NMOS | 0.77 | 0.58 |
| gate output inverter | 0.18 to 0.23 | 0.11 to 0.15 |
| spine first inverter | 0.19 to 0.32 | 0.17 to 0.35 |
| spine drivers, spine_inv second inverter | 0.11 to 0.16 | 0.12 to 0.16 |

Trim drivers, band switches and the trimsync clock input give 0.07 ps or less.

Cause: the starving pair runs at about 0.2 V of overdrive at 4 GHz, so one sigma of
threshold moves its current by about 4 %. At a fixed delay a wider device runs at
less overdrive and gains nothing, so only more current per stage (more load at the
same delay) lowers its share, and only as the square root of the current. The
switch of the other type matters because a starved edge is slow and both switches
conduct for a while at the start of each output edge.

Fix so far: the stage was doubled (devices and caps) and the gate's clock pair went
from 6 to 12 fins, its lower NMOS from 8 to 16 and its output inverter from 6+4 to
9+6. With spine_inv's driver retuned as well, the 20-seed run gives 1.06 to 2.23 ps
per spacing at tt (rising 1.06 to 1.85, falling 1.17 to 2.23) and 0.97 to 1.97 ps
at ss (band 0, 0.240 V). The line gain at the tt lock point fell from 1,032 to 839
ps/V, and 4 GHz now locks band 0 at 0.184 V there.

Open: about 0.8 ps needs roughly four times the stage current again, or a lock
point at more overdrive (a band with more load at 4 GHz, which BAND chooses). The
runs were scratch scripts built on the stage characteriser's lanes deck (tt, and ss
for the seeds).
