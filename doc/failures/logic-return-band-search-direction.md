# Return at 4.8 GHz after a loss at 3.2 GHz ended in err

**Seen.** The twin on the placeholder set, calibrated at 3.2 GHz in band 2 (seeds 63 and 65, noise off, M = 4 and 16), lost its reference, which came back at 4.8 GHz. HARMONIC then alternated between bands 2 and 3 until the twelve tries ran out and gave err.

**Cause.** With the held band too slow for the new reference, the loop pulls the line toward D = 2T and rails there at about 1.6 T (band 2) or 1.7 T (band 3). lock and late are taken against the nearest reference edge, so ph8 reads early and late stays low, which sends the two-way search to a slower band. From band 3 the search turns around to band 2 and the pair repeats. order read 0,1 at every one of those checks.

**Fix.** In the two-way search order at 0,1 now asks for a faster band, whatever late says, in brume_ctrl and its twin alike. The same twin runs then relocked in band 0 with the trims held and the helper back in its window, and the logic bench case dr8_loss_at_3g2_returning_at_4g8_relocks (Verilator) passes.
