# Mean hold moved a railed trim off its rail

**Seen.** On the characterised tt set (seed 2, 4 GHz, twin), stage 5 was pushed down in every bang-bang pass and ended at code 1 after the eighth, unmarked, so CAL gave err. A railed trim is meant to hold and count as marked.

**Cause.** The rail check looks at the code before the decision. Each push took trim 5 from 1 to 0, and the mean hold that follows every pass moved all eight trims up by one, so the next decision again found it at 1 and never at its rail.

**Fix.** The mean hold now leaves a trim at 0 or 31 where it is. The next push then finds it at the rail, marks it and sets trim_railed. With the first-cut line's 0.10 ps step the same seed still ends in err, because trim 5 reaches 0 only in the eighth pass. That is the line's trim range (R3-20), not the rule.
