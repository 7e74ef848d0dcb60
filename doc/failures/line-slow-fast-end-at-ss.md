# Fastest band too slow at the slow corner

The first sizing reached 36 ps in band 0 at the upper vctrl threshold at ss, 125 C,
against the 26.0 ps that 4.8 GHz needs. Even with the starving devices fully on, the
stage took 29 ps there.

Cause: the load, not the bias. Each tap carried three INVx1-sized dummy inputs for
the lockdet and pd taps, and the standard-Vt core devices were slow at ss.

Fix: the dummies and the lockdet and pd inputs they stand for are now one-fin
inverter inputs (refbuf's first inverter), the core switches are low-Vt, and the
starving devices and their replica were widened (12 and 6 fins). With the final
trim caps and the latches held at code 16, the line bench gives 24.6 ps at ss,
125 C (1.4 ps of margin) and 46.7 ps at the slow end at ff, -40 C. Seen in the stage
chain runs and the line bench at ss and ff.

Later, the matched rbias (line-rbias-nmos-headroom.md) with a wider control device
and the 4-fin NMOS switch (line-stage-edge-balance.md) took the fast end to 21.74 ps
at ss, 125 C. The two extra small inputs that every tap now carries
(line-tap-load-mismatch.md) gave some of it back, and the line bench now gives
23.02 ps there (2.98 ps of margin).

Now: with the refbuf replica stage, the per-bit trim plate drivers on every stage
input and the gate's wider clock input (7+7 fins on each tap), the starving devices
are 20 and 10 fins (5/3 of the rbias replica). The line bench, run with a 7+7-fin gate
load on every tap, gives 25.33 ps at ss, 125 C. With 12 and 6 fins the plate drivers
alone had taken it to 27.62 ps, and the wider gate to 27.24 ps at 16 and 8 fins.
