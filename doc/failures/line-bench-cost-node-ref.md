# Cheaper line bench decks stop at node ref

We tried two ways to cut the line bench (161.6 CPU-s at tt, 25 C, as it stands).
Both stopped at tt on "Timestep too small" at node ref, 194 ps into band 0 at
vwin's high threshold, just after the falling reference edge
(`python3 benches/line.py --corner tt`, schematic).

- A 2.5 ps ceiling on the edges instead of 2 ps. Single decks at tt had agreed
  with 2 ps within 0.005 ps, and 3 ps had cost more time than 2.5 ps.
- The operating point of each band solved once and handed to both threshold decks
  as `.nodeset`. The operating point takes about 6.5 CPU-s of gmin stepping a deck,
  while from the same band's other threshold Newton converged in 0.4 s to within
  2 uV. From another band it failed and took longer than gmin stepping alone. In
  band 0 Newton failed from the other threshold as well, the deck fell back to gmin
  stepping without `noopiter`, and its transient then stopped at 2 ps too.

The gating bench's line decks met the same at 2.5 ps. Its first probe deck at ff
stopped 704 ps in at node refin, the input of its own reference driver
(`python3 benches/gating.py --corner ff`), after running clean at tt.

Cause: not found. It is the failure at the output of the inverter that drives
refbuf that the stage characteriser met at 4 ps (cpu-sweep-step-ceiling.md). An
operating point a few microvolts away, or a coarser step, is enough to bring it on,
so any change to these decks has to be run at all six corners and temperatures.

Fix: none kept. The line bench runs as before (2 ps, gmin stepping from
`noopiter` in every deck), which has run clean at all six conditions, and the
gating bench's line decks stay at 2 ps.
