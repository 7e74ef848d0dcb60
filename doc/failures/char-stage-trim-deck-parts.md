# The trim deck's first part read one period later than its schedule

The every-code deck now runs as two parts of 32 periods side by side. The first ff
run (`cd benches && python3 char_stage.py --out ../build/char_ff --corner ff
--workers 2`) stopped at the end of its deck parts: stage 1's rising edges held codes
9 to 40, while the check asked for the schedule's periods 0 to 31 (codes 8 to 39).

Cause: a code is written a quarter period before its stage's output falls, and the
first measured input edge of stage 1 already sees the next period's code. The
64-period deck's check compared sorted codes with all 64, so a shift of one period
never showed.

Fix: each part must hold 32 codes in a row of its stage's schedule, and the joined
table must hold every code exactly once. A second ff run with a shift of up to two
periods allowed stopped the same way on stage 4's falling edges, which held codes 31
to 62, one period before the part's first. The check now allows one period either
way. No run has passed it, and the 64-code deck was not taken: the stage characteriser
keeps the one 32-code deck at stride 4 of the 5-bit trim.
