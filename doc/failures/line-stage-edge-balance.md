# Falling stage edges slower than rising ones with matched bias

Once rbias matched its NMOS and PMOS starving currents, the line still switched its
falling outputs more slowly than its rising ones. At mid-window vctrl (0.35 V, tt,
25 C, code 16), averaged over the eight stages on both reference edges, band 0 gave
17.16 ps rising against 19.55 ps falling (13 % apart), and bands 1 to 3 differed by
6.1 %, 0.5 % and 4.5 %. The old mirror bias gave 10.5 % in band 0.

Cause: the stage, not the bias. The NMOS switch had half the fins of the PMOS switch
(3 against 6), so at the currents of the fast bands it dropped enough voltage to
push its starving device towards triode.

Fix: the NMOS switch has 4 fins. The same measurement then gives 17.63 and 18.45 ps
in band 0 (4.6 %), and 1.8 %, 3.6 % and 3.2 % in bands 1 to 3, with bands 2 and 3
now slightly faster on the falling edge. With the four small inputs that every tap
now carries (line-tap-load-mismatch.md), band 0 gives 18.83 and 19.65 ps (4.3 %),
and bands 1 to 3 differ by 0.9 %, 3.9 % and 2.3 %. Every figure here comes from one
open-loop line transient per band, taken outside the benches in build/line2
(schematic, tt, 25 C only).

What holds now: at 125 C the 4-fin NMOS switch left falling outputs about 10 % slower
than rising ones in band 0 (ss, 27.7 against 25.5 ps at vwin's high threshold), and
the fast end missed 26 ps on that edge alone. The switches are now 7 and 6 fins (14
and 12 in the doubled stage), which brings both edges within 0.1 ps of each other at
that point and within 0.1 ps at ss, -40 C (scratch runs of band 0 alone through the
line bench's deck, ss at both temperature ends and tt).
