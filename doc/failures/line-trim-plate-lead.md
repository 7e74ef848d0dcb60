# Trim step too small and not monotonic with lagging cap plates

The first trim hung binary caps (24 aF for bit 0) between the stage output and plates
that followed the output through three small inverters from the stage input while a
bit was clear. The step came out at 0.08 to 0.1 ps a code, and at the 4 GHz point of
band 0 at tt code 15 gave 31.11 ps against 30.91 ps for code 16 (falling output).

Cause: the plates switched at about the same time as the output, so a clear bit took
back only part of its cap, and how much depended on the others. Bit 4's plate, with
the largest cap on a one-fin driver, moved latest of all.

Several replacements failed on the way, each in a single-stage code sweep of a
four-stage chain at tt, band 0 (build/exp, not kept):

- Pass-gated caps with the gate next to the output: every switched plate carries its
  0.15 fF wire load, which alone moved the delay 1.9 ps a bit.
- MOS varactors on the output: their off-state capacitance added 6 to 11 ps at code 0,
  and a varactor with drain and source on one net stopped the operating point
  (singular matrix at its internal drain node).
- Binary starving legs: a leg the size of one LSB needs about 1/90 of the 12-fin
  starving device, so it had to be long (320 nm). Its channel then acted as a large
  cap on the starved node and the delay hardly moved with the code.
- One shared plate driver from the stage input: setting a bit lightened the driver, so
  the other plates swung earlier and bit 0 gave -0.18 ps.
- Plate drivers gated by the trim bit: the gating changed their input capacitance, and
  the trim of stage 3 moved stage 2 by up to 1.5 ps.

Fix: every bit has its own ungated inverter from the stage input, and the plate is
switched between that inverter (bit clear) and vss (bit set). The inverter loads the
previous stage the same at every code, and the plate swings the way the output is
going before the output gets there. Bits 3 and 4 have two-fin drivers so that their
larger plates keep up, and the caps are set from the measured bit weights (bit 0 a
little under binary, because each bit carries a small share besides its cap).

That held at tt but not at ss, where code 7 to 8 went -0.16 ps on the falling edge:
how much charge a plate gives back depends on when it swings, and bit 3's driver
had its own timing. Bits 3 and 4 are now exact 2x and 4x copies of bit 2 (devices,
cap and padded wire loads). The stage block bench at the 4 GHz lock point then gives
monotonic trims on both edges at tt, ss and ff, with steps of 0.18 to 0.39 ps.
