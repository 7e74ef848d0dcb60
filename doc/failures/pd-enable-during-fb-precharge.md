# An l8 edge during the fb half's first precharge armed pd without a dn

## What was seen
At ff (0.735 V, −40 °C, R and C −20 %), 3.2 GHz, band 3, start-up from the minimum-delay preset went to the fast rail when pd_en rose about 9 to 10 ps ahead of an l8 edge. The start-up bench's phase sweep (`benches/startup.py --phases --corner ff`, schematic, run outside CI on the pd of c0149d3, 589 CPU-s) placed pd_en 0 to 20 ps ahead of an l8 edge, 1 ps apart. At 9.04 and 10.09 ps, vctrl stood 57 mV above vpre three periods after pd_en and the line was getting shorter. At every other phase vctrl was 158 to 242 mV below vpre. A first version of the sweep, with pre held 4.25 periods and each run ended 5 ns after the release (1,938 CPU-s), left the line at 130.5 ps against T = 312.5 ps at 9.07, 10.10 and 11.05 ps ahead, and at 311 to 312 ps at every other phase. The pd block deck's new enable case (fb 105 ps behind ref, en 0 to 20 ps ahead of an fb edge, 1 ps apart) gave a short first pulse at 2 of the 21 phases at ff (11 and 12 ps) and at 4 at tt (16 to 19 ps). At ss it gave none. At the crossing ff, 0.735 V, 125 °C, 4.8 GHz, band 1, the phase sweep (357 CPU-s) found 4 wrong starts, from 10.02 to 13.01 ps ahead, with vctrl about 47 mV above vpre.

## Cause
When en rose, rstd fell and the fb half's dynamic node xd began to precharge through the two series PMOS, one of them gated by fbq. An fb edge that reached fbq during this precharge cut it off and left xd between the rails. yd stayed high, so there was no dn, but the arm latch reads xd through a slvt NMOS and slowly armed. The next reference edge then fired the up half, and from then on each reference edge paired with the l8 edge after it. That pairing reads a line shorter than T as slow.

## Fix
A latch, fben, now enables the fb half in place of en. fben is set only while fbq is high and holds until en falls. The first precharge after en therefore starts while fb is high, runs as soon as fb falls, and is complete half an l8 period before the next fb edge. The arm latch and the fb half then always see a full xd, and they take the same edge. This is the first fb edge after en if fb is high when en rises, and otherwise the second. refq carries a dummy of the latch's gate load on fbq. The dummy was first an inverter. Its output swings, unlike the latch's drains on fbq, and in the clean-clone run of a46d5ef it moved the loop bench's static error to 0.51, 0.59 and 0.86 ps at tt, ss and ff (0.10, 0.02 and 0.49 ps before the fix). It is now a pair of MOS capacitors, which gave 0.23, 0.06 and 0.65 ps in the clean-clone run of 70e4c45. pd's own offset at zero skew is within 0.01 ps of its value before the fix, so the rest of that rise is not traced.

After the fix (schematic, runs outside CI on 2026-12-22 unless a clean-clone run is named):
- Phase sweep, with the inverter dummy: no start went the wrong way at ff (3.2 GHz, band 3), tt (4 GHz, band 0) or ss (4.8 GHz, band 0). The same held at ff, 0.735 V, 125 °C, 4.8 GHz, band 1, the crossing where the fault was also seen. vctrl three periods after pd_en was the same at every phase of a condition: 158.2 mV below vpre at ff, 69.1 at tt, 22.8 at ss and 82.3 at that crossing.
- pd block deck, with the MOS capacitor dummy (the pd of 70e4c45): the first pulse after en was the same dn at all 21 phases of each corner (170.98 ps at ff, 183.31 at tt and 201.78 at ss). The offset at zero skew was 0.73, 0.71 and 0.67 ps at ff, tt and ss, against 0.73, 0.70 and 0.66 ps before. With fb 8 ps ahead at enable, the first pairing was −1.68, 0.23 and 5.01 ps off a later one, against −1.90, −0.05 and 4.61 ps before.
- Phase sweep in the clean-clone run of 70e4c45, with the MOS capacitor dummy: no start went the wrong way at any corner, and vctrl three periods after pd_en was 158, 69 and 23 mV below vpre at ff, tt and ss.
