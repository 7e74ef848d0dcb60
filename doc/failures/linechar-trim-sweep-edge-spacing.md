# Trim sweep edges too close together, and codes written just before the edge

The first trim sweep toggled the reference every 2.5 to 3 stage delays and wrote
each new code in the middle of the stage's low phase, 1.25 stage delays ahead of
the rising edge it was meant for. At tt, band 2 at vwin's high threshold, stage 3's
rising delay at code 16 read 25.35 ps with three stage delays between edges and
23.3 ps with 2.5, against 27.10 ps with four. The first code after each large code
change (16 to 0, 15 to 16) also read up to 1.4 ps off its neighbours.

Cause: a starved stage needs most of its half period to recharge its starved node,
so its delay depends on the edge spacing, and in lock every stage sees an edge each
T/2, four stage delays. A trim written in the low phase had not settled by the next
rising edge.

Fix: the sweep toggles the reference every four stage delays, as in lock, and each
code is put on the trim inputs during the stage's high phase, so the latch opens at
the falling edge and the trim has the whole low phase to settle. With the codes
held at 16 over the same 34 periods, stage 3's rising delay was 27.092 ps in every
period (tt, same point), and the sweep gave 27.096 ps at code 16.
