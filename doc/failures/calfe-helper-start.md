# calfe run: helper silent after its bias split

**Seen.** The front-end run (`python3 benches/calfe.py --corner tt --offset 0.012`, schematic) stopped with "helper does not run at band 8 code 256". Its 9 ns helper deck showed hclk flat at vdd for the whole run. With the filters started settled, the helper search then walked down to band 1 and code 511 and ended 44 % below its target.

**Cause.** Both came from the helper's redesign. Its bias now reaches the ring through 400 kΩ and 10 pF, and the hdac's fine gate through 1 MΩ and 5 pF, so a deck that starts from uic with empty filter capacitors has no ring current for microseconds. The bands also changed direction. A higher band now runs the helper faster, while the search still stepped the band the old way.

**Fix.** Every calfe deck that holds the helper starts from helpernoise's supply ramp with each filter node set to its settled voltage, as the helper's own benches do, and the search steps the band up when the helper is slow. The line's search for D = T costs about 8 CPU-minutes at tt and does not depend on the helper, so calfe takes `--vctrl` to run the line at a control voltage found before.
