# Trim NOR stack fails the operating point at -40 C

The trim node of each bit was first driven by a NOR of the stage input and the
trim bit. At ss and ff, -40 C, the transient operating point failed outright
(gmin and source stepping both gave up) whenever the input was high and the bit
set, while 25 C and 125 C were fine.

Cause: with both series PMOS devices off, the node between them is tied to the rest
of the circuit only through leakage, which at -40 C is too small for the solver.

Fix: the pull-up of each trim node is an inverter whose source is the complement of
the bit, made by a small inverter in the stage, and a separate NMOS holds the trim
node low while the bit is set. No stack node is left between two off devices. Seen
in the stage chain runs at ss and ff, -40 C.

Now: the trim no longer has driven trim nodes of this kind. Each plate is switched by
a pass gate and a grounding NMOS, and its driver is a plain inverter
(line-trim-plate-lead.md), so no node sits between two off devices.
