# The short chain's stage 1 stood 1.75 ps fast, which the whole line does not

**Seen.** In every trim table of the stage characteriser, stage 1's falling output at code 16 ran 1.3 to 2.2 ps ahead of stage 3's (tt, band 1 at vwin_lo: 41.65 against 43.86 ps; ff, band 2 at vwin_lo: 36.00 against 37.59 ps), while the rising edges agreed. The model took that as a systematic offset of stage 1 and trimmed against it, so stage 1 railed in 3 seeds at tt and, at ff, ended on its rail in the 3.2 GHz start-up that gave err. The whole line at the 4 GHz lock point (the characteriser's nominal line run, tt, band 0 at 0.183 V) shows stage 1 0.2 ps slower than stage 3 on the same edge.

**Cause.** nb and pb carry nothing but the starving gates and their wires. Every stage kicks them through its starving devices as it switches, so a stage's delay follows what the stages just before it did. A walk run at tt (band 0, 0.183 V, one edge through a quiet chain) gave stage 1 29.67 ps and stage 3 31.42 ps. The same run with 50 fF on each of nb and pb gave 32.28 and 32.48 ps, and with the cap on pb alone or on nb alone each closed one edge only. The chain has one edge in flight and the line two, so their kicks differ.

**Fix.** Every stage's trim row is now stage 3's, scaled so that at code 16 the eight stages stand in the ratios of the whole line's tap spacings at the 4 GHz lock point (stage.json keeps the chain's stage 1 rows under trim_table.stage1_chain). On the characterised tt and ff sets with the rows rescaled by hand from a nominal line run, the model railed 1 seed at tt instead of 3 and 15 at ff instead of 17, and spacing_error_model went from 1.071 to 1.051 ps at tt and from 1.314 to 1.192 ps at ff (standalone model runs).

**Not taken.** 50 fF on nb and pb halves the line bench's spacing spread at tt (3.98 to 1.98 ps rising, 1.33 to 0.81 ps falling) and keeps the stage delays within 0.4 ps, but the amplifier that drives nb then needs 4.2 ns after power-up at ss to come within 3 mV (1.6 ns today), and the loop bench's open-loop preset runs at ff stopped giving sensible delays in their 1 ns window. It stays listed for the bias design.

**Now.** In the clean-clone run of 68523dd, where the characteriser also reads each walk point from its own operating point, no seed railed at tt or ss and 13 did at ff, and spacing_error_model is 1.144, 1.838 and 1.084 ps at tt, ss and ff. The ss figure comes from one seed whose spacing 5 was marked settled 1.84 ps off by a noisy reading (listed).

**Since.** The chain's rows are no longer used for the lock point. The every-code deck runs the whole line with its lanes, so every stage has its own row there, and the chains at the vwin thresholds only scale that code dependence (linechar-trim-every-code.md).
