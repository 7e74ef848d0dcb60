# Helper jitter: where the accumulated jitter comes from

The helper bench now prints, with its jitter figure, each device's share of the variance over 100 ns and the share of each offset band (benches/helpernoise.py, from the same impulse sensitivity and `.noise` spectra that make the figure). The white part is the noise near the ring frequency, and the rest is low-frequency noise that modulates the ring, counted from 1 MHz because the beat count cancels anything slower.

## Before the changes

These runs used the circuit of the first loop (`signoff sim signoff/brume.toml helper --corner tt`, and `--corner ss --at temp=125`). The tt and -40 C figure comes from the same jitter code at band 9, code 110, once `.noise` had an operating point there.

| Run | Jitter over 100 ns | Reference (hdac) | Helper bias mirrors | Ring starving devices | DAC mirrors | Flicker | 1 to 10 MHz | White |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 125 C, band 7, code 211 | 25.2 ps | 44 % | 35 % | 12 % | 7 % | 8 % | 59 % | 34 % |
| ss, 125 C, band 12, code 66 | 26.3 ps | 38 % | 36 % | 17 % | 5 % | 8 % | 54 % | 40 % |
| tt, -40 C, band 9, code 110 | 57.3 ps | about 75 % | about 20 % | 3 % | 3 % | 11 % | 61 % | 28 % |

Almost all of it is thermal noise of the bias path, and flicker is under a tenth. The ring's frequency follows its starving current nearly one for one, so every device that carries that current adds its white noise as white frequency noise. The largest single sources were the reference's diode n_rp1 and its resistor r_ref, then the helper's input mirror (n_d0, n_lf), the PMOS and NMOS bias diodes (n_pd, n_nd) and n_pm. The reference gets worse in the cold because its current falls.

## What was changed

The reference runs at 140 uA a branch instead of 70 uA, with every device twice as wide and the resistor halved, so its voltages are unchanged and its noise power halves. The mirrors of the fixed part and of the fine-unit bias now take their gate from pgf, behind 100 kOhm and 10 pF to vdd. No code or band step passes through that filter, so the fine code still settles within about 3 ns (a one-code step at tt and 125 C was within 20 ppm 2 ns after the change). The filter takes about 11 us to settle after power-up, which the start-up sequence has to allow for before STEER.

A 200 fF capacitor on each ring bias line (pb, nb) was also tried. It removed most of the white part but added to the low-frequency part, for 37.1 ps against 40.6 ps at tt and -40 C, and it slowed the code steps, so it was not kept.
