# calfe run: timestep collapse at a 5 ps maximum step

**Seen.** The front-end run (benches/calfe.py, tt, schematic) stopped at about 0.4 ns with "Timestep too small" and named an unrelated node (the reference driver output, or a band level). The same deck without the calfe instance ran, and so did the phase mux alone with a 1 ps maximum step.

**Cause.** We have not found the node that starts it. It appears only while everything powers up together from uic with a 5 ps maximum step, and any one of our blocks on top of the line and helper is enough to trigger it.

**Fix.** The run uses a 2.5 ps maximum step, which completed the same start-up. This costs about twice the CPU that the 5 ps estimate assumed.
