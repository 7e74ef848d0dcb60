# Planted pump fault read as no value instead of a lost lock

With the pump's up and down swapped (tests/faults/pump-swapped-inputs.patch), the
loop bench stopped with "vctrl moves against the phase error" and exited 1, so the
sign-off run of 06be1b8 saw no value for lock_typical and counted the fault as not
caught. A pump that works against the phase error is a result of the loop, not a
failed measurement: the bench now reads it as `locked = 0` and exits normally. The
gain fit keeps its other checks (too few cycles, too little spread), and a preset
that misses still fails the bench.
