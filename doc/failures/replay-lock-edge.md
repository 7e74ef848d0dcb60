# Replay bench held the wrong line delay at one period

The replay bench moved vctrl until the mean of the rising and the falling line delay
(ph0 to l8) was one period. pd compares rising edges only, and so does the model's
line, so the loop holds the rising pair at one period. With the mean at 250 ps the
rising line delay sat 1.85 ps short for seed 1 and 1.08 ps long for seed 2 (tt,
rising and falling delays 248.16 and 251.79 ps, 251.08 and 248.74 ps), which shifts
every rising spacing by about an eighth of that.

Fix: the bench brings the rising line delay to one period. The falling spacings are
still printed, taken at the same vctrl. The run that showed it was the replay at tt on
the parameters of main aaecc4b, seeds 1 and 2
(`python3 benches/replay.py --corner tt --params ... --seeds 1-2`).

**Now.** Each replay run measures the rising edge alone and stops half a period sooner, so the falling spacings are no longer printed (they gave 6 to 8 ps at tt and ss in the clean-clone run of 7955536). Seed 1 at tt, rerun at that run's vctrl with the shorter stop, gave the same rising spacings to 0.0001 ps in 32 s of CPU against 37 s.
