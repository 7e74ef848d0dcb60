# Twin offered a wait over a beat it had not yet taken

**Seen.** With the cycle-true twin on the placeholder (seed 1, 4 GHz), STEER walked the fine code up from 32 one code a step for 96 steps and ended in err, with the helper at 11,755 ppm. Run cycle by cycle, the same start-up calibrated.

**Cause.** A batched wait stops on the edge where a beat's rise flop is set, and the twin reacts on the next edge. After the stop the twin offered a new wait at once, so model.loop ran the front end again, the rise flop cleared and the engine never saw the beat. Every beat measurement then timed out and read as too long.

**Fix.** The twin offers no wait while either rise flop is set. The batched and cycle-by-cycle runs have matched since (test_batched_waits_match_cycle_by_cycle).
