# Operating point of the gate stops the runner

## What was seen
The first gate and spine decks at tt stopped in the bench runner, which rejects any log that contains "singular matrix". ngspice's plain operating point did not converge, dynamic gmin stepping took over and printed `Warning: singular matrix: check nodes n.xg2.n_a_p2#t and vdd#branch`. After an unrelated change of spine sizes the same deck warned about `xg2.ckb` instead. Gmin stepping completed both times and the transient ran normally.

## Cause
Every deck in the tree goes through gmin stepping with the OSDI BSIM-CMG devices (the refbuf bench does too). The warning comes from a pivot during that stepping and moves from node to node with unrelated changes, so it is not a floating node in the gate. `.option rshunt=1e14` removed it in one deck and not in the next.

## Fix
The gate, spine and gating decks skip the operating point with `.tran ... uic`. Every node starts at 0 V and the circuit settles during the first nanosecond, which no measurement uses. Decks that must start from an operating point (the loop with its preset vctrl) will need the runner to treat this warning as a warning, or another way past gmin stepping.

## Now
The runner no longer rejects singular-matrix warnings from gmin stepping, since an operating point that can't be found still ends the run with "simulation(s) aborted" or an iteration limit. The spine decks keep `uic` all the same.
