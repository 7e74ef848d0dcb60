# Floating band-cap plates change the delay after the first edge

The band caps were first switched at their bottom plate by one NMOS, so a plate
floated while its bit was clear. The line bench measures each point on the first
reference edge after the operating point, and that first delay came out 7 % longer
than the steady value on the second and later edges (28.37 ps against 26.47 ps at
band 0, vctrl 0.105 V, tt, 25 C, 800 ps reference period). Later, with a PMOS tying
the plate to the output, the operating point at tt, -40 C, band 2 failed outright.

Cause: a floating plate starts at 0 V and is clamped by the switch on the first
falling output edge, so part of the cap acts on that edge only. With the PMOS alone
the plate still floats whenever the output is low, and at -40 C the leakage left
is too small for the solver.

Fix: while its bit is clear, each plate is tied to the output by a full pass gate
driven from a local inverter of the band bit. The first-edge and steady delays then
agree within 0.1 ps (27.54 ps and 27.48 ps at the same point, with the PMOS alone),
and the tt, -40 C operating point converges. Seen in the line bench runs at tt.
