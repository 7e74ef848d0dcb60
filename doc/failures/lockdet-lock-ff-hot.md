# lockdet misses lock at ff and 125 °C

**Seen.** The DR-3 run of the lockdet bench at ff gave one wrong lock answer in each of the 8 cases at 125 °C, always at the step of half a window late, where lock must stay high. The window there was 4.6 ps late and 5.5 ps early against a 13.3 ps stage (0.35 to 0.41 of a stage). At −40 °C, at tt and at ss every answer was right. The lockdet of the previous commit, run on the same bench at ff and 125 °C, gave the same 8 lock errors and 8 late errors besides (window 4.3 and 5.3 ps).

**Cause.** Not settled. The bench now drives lockdet through kit inverters in place of the old two-inverter refbuf, and at ff the window came out smaller than the 0.43 to 0.61 of a stage measured with refbuf. A half window of 2.5 ps is then close to the 1 to 3 ps of hysteresis that the late flop showed in the sign sweeps, and the hi flop is built the same way.

**Fix.** None yet. The window has to grow at ff and 125 °C, or the flops' hysteresis shrink, without the window passing a stage at ss and −40 °C (0.85 there now). This stays open under the lockdet window on the pending list.

**Now.** The bench drives every lockdet input through two kit inverters and refbuf on the same nb, pb and band 1, so the inputs carry a stage's edge as in the DLL. The first ff case at 125 C (3.2 GHz, D = T, 45 % duty) still gave one lock error, with the window at +4.4 and -5.6 ps against a 14.0 ps stage, so the kit-inverter drivers were not the cause. The whole bench at ff with these drivers (`python3 benches/lockdet_bench.py --corner ff`, schematic) gave every answer right at -40 C and one lock error in each of the 8 cases at 125 C, with the window at 0.32 to 0.47 of a stage. A sweep of l8 against ph0 in steps of 0.5 ps on the same deck (scratch script in build/exp, schematic) found the cause. At ff and 125 C lock fell between +2.0 and +2.5 ps late and late changed sign between -1.5 and -2.0 ps. At tt and 25 C late changed sign between +2.0 and +2.5 ps and lock held beyond +5 and -5 ps. The flops that sample the reference therefore decide about 2 ps after the l8 edge at ff and 125 C and about 2 ps before it at tt, and at ff that takes half the late side of the window.

The clock path has four inverters and c_c1 where the reference path has two, and their delays do not track over process and temperature. A fix must give both paths the same structure, so that the sampling point stays on the l8 edge at every corner. lockdet sits in the DLL and sets the loop bench's detector_lock, so a change to it needs the loop bench again at every corner, and it was not made here.
