# lockdet gave wrong late answers at ff, 125 °C and 0.665 V

**Seen.** In the crossings run the lockdet bench at ff, 125 °C and 0.665 V gave a wrong late answer in 6 of its 8 cases, always at the step of half a window early that follows the step of half a window late. The window there was 6.0 ps late and 7.1 ps early, against a 15.5 ps stage. Every lock and order answer was right, and tt, ss at −40 °C and both passive crossings had no error.

**Cause.** l8 was swept against ph0 in 1 ps steps, upward and then downward, at 4.8 GHz (sweep decks in build/exp, schematic). The late flop changed state at −0.5 ps going up and at −3.5 ps going down, so its decision sat 2 ps ahead of the l8 edge with 3 ps of hysteresis, and the falling threshold lay just outside the half window of 3.3 ps. At tt the two thresholds were +0.5 and −2.5 ps, and at ff and −40 °C they were −0.5 and −1.5 ps. Those conditions have wider windows, so they passed.

**Fix.** The late flop now samples its own copy of ref, an inverter with 0.2 fF more load, and no longer the ref that the lo flop samples. The same sweep at ff, 125 °C and 0.665 V then gave +0.5 and −1.5 ps. With 0.35 fF the thresholds at that condition went to +2.5 and +0.5 ps, and at ss and −40 °C the decision moved beyond +6 ps, so the load was kept small. The lockdet crossings were rerun with the fix (doc/crossings.md).
