# Helper jitter: the DAC's reference and the bias lines set the noise

The first accumulated-jitter figure (5.3 ps over 100 ns at tt) came from a ring formula with thermal noise only. Once the jitter was estimated from the ring's own impulse sensitivity (charge kicks into r2) and from `.noise` of every device at the cycle's bias points (benches/helpernoise.py), the same helper at tt came out at 72 ps over 100 ns with frequency noise counted from 1 MHz (91 ps from 10 kHz). Frequency noise of the bias made almost all of it. The four devices of the hdac reference alone gave 1.15e-13/Hz of fractional frequency noise at 1 MHz, against 7e-16/Hz from the ring's own stages. The reference ran at 9 uA a branch on 1- to 4-fin devices, and the 37-fin mirror multiplied its noise into the 160 uA that sets the ring. The ring is starved so hard that its frequency follows that current almost one for one. Above the flicker corner the same noise reached the starving gates up to several GHz and made most of the white part.

We made every reference device eight times wider and the resistor an eighth of its value, which leaves every voltage as it was and runs the reference at 70 uA a branch. char_helper at tt then gave 39.3 ps, of which 21.6 ps was the white part.

We also tried a 100 fF capacitor on each bias line (pb, nb) to keep the bias noise near the ring frequency out of the white part. A re-analysis of that run gave 34.3 ps with a white part of 10.0 ps, but the bias then settled slowly. After a jump of the fine code from 64 to 255 (band 0, tt) the frequency still moved by 180 ppm between 3 and 5 ns, and the helper bench, which then gave that jump 2 ns, read a 355 ppm step at 255 to 256 against 170 ppm before. The capacitors were taken out again and the jump gets 3 ns.

With the wider reference and without the capacitors, the helper bench prints 25.9 ps at tt 125 C, 26.7 ps at ss 125 C and 25.9 ps at ff 125 C (`signoff sim signoff/brume.toml helper --corner X --at temp=125`), and none at -40 C, where ngspice finds no operating point for `.noise`. char_helper gives 38.6 ps at tt 25 C and 26.4 ps at ss 125 C, and 5.8 ps at ff (taken at 25 C). We have not found why ff at 25 C comes out so much lower than ff at 125 C. This is still far above the plan's 4.6 ps at tt and ss. What remains comes from the same path: the reference, the hdac's fixed mirror and the helper's own bias mirrors (n_d0, n_lf, n_pd, n_pm, n_nd) each add about 1e-15/Hz at 1 MHz. Reaching 4.6 ps needs about 3e-16/Hz in total, which takes either a ring whose frequency depends far less on the bias current (lightly starved, with the range in the bands) or a bias filtered below about 100 kHz with a fast-settle bypass for start-up and band changes. Both change the helper's ranges at every corner, and neither was done here.

What holds now: the breakdown printed by the helper bench showed that thermal noise of the reference and of the helper's own bias mirrors made almost all of the jitter, with flicker under a tenth (see the note on the jitter breakdown). The reference now runs at twice the current and sits behind an RC filter, which left 21.3 to 22.0 ps at 125 C and 23.9 to 26.4 ps at -40 C (tt, ss and ff, helper bench). The kicks of the jitter estimate now land on the ring's own period (see the note on kick phase clusters), which may also explain the low ff figure at 25 C, but ff at 25 C has not been rerun.

Since then the starving current has been split (see the note on the split helper bias). The fixed part now reaches the ring only through its own RC filters, the bands are switched legs in the ring and the fine code has a small unfiltered chain of its own, which is the filtered bias with a fast path that this note asked for. The helper bench gives 9.3 to 14.8 ps over 100 ns at tt, ss and ff, and the ring's own starving devices now make about half of it.
