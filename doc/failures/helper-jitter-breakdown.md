# Helper jitter: where the accumulated jitter comes from

The helper bench now prints, with its jitter figure, each device's share of the variance over 100 ns and the share of each offset band (benches/helpernoise.py, from the same impulse sensitivity and `.noise` spectra that make the figure). The white part is the noise near the ring frequency, and the rest is low-frequency noise that modulates the ring, counted from 1 MHz because the beat count cancels anything slower.

## Before the changes

These runs used the circuit of the first loop (`signoff sim signoff/brume.toml helper --corner tt`, and `--corner ss --at temp=125`). The tt and -40 C figure comes from the same jitter code at band 9, code 110, once `.noise` had an operating point there. These runs still placed their kicks on the target period, so each figure may be off by up to a third (see the note on kick phase clusters).

| Run | Jitter over 100 ns | Reference (hdac) | Helper bias mirrors | Ring starving devices | DAC mirrors | Flicker | 1 to 10 MHz | White |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 125 C, band 7, code 211 | 25.2 ps | 44 % | 35 % | 12 % | 7 % | 8 % | 59 % | 34 % |
| ss, 125 C, band 12, code 66 | 26.3 ps | 38 % | 36 % | 17 % | 5 % | 8 % | 54 % | 40 % |
| tt, -40 C, band 9, code 110 | 57.3 ps | 78 % | 17 % | 2 % | 3 % | 11 % | 64 % | 28 % |

Almost all of it is thermal noise of the bias path, and flicker is under a tenth. The ring's frequency follows its starving current nearly one for one, so every device that carries that current adds its white noise as white frequency noise. The largest single sources were the reference's diode n_rp1 and its resistor r_ref, then the helper's input mirror (n_d0, n_lf), the PMOS and NMOS bias diodes (n_pd, n_nd) and n_pm. The reference gets worse in the cold because its current falls.

## What was changed

The reference runs at 140 uA a branch instead of 70 uA, with every device twice as wide and the resistor halved, so its voltages are unchanged and its noise power halves. The mirrors of the fixed part and of the fine-unit bias now take their gate from pgf, behind 100 kOhm and 10 pF to vdd (a corner at 160 kHz). No code or band step passes through that filter. A jump of the fine code from 64 to 255 in band 0 at ss and 125 C settled the same with and without it, within 3 ppm, and a one-code step was within 20 ppm 1 ns after the change. The filter itself takes about 11 us to settle after power-up, so the start-up sequence has to allow that much before STEER.

The filter also changed how the helper transients start. A supply ramp with uic would leave pgf near vdd for microseconds, so every helper deck now charges the filter capacitor to its settled voltage with `.ic`, taken from an operating point of the hdac alone. Note that the decks without the filter had not settled either. At ss and 125 C the old start left the helper 3.6 % slow at 20 ns and drifting by 150 ppm every 4 ns, and it now starts within a few ppm of its final frequency.

A 200 fF capacitor on each ring bias line (pb, nb) was also tried. It removed most of the white part but added to the low-frequency part, for 37.1 ps against 40.6 ps at tt and -40 C, and it slowed the code steps, so it was not kept.

## After the changes

These figures come from the final circuit and bench code (`signoff sim signoff/brume.toml helper --corner X`, both temperature ends). Run to run, small changes of the kick timing moved the estimate by about 5 %.

| Corner | -40 C | 125 C | Largest shares at 125 C |
| --- | --- | --- | --- |
| tt | 23.9 ps | 21.3 ps | n_lf, n_ns2, n_d0, n_nd, n_pm, n_pd |
| ss | 26.4 ps | 22.0 ps | n_ns2, n_ps2, n_nd, n_pm, n_d0, n_lf |
| ff | 25.0 ps | 21.9 ps | n_lf, n_pd, n_d0, n_ns2, n_nd, n_pm |

At tt and 25 C the characteriser of the model bench (`python3 char_helper.py --out DIR --corner tt`) gives 23.3 ps (L(1 MHz) -68.6 dBc/Hz), against 41.6 ps for the circuit of the first loop in a run of the same session. Its pulling run gave 5.4 ppm mean and 2.0 ppm over the beat, and the power of helper, hdac and div8 is 0.65 mW at 4.08 GHz at tt and 25 C and 0.75 mW at 3.99 GHz at tt and 125 C.

The reference is now under 2 % of the variance. What is left is the helper's own bias chain (n_d0 and the band legs, n_pd, n_pm, n_nd, 58 to 65 % with its flicker), the ring's starving devices (8 to 27 %), the hdac's own mirrors (n_fix and the fine-unit bias, 6 to 25 %, most when cold) and the filter resistor (up to 15 % at ff and -40 C). Flicker is 5 to 8 % of the whole. Nearly all of it is thermal noise, which the ring turns into white frequency noise, and the budget of 4.6 ps needs about a twentieth of the present variance. A filter on the ring's own bias lines would cut the bias chain too, but there it would slow every code step by the same time constant. We think the way there is a ring whose fine code does not pass through its bias current, so that the whole bias can be filtered below 100 kHz, with the bias chain run at a lower gm/I.

## Split bias

The ring's starving current is now split (see the note on the split helper bias). The fixed part of the hdac output reaches the ring through 400 kOhm and 10 pF on each bias line, the bands switch starving legs inside the ring, and the code's share (at most about 12 % of the current, plus a one-fin pedestal) runs through its own small chain into small starving devices. The hdac's fine unit gate sits behind 1 MOhm and 5 pF. Neither a band nor a code step passes through a filter.

| Corner | -40 C | 125 C | Largest shares at 125 C |
| --- | --- | --- | --- |
| tt | 12.5 ps | 13.4 ps | n_ns2, n_ps2, n_na23, n_pa23, n_gf, n_ni2 |
| ss | 13.9 ps | 14.8 ps | n_ns2, n_ps2, n_na23, n_pa23, n_pi2, n_nf2 |
| ff | 9.3 ps | 12.8 ps | n_ns2, n_ps2, n_gf, r_pf, r_nf, n_na22 |

These come from `signoff sim signoff/brume.toml helper --corner X` on the final circuit. The bias chain and the hdac are now a few percent each. About half of the variance is the channel noise of the ring's own starving devices (n_ps, n_ns and the band legs), which no filter on their gates can reach, and the next part is the fine chain (n_gd, n_gf, n_gp, n_gm, n_gn) and the two filter resistors. Going further needs starving devices at a lower gm/I, for example longer or degenerated, which costs headroom at ss and -40 C.

The filters settle slowly after power-up. pbq and nbq have a time constant of 4 us and pff one of 5 us, so the helper needs about 45 us after power-up (11 time constants) before its current is within 50 ppm, against 11 us before. This is worked out from the time constants and was not simulated.

The code steps stay fast. In a transient of hdac, helper and hbuf at tt and 125 C (band 0, a separate deck that is not kept, frequencies over 2 ns windows), a jump of the code from 64 to 255 was within 8 ppm of its final frequency from 1 ns after the change, and the step from 255 to 256 (112 ppm) within 6 ppm. The helper block deck (`python3 block.py helper --corner tt --at temp=125`, band 8, code 256, 4.05 GHz) draws 0.72 mW for hdac, helper, hbuf and div8.

What holds now: the helper bench no longer measures the jitter, to keep its cost near 2 CPU-minutes a run. char_helper measures it at each corner's own temperature (inside the model and replay benches) and prints the same breakdown, so the figures at the other temperature end are not measured in CI.

What holds now: the ring is three times its former size and the fine chain and hdac's fine part run at four times their current, which brings the jitter over one spacing window to 3.22 ps at tt, 4.49 ps at ss and 3.82 ps at ff (see the note on the helper's noise by size).
