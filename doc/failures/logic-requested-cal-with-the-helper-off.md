# A CAL requested after a band change ran out of steering steps

**Seen.** In r4_12_relock_in_another_band_recalibrates_under_the_lock_flag (Verilator, M = 4 and 16, seed 66, noise off), the reference moved from 4 GHz to 3.75 GHz in LOCKED. The monitor relocked the line in band 1, the relock requested CAL, and the CAL ended in err with the lock flag dropped. The twin made the same decisions, so the case failed on the flags and not on a mismatch.

**Cause.** The requested CAL started as soon as LOCKED was entered, before TRACK had measured the helper. The helper still sat at its 4 GHz codes, about 6.7 % above the new reference, so the first spacing window timed out. A missing beat in CAL went back to the beat stage of STEER, which moves hcode one code a step, and 96 steps cover far less than 6.7 %.

**Fix.** A missing beat in CAL now starts STEER with its frequency count, in brume_ctrl and the twin alike. A helper still within 0.3 % goes straight to the beat stage and keeps its codes, as a re-steer from LOCKED does, and a helper further off is found by the binary search. A requested CAL that times out is requested again. The twin then re-steered to band 5, code 239, and started the bang-bang passes, and the case passes.
