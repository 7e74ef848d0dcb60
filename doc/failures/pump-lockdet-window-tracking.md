# lockdet window grows past half a stage at ss

**Seen.** The lock window should be half a stage delay (T/16 in lock). benches/lockdet_bench.py measures both sides of the window and the delay of a band-1 stage at the same nb and pb (vctrl at 0.5 vdd). The window came out at 0.54 to 0.84 of the stage delay at tt, 0.66 to 0.97 at ss and 0.43 to 0.61 at ff, widest at -40 C (schematic, DR-3 runs of the bench). Every lock, late and order answer was still right, because the bench steps l8 in units of the measured window.

**Cause.** The window is the difference between a starved and an unstarved copy of a small rvt inverter, while the stage has lvt switches, band capacitors and a far larger load. The two delays scale differently with process and temperature, so their ratio is not held.

**Fix.** Every lockdet input now enters through a copy of the stage with a sixth of its starving devices (rvt, 40 nm) and its lvt switches, on the line's nb and pb, and the delayed copies carry extra load, a 1+1-fin lvt gate and 0.2 fF. The window is then the extra delay of a starved stage. A first try of this kept the rvt inverters behind the starved nodes, and the window shrank by a quarter from -40 to 125 C while the stage grew, because those inverters' delay depends on the slower edge of the loaded copy. Fast 2+2-fin slvt inverters there removed that (window bias runs in build/pd2, schematic). The window against a band-1 stage at 0.5 vdd then came out at 0.46 to 0.49 at tt, 0.49 to 0.57 at ss and 0.46 to 0.51 at ff over both temperature ends. Starving the plain paths moved the sign decision to about 0.37 of a window before the l8 edge at every corner, which cost one late answer in each ss case at 125 C. A 0.11 fF load on the plain reference and order nodes (and on the windowed one) moved it back. With that, the DR-3 run at tt gave every answer right with the window at 0.46 to 0.54 of a stage, but at ff and 125 C the harmonic-2 cases at 3.2 GHz each gave one wrong late answer, so the decision point now sits too late there. This version is kept in build/pd2/lockdet.sp and is not in spice/ yet. The sign point still needs centring at ff and a full DR-3 run at ss, whose window run at -40 C found no operating point.

**Now.** With the bench driving lockdet through kit inverters, the window of the lockdet in spice/ was 0.48 to 0.67 of a stage at tt, 0.60 to 0.85 at ss and 0.35 to 0.48 at ff over both temperature ends, and 0.40 to 0.85 over the crossings (doc/crossings.md). The tracking version is no longer in the build tree.
