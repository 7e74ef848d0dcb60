# lockdet window run found no operating point at tt and -40 C

**Seen.** With the starved input copies in lockdet, the window run of benches/lockdet_bench.py stopped at tt and -40 C with every node at NaN after gmin and source stepping failed. The same deck ran at ss and ff at -40 C, and at tt with a different window load (build/pd2, schematic).

**Cause.** Not found. It looks like the cold operating-point trouble seen in other blocks with the OSDI devices, where small netlist changes decide whether stepping succeeds.

**Fix.** Both decks of the bench now use `rshunt=1e9`, with which the failing deck solved (build/pd2/optest), and a deck that still finds no operating point runs once more with 1e10. The ss window run at -40 C then failed at 1e9 where it had passed at 1e10, so neither value works everywhere. The 0.7 nA that 1 GOhm draws at most is far below any current in lockdet.

**Now.** The retry with 1e10 is gone, because a bench must run once. With the runner that treats stepping warnings as warnings, the bench ran at tt at both temperature ends with `rshunt=1e9` and no second try (16 cases, no wrong answer). The crossings run (doc/crossings.md) shows how it fares at ss and ff.
