# Spacing 8 ran long from the load on l8

With refbuf's replica and stage 9 on their own 20 kOhm, 20 fF feed
(line-bias-rc-feed.md), the line bench's clocked deck still gave spacing 8 at
+1.35 ps from the mean (tt, 25 C, band 0, vctrl 0.184 V, rising edge), where the
kicks alone had been expected to leave about +1.1 ps. Other taps' loads are matched
by dummies, so the cause had to be on l8.

We changed one load at a time in the same deck (scratch runs, schematic):

| Change | Spacing 8 (ps) |
| --- | --- |
| RC feed only | +1.35 |
| l9 carries a gate's, a trim latch's and four small inputs' worth (18+18 fins) | +1.22 |
| the bench's pd input on l8 replaced by two small inputs | +0.94 |
| a stage 10 on l9 instead, with the bench's pd input | +0.76 |

Cause: two loads. Stage 9's output carried one small inverter, so it switched
early and the Miller charge of its switches loaded l8 more than a stage loads any
other tap. Most of that came back only with a real stage input on l9. The bench also
stood for the pd's fb input with a bare 2+2-fin inverter, whose output swung at full
gain, where the pd's first inverter has diode loads and a gain near 2. ph0 carried no
pd input at all in the bench, only two more small inverters.

Fix: line.sp puts a dummy stage 10 on l9 (on stage 9's RC feed) and an 18+18-fin
inverter for the output gate, the trim latch clock and four small inputs, with a
small inverter on l10. The line bench models the pd input with its diode loads and
puts it on ph0 as well as l8. With the 2 kOhm and 20 fF feed this gives spacing 1
at -0.56 ps and spacing 8 at +0.38 ps in the same deck, and the bench at its own
corners gives the figures in line-refbuf-edge.md.

What is left: with the dummies' kicks kept off nb entirely (1 MOhm and 1 pF) the same
deck gives spacing 1 at -0.24 ps and spacing 8 at +0.43 ps. With the bench's pd input
on ph0 and l8 replaced by two small inputs each, they go to -0.07 and +0.27 ps, so
the pd's input weighs about 0.17 ps of stage delay more than the two small inputs it
is counted as in line.sp. It sits on both ph0 and l8, so it makes spacing 1 short and
spacing 8 long by about that much. On a 20 kOhm, 20 fF feed, where the deck gave
-0.78 and +0.64 ps, two more small dummies on each of l1 to l7 took spacing 8 to
+0.11 ps, but spacing 1 to -0.96 ps and the falling spread from 0.39 to 0.64 ps,
because ph0 then carried less than every tap. With two more on ph0 as well (inside
refbuf) the rising spacings 1 and 8 were -0.75 and +0.08 ps, but the falling spacing
8 went to -0.65 ps and the falling spread to 0.65 ps, so neither was kept. Of the
rest, about 0.3 ps of spacing 1 at tt is the replica's kick through its 2 kOhm, 20 fF
feed, and the +0.27 ps left on the rising spacing 8 (-0.30 ps on the falling one) was
not traced.
