# Tap l8 carried twice the small-input load of the other taps

line.sp gave every tap two small dummy inputs, standing for one lockdet input and
one pd input, on the assumption that l8 carries one of each. Reading lockdet.sp and
pd.sp as they now stand shows more on l8: lockdet takes ph8 into two inverters (the
plain and the windowed clock path), and the pd's new input conditioning starts with
a 2+2-fin inverter on fb. l8 therefore had about four 1+1-fin inputs' worth of gate
load against two on the other taps, which makes the last spacing longer than the
rest before trim.

Fix: every tap now carries four small inputs. The pd's fb inverter is counted as
two refbuf inputs (its super-low-Vt gates are taken as equal in capacitance to the
standard-Vt ones), l3 and l5 get three dummy refbufs beside their lockdet input,
and the other taps four. The line bench loads l8 with the real pd input devices, and
the stage characterisation chain gives each stage four small inputs. Seen by
reading the netlists; the line bench at all six corner and temperature pairs was
rerun with the new loads.

Now: the dummies are 1+1-fin inverters (the input of INVxp33) instead of refbufs,
because refbuf has become a replica stage. ph0 carries the same small inputs in the
DLL (pd ref, two lockdet inputs) and the counter gate, and refbuf adds one small
inverter for the trim latch clock that every tap has.

Later: the bench's bare 2+2-fin inverter for the pd input switched at full gain and
made spacing 8 about 0.3 ps longer than two small inputs did, and ph0 had no pd input
in the bench at all. The line bench now models the pd's first inverter with its diode
loads on both ph0 and l8, and l9 carries a tap's load (line-spacing-eight-load.md).
Even so the pd's input weighs about 0.17 ps of stage delay more than the two small
inputs it is counted as.
