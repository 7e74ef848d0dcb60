# A fed wait left the RTL one cycle behind the twin

**Seen.** The first version of the logic bench with fed waits failed loss_during_cal_then_full_cal on Verilator and on Icarus with a twin mismatch at cycle 6,273: the twin was in LOST and the RTL still in CAL_MEASURE, with its reference idle count three short of the twin's. Every other case passed.

**Cause.** A fed wait returned at the falling edge after its last word, and the next call of `Bench.run` waited for the following falling edge. Where a run ended on a fed wait (here `bench.run(3000)` just before the reference was taken away), no word was written for one edge, so the RTL saw plant_in from the start of that wait for one more cycle. The refdiv edge in it restarted the RTL's idle count, while the twin went on counting.

**Fix.** A fed wait now returns between the rising edge of its last word and the falling edge after it, so every falling edge is taken by `Bench.run` and gets its word, as in the cycle-by-cycle bench. The case passes, and the full bench then printed the same log lines as the cycle-by-cycle bench on every case.
