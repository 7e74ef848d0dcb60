# Trim latch could not be written

The first stage characterisation gave a trim step of 0.003 to 0.007 ps a code at tt,
25 C, against about 0.2 ps from the stage driven with its trim bits directly. The
operating point showed why: with d at the rail, the storage node sat at 0.20 V and
the d net itself was pulled to 0.48 V.

Cause: the latch held its state with a weak inverter keeper, and a one-fin pass
gate from d could not overpower it, so the write stalled halfway. A second effect
hid in the benches: a latch whose stage output starts high is closed at the
operating point, so its state was whatever the solver found, and `.nodeset` does
nothing once `noopiter` skips the first iterations.

Fix: trimsync is now a static latch with two pass gates, one from d while ck is low
and one from q while ck is high, so nothing fights the write, and q comes from an
inverter. The line and characterisation benches hold each storage node near its
code with `.ic` during the operating point (10 % inside the rails, because a pass
gate with exactly equal ends left its internal nodes singular). The trim step then
came out at 0.13 to 0.28 ps a code at mid-window vctrl (char_stage, tt, 25 C).
