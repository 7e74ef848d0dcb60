# The spacing rows at ss and ff after the attempts so far

Before this round spacing_error_model was met at tt and ss and missed at ff,
and the replayed spacing_error was met at tt, missed at ss and had no value at ff
(clean-clone sign-off run of 7955536: model 1.062, 1.199 and 1.752 ps; replay
1.072 and 1.821 ps). In the clean-clone run of cb02904, after the attempts below,
both rows are met at tt and ss (model 0.727 and 0.846 ps, replay 1.147 and
1.130 ps) and missed at ff (model 1.746 ps with 21 of 40 start-ups railed, replay
2.294 ps over all 20 seeds). These are the attempts on record, each with its own
note.

| Attempt | What it changed | Outcome | Note |
| --- | --- | --- | --- |
| 1 | A larger trim step at the fast, cold corner, the model's offsets from the line's own delvtrand seeds, railed trims that hold | ff still rails 19 of 40 start-ups: the 5-bit trim reaches 2.5 to 2.7 ps each side at the ff lock point against 9.4 ps of 4 sigma plus offsets | model-ff-trim-reach.md, model-trim-step.md |
| 2 | Eight fixed bang-bang passes ending on the mean of the last four, the clocked every-code trim deck, the replay from a clocked snapshot inside the model bench | tt and ss model figures met; ss replay 1.821 ps, and at ff 7 of 20 seeds calibrate in band 1, which the clocked line can't bring to a period | model-cal-passes.md, model-cal-travelling-stage-err.md, linechar-trim-every-code.md, replay-ff-band1-short.md |
| 3 | A band-switched 6-bit trim for about 7 ps a side in every band | every place for the copies' plates while their band is off either slowed band 0 at ss past delay_fast or flattened the clocked line at ss; a 6-bit trim without copies keeps the 5-bit reach, and its 64-code characterisation never completed, so the trim stays 5 bits | line-trim-copy-plate-ties.md, line-trim-band0-down-reach.md, line-trim-copies-clocked-gain.md, line-trim-one-fin-cell.md, char-stage-trim-deck-parts.md |
| 4 | The helper ring at three times its size, for less decision noise | 3.22, 4.49 and 3.82 ps a window at tt, ss and ff against 6.27, 7.24 and 5.00 ps, still over 2.5 ps; a lightly starved ring can't hold its ranges | helper-noise-by-size.md, helper-light-ring-corners.md |
| 5 | A stage still travelling after CAL keeps its code while the others take their means | the others keep the averaging that a single travelling stage used to deny them | logic-travelling-stage-blocked-every-mean.md |
| 6 | Each band's delay curve on its own clocked line factor, so that the model no longer locks a band the clocked line can't bring to a period | at ff the model locks band 2 in 16 of 20 seeds, every seed replays, and spacing_error at ff reads 2.193 ps over all 20 (model 1.663 ps, 19 of 40 start-ups railed; the model bench's ff run on the present circuits and a replay of it) | replay-ff-band1-short.md |

What holds both rows at ff is the trim's reach at the ff lock point, which needs
a stage with current to spare in band 0 at ss so that a larger trim load fits
under delay_fast.
