# Batched waits ran an old beat filter from numba's cache

**Seen.** After the twin's front end was rewritten to follow brume_sync and brume_debounce, a start-up through `model.loop.close` on the placeholder (seed 1, 4 GHz) differed from the same start-up run cycle by cycle. The first difference was at cycle 1,841 in STEER, where the batched run still waited for a beat the other had seen.

**Cause.** `model.loop.run_request` is compiled with `cache=True` and calls the twin's `front_end`. Numba keys its cache on the source file of the cached function alone, so the cached run_request kept the old filter and the old front-end array layout after controller.py changed.

**Fix.** Delete `model/__pycache__/loop.*.nbi` and `loop.*.nbc` whenever the twin's front end changes. A clean clone has no cache, so CI is not affected. tests/test_model_controller.py (test_batched_waits_match_cycle_by_cycle) compares the two ways over 60,000 cycles and catches a stale cache.

**Now.** run_request is no longer compiled with `cache=True` (model/loop.py), so it is built against the present front end and plant kernel in every process, at about a second of CPU, and no cache file needs deleting.
