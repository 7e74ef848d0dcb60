# Replay runs at ff stopped on a resume after `stop when`

To shorten each replay run we ended the transient once far tap 8 had fallen, with a
`stop when` on its rising crossing, then `delete all`, a second `stop when` on its
falling crossing and `resume`, as the line bench does. At tt all 20 seeds ran. At ff
every seed's first run ended on "Timestep too small" at node ref, 368 to 378 ps into
the run, which is where far tap 8 rises and the first stop fell (replay at ff on the
parameters of the lead's ff run of main, `python3 benches/replay.py --corner ff
--params ...`).

Cause: not found beyond the resume itself. The same seed 1 deck without the stops ran
to its end at ff.

Fix: the run ends at a fixed time, 587 ps with the first edge at 30 ps, which leaves
about 70 ps after far tap 8 falls at tt and 97 ps at ff. A line that has not fallen by
then gives the seed no value.
