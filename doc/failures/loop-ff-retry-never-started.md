# Loop bench at ff gave no figure in the clean-clone run

**Seen.** In the sign-off run of commit efee4c0 the loop bench at ff stopped in its band-pick deck, because the runner (benches/ngspice.py) then counted ngspice's "gmin stepping failed" warning as fatal, although the transient ran to its end. With that corrected, a `signoff sim` of the loop at ff got through the band pick and both preset runs, but its closed-loop run at a 5 ps step stopped on "Timestep too small" (trouble with node ref at 2.01 ns), and the bench ended without repeating it at 2.5 ps.

**Cause.** The loop bench repeated a run at half the step only when the error named "Timestep too small". ngspice exits 1 when a run aborts, and the runner raised on the exit code before it looked for the cause, so the error named only the exit code.

**Fix.** Stepping warnings are no longer fatal, and the runner names the cause ahead of the exit code. The repeat itself has since been removed, because signoff counts any simulator error line as no value even when a repeat succeeds. The bench now runs once at a 2.5 ps step at every corner (see the note on the 5 ps step at ff).
