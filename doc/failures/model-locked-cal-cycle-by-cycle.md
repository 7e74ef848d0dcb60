# A requested CAL under the lock flag ran cycle by cycle

**Seen.** In the clean-clone sign-off run of 7955536 the model runs took 738 CPU-s at tt, against 114 to 131 CPU-s for the calibrated loop's model bench. A 4 GHz start-up took about 9 CPU-s, and the seven start-ups that stopped on a travelling stage and asked for more bang-bang passes after the relock took about 68 CPU-s more each, so those passes were about two thirds of the whole (seed 1 at 4 GHz on that run's tt parameters, 9.5 and 68.2 CPU-s).

**Cause.** model.loop ran in numba only the waits that the twin offered, and the twin offers none while the lock flag is set, because the LOCKED monitor counts lock, order and vwin on every edge. A CAL under the lock flag therefore ran about 1.2 million edges through the twin in Python. Outside LOCKED every spacing window still cost eight Python edges (the read of the counter, the accumulator and the next window's arm), 76,000 of the 79,000 Python edges of a start-up.

**Fix.** model.loop runs the windows of an issued spacing measurement in numba (run_windows), with the monitor's counters, and hands the registers back to the twin. It stops before any edge that would end the measurement, time out a beat, miss the reference or fail a monitor sample, and the twin takes that edge itself. tests/test_loop_windows.py holds it equal to cycle-by-cycle runs through a requested CAL under the lock flag (undisturbed, with the reference lost, and with a stage 80 ps slow that fails the monitor), and equal to the plain waits over a product start-up on the committed tt set. The model bench on the parameters of that run (`python3 benches/model.py --params ... --no-replay`, tt) printed the same figures and the same seeds and codes files as the clean-clone run, in 225 CPU-s of model runs (4 GHz runs 93, 3.2 GHz runs 78, band sweep 54).
