# lockdet misses lock at ff and 125 °C

**Seen.** The DR-3 run of the lockdet bench at ff gave one wrong lock answer in each of the 8 cases at 125 °C, always at the step of half a window late, where lock must stay high. The window there was 4.6 ps late and 5.5 ps early against a 13.3 ps stage (0.35 to 0.41 of a stage). At −40 °C, at tt and at ss every answer was right. The lockdet of the previous commit, run on the same bench at ff and 125 °C, gave the same 8 lock errors and 8 late errors besides (window 4.3 and 5.3 ps).

**Cause.** Not settled. The bench now drives lockdet through kit inverters in place of the old two-inverter refbuf, and at ff the window came out smaller than the 0.43 to 0.61 of a stage measured with refbuf. A half window of 2.5 ps is then close to the 1 to 3 ps of hysteresis that the late flop showed in the sign sweeps, and the hi flop is built the same way.

**Fix.** None yet. The window has to grow at ff and 125 °C, or the flops' hysteresis shrink, without the window passing a stage at ss and −40 °C (0.85 there now). This stays open under the lockdet window on the pending list.
