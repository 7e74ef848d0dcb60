# Batched waits parted from the cycle-by-cycle run after a twin change

**Seen.** After the new controller twin was merged into the model, the twin's
test that runs one start-up at 4 GHz both ways (`test_batched_waits_match_cycle_by_cycle`,
placeholder, seed 3) gave different decision logs, the first at cycle 1,720 in
STEER, and eleven twin tests failed. The plant states matched edge for edge, but
the front-end array of the batched run had the old layout (the idle counter at
index 13 instead of 15) from its very first wait.

**Cause.** model.loop.run_request was compiled with `cache=True`. numba keys its
cache on the file that holds the function, and loop.py had not changed, so the
cached build kept the inlined copy of the old controller's front_end (and could
as well keep an old plant kernel).

**Fix.** run_request is no longer cached, so it is built against the present
front end and kernel in every process (about a second). The functions that
call only into their own file stay cached. With the stale cache files removed
and the change in, the two runs agree and the twin tests pass.
