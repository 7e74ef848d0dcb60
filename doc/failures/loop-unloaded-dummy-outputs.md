# Loop transient stopped on the line's unloaded dummy outputs

## What was seen
The first open-loop deck of the whole DLL (tt, schematic, refbuf, line and rbias at a fixed vctrl of 0.35 V, 50 ohm reference source, trap with a 5 ps maximum step) aborted after 0.08 to 0.6 ns with `Timestep too small ... trouble with node "ref0"`. The same deck ran at a 1 ps step. Dropping blocks one at a time showed that refbuf and rbias alone ran and that the line alone failed. Within the line, removing the twelve dummy refbuf inputs made the failure go away, while removing the trim latches or the dummy stage did not.

## Cause
The dummy refbufs that even out the tap loads drive nets (dn1a to dn7b) with nothing on them. An unloaded ASAP7 inverter output has only its own device capacitance, so its time constant is far below a picosecond. At a 5 ps step the Newton iteration fails around those nodes, although ngspice names the reference input instead. A later deck of eight copies, whose lock, late and order outputs were still open, failed the same way at 0.87 ns (`trouble with node "xdll3.ph0"`).

## Fix
With a 0.15 fF wire load on each dummy output (a copy of line.sp in the scratch tree) the deck ran to the end at 5 ps. The loop bench also loads lock, late, order1 and order0 with 1 fF each for the controller's synchroniser inputs, and its decks have run at tt and ss since then (ff is a separate problem). The change to line.sp itself belongs to the line and is requested from its owner. Until it lands, the loop bench runs on that scratch copy only.
