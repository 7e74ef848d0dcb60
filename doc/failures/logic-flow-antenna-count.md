# Flow script found no antenna count

**Seen.** Flow run 1 routed cleanly, but flow/flow.tcl stopped with "antenna report has no violation count" and printed no drc_violations.

**Cause.** The detailed router's check_antennas writes drt_antennas.log only for violating nets, so a clean layout leaves the file empty. The script expected a summary line in it.

**Fix.** The script now takes the count from the last antenna check in the routing log (ANT-0002, "Found N net violations") and fails when there is none. Rerun on the same layout, it printed drc_violations = 0.
