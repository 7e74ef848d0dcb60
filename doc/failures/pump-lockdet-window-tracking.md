# lockdet window grows past half a stage at ss

**Seen.** The lock window should be half a stage delay (T/16 in lock). benches/lockdet_bench.py measures both sides of the window and the delay of a band-1 stage at the same nb and pb (vctrl at 0.5 vdd). The window came out at 0.54 to 0.84 of the stage delay at tt, 0.66 to 0.97 at ss and 0.43 to 0.61 at ff, widest at -40 C (schematic, DR-3 runs of the bench). Every lock, late and order answer was still right, because the bench steps l8 in units of the measured window.

**Cause.** The window is the difference between a starved and an unstarved copy of a small rvt inverter, while the stage has lvt switches, band capacitors and a far larger load. The two delays scale differently with process and temperature, so their ratio is not held.

**Fix.** Not done. A window cell built as a scaled copy of the stage (same device types, a sixth of the starving devices and a sixth of the load) should hold the ratio. Until then the window is wider than T/16 at the slow corner, which only makes lock read high over a wider phase range.
