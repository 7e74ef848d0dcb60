# Re-steer after a frequency change ended in err

**Seen.** In loss_returning_at_another_frequency_relocks (Verilator, M = 4 and 16, first run of the bench), the reference came back at 3.6 GHz instead of 4 GHz. The line relocked in band 1, but STEER then ended in err.

**Cause.** STEER started its binary search from the held hcode (30) with a step of 128, so the 9-bit code wrapped below zero. The helper also needed about four band moves to cover 10 %, and STEER allowed only three.

**Fix.** STEER now takes a first count at the code it has. Within 0.3 % it goes straight to the beat stage, so a re-steer from LOCKED keeps its codes. Otherwise it restarts at mid code, and a count more than 3 % away moves the helper band at once. Band moves are no longer counted. err comes when a move would turn back or run off the end, which means that no band reaches the window. The same case passes since.

**Now.** The jump from the count at mid code (3 %) is gone. It sent the search to a wrong band between two characterised helper bands (R3-8). STEER now runs a binary search over the band's whole code range and changes band only when the search ends at code 0 or 511, or when the fine code rails outside the window. The turn-back and end rules for err are unchanged.
