# Helper: no band overlap at the fast end at ss 125 C

With band capacitors of 1.15, 2.3, 4.6 and 9.2 fF per stage node and current legs of 3, 6, 12 and 24 fins out of 120 (band 0 was then the fastest band, the order has since been reversed), the helper bench at ss 125 C printed a band overlap of -21,260 ppm. Band 0 spanned 4.630 to 4.907 GHz, only 6.0 %, while the step from band 0 to band 1 was 8.1 %. The top bands are the least starved, so their fine span is the smallest, and linear capacitor steps are the largest there. The carries (3 to 4, 7 to 8) were a further 1 % larger because the fixed 0.15 fF wire load on each switched plate takes more from the small capacitors than from the large ones.

We moved range from the capacitors to the current legs (4, 8, 16 and 32 fins, so band 15 runs on half of band 0's current), cut the capacitors to 0.46 fF a unit, and added 0.15 fF to each capacitor against the wire load. The next run at ss 125 C gave steps of 5.2 to 5.7 % and an overlap of 7,425 ppm, with 4.922 GHz at the top and 1.868 GHz at the bottom.
