# Helper: the ring's own switches are most of its load

To see how far a more lightly starved helper could go toward 2.5 ps a window, we tried two variants of the ring in jitter-only runs at tt and 25 C (helpernoise's kick and `.noise` estimate at band 9 code 205, with the window figure at N_b = 1,146, scratch decks outside CI). Neither was kept, and no helper row was run on them.

With the slvt switching devices at a third of their width (48 and 32 fins instead of 144 and 96, n_ne1 to match), the ring ran at 10.19 GHz at the same band and code, against 3.975 GHz. Since the starving current was unchanged, the switching devices (the next stage's gates and their own drains) make about nine tenths of each ring node's load, and the band capacitors only a small part of it. The run stopped there, because the ring frequency lay above the top of the `.noise` grid.

With the same narrow switches and a fixed 11 fF on each ring node, the ring came back to 4.208 GHz. Band 9 then spanned 4.069 to 4.376 GHz over its codes (7.55 %, against 8.77 % on the tt set), and the jitter was 9.26 ps over 100 ns and 5.55 ps a window, against 10.48 and 6.27 ps. The ring's starving devices n_ps2 and n_ns2 still made 39 % of the variance, so the ring was still starved about as hard as before. The fine span, and with it the ring's gain from current to frequency, fell by about a seventh, which is about what the 11 % needs.

A ring that really is lightly starved needs its starving devices to carry well over the current that the switches and the load would draw on their own, so its speed must come down through a larger linear load, which raises the ring's power in proportion. A fine code that then acts through the current tunes less, so the fine step would have to come from switched capacitance as well. That is a redesign of the helper and its DAC at every corner, and it was not started.
