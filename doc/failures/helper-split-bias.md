# Helper: split starving bias, first cut too fast per code

We split the ring's starving current in two. The fixed part of the hdac output (ibias) sets pb and nb, and these reach the ring only through 400 kOhm and 10 pF (a 40 kHz corner). The bands became switched starving legs in every stage, so a band change acts after the filter. The code's share comes out of the hdac on its own pin (ifine) and is mirrored, unfiltered and scaled by the band, into small starving devices in every stage.

The first cut kept the old band ratio (band 15 on twice band 0's current, legs of 2 to 16 fins on a 30-fin base) and mirrored ifine one to one. The helper bench at tt (`signoff sim signoff/brume.toml helper --corner tt`) then gave 14.1 ps at -40 C and 14.7 ps at 125 C, against 23.9 and 21.3 ps for the previous circuit in the same session, but code 0 to 1 in band 0 moved the helper by 290 ppm at 125 C, above the 250 ppm row. The fine span had grown to 12 % of band 0, and the band steps to 9.7 % at -40 C, because every fine and band current now meets its own devices at a different drain voltage from the old shared mirror.

We cut the fine gain by a quarter (n_gd from 30 to 54 fins against n_gf at 20), made the band ratio 1.75 (a 40-fin base with 2 to 16 fin legs) and scaled the band capacitors to three quarters. The next run at tt gave 216 ppm, a worst overlap of 5,776 ppm and 12.0 and 14.2 ps. With the hdac's fine unit gate also filtered (1 MOhm and 5 pF on pf, whose diode runs at about 30 nA a fin) 125 C came to 12.0 ps.

That run lost the operating point of the held ring's `.noise` at tt and -40 C on the last bias points ("Transient op failed"), so the bench printed no jitter there. The noise deck now gives every filtered node (pgf, pff, pbq, nbq) its settled value from the kick transient as a `.nodeset`.

At ss and -40 C the bands then failed to overlap by 5,227 ppm (14 to 15). Every step that sets the band 0 bit was the largest (7.6 to 8.4 %) and the carries the smallest (4.5 % at 7 to 8), so the 2-fin and 1-fin legs of that bit carry more than their binary share. We made its capacitors a quarter lighter (0.41 fF), and the next ss run gave a worst overlap of 1,905 ppm at -40 C and 12,100 ppm at 125 C with the largest code step at 213 ppm.

At ff and 125 C band 0 then started at 3.354 GHz, above the 3.2 GHz row, because the smaller band ratio and lighter capacitors had also narrowed the whole range (ss and -40 C still reached 5.68 GHz at the top, against 4.806 GHz). We lowered every band by about 11 % with the coarse and the fine mirror scaled together (n_lf from 60 to 53 fins, n_gd from 54 to 61), so the code steps in ppm stay where they were.
