# Tracking pump: static offset grows at the slow end of the window

**Seen.** Once the pump current was copied from rbias's PMOS diode, the block bench (benches/blocks/cp.sp, tt, schematic, sink at 18 fins) gave static offsets of -6.65, -4.94, -2.68, +0.31, -0.34, -0.95 and +3.80 ps at 0.10, 0.15, 0.30, 0.50, 0.70, 0.85 and 0.90 vdd. The pump current there was 20.5, 23.1, 31.0, 71.3, 107, 118 and 102 uA, and up and down matched within 1.6 % from 0.10 to 0.85 vdd. With the fixed 66 uA pump the same bench gave -1.57 and -0.66 ps at 0.10 and 0.15 vdd.

**Cause.** Not found in full. A charge per cycle at zero skew that did not scale with the current would give -1.9 ps at 0.15 vdd from the fixed pump's -0.66 ps, and the bench gave 2.6 times that. So a part of the charge grows as the current falls, perhaps the servo's error with less current in the source or leakage from the preset switch, and neither was checked.

**Fix.** None yet. The loop bench at 4 GHz gave static errors of 0.22 ps at tt, 1.59 ps at ss (still falling by about 0.01 ps a cycle at the end of the run) and 1.12 ps at ff, against 0.10, 0.04 and 0.63 ps with the fixed pump, because the ss and ff lock points carry less starving current than tt's. A floor current from the pump's own resistor reference under the tracking copy would cut the low-end offset by about a third at the same gain spread, since the worst gains sit near the lock currents. The offset at the slow end of the window stays over the plan's 1.5 ps budget until then, and it lands on spacing 1, which the trim takes up.

**Now.** With the doubled stage the ff lock point fell to 0.26 V, and the tracking sink's offset there left 2.39 ps of static error in the ff loop bench, three times the fixed pump's figure. The sink is back on the fixed reference until the offset at the slow end is found.
