# Enabling the pd near lock gave one pump pulse a period long

## What was seen
From a preset with l8 about 2.5 ps early, the first pulse after pd_en rose was a dn pulse of 295 ps, and vctrl fell from 0.37 V to 0.1 V (tt, schematic, first version of the loop bench). The line then ran 90 to 120 ps late and took about 3 ns to come back. With the preset at a quarter stage early the error still jumped to +54 ps two cycles after enable at tt, and a clean-clone run showed +110 ps at tt and -122 ps for 20 cycles at ff.

## Cause
After en rose, pd ignored ref until its first fb edge and then let the ref half go through dn and an arm latch. That took 25 to 35 ps, and the ref half could only precharge while refq was low. Whenever fb led ref by less than this latency, the ref edge had already passed, so up waited a whole period for the next one. A pd-only deck with fb 7.8 ps ahead of ref (tt, 40 ps input edges) showed fbq at 374.3 ps, dn at 383.7 ps, the latch at 394.7 ps and the ref half released at 403.7 ps, well after refq rose at 381.7 ps.

## Fix
The ref half now shares the fb half's reset, and refq itself is held low by armb until the fb half fires. armb is an AOI gate on xd and fb2, so it falls two gates ahead of fbq on the first fb edge that the precharged fb half takes, and it holds until en falls. In the same pd-only deck the first pairing now matches a later one within 1.1 ps at tt, 2.1 ps at ss and 2.4 ps at ff with fb 7.8 ps ahead. With ref ahead, from 0 to 30 ps, the first pulse is a dn of 1 to 6 ps rather than a period. The loop bench at tt (benches/loop.py, schematic, 5 ps step) then gave a largest error after enable of 6.65 ps from a preset of -6.93 ps, with no kick.
