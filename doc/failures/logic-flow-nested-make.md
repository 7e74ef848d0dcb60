# Flow bench lost the Liberty lists under make test

**Seen.** In the clean-clone run of .ci/run (commit efee4c0) the flow bench placed and routed brume_ctrl and then stopped with "could not read SLOW_LIB_FILES from the flow". The same script had passed under `signoff sim` from a shell.

**Cause.** `make test` runs signoff, which runs the flow script, which asks the flow's make for its variables. A make started under another make prints its directory changes, so the last line of the answer was "Leaving directory", not the value.

**Fix.** The script calls make with --no-print-directory and looks for the value among all lines. A small Makefile that ran the changed procedure under an outer make read both lists, and the old one failed there the same way.
