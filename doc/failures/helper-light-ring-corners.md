# Helper: a lightly starved ring is quieter but falls off its range at ss

To see what a lightly starved helper would give, we made the ring's switching devices small enough that the starving devices only limit their current lightly (slvt, 6 and 4 fins instead of 144 and 96, n_ne1 to match), loaded each ring node with a fixed 6.5 fF, made the band capacitors 4.3, 2.15, 1.07 and 0.54 fF and the fine devices 10 and 5 fins, and left the bias chain, the band legs and hdac as they were. This was a variant tree under build/, run with helpernoise's kick and `.noise` estimate and char_helper's table schedule (a scratch script, not kept).

At tt and 25 C the jitter over one spacing window (N_b 1,146) came to 4.09 ps, against 6.27 ps for the fully starved ring of 5f9ecee on the same script (band 9 code 120 against band 9 code 205), and the helper block deck drew 493 uW against 597 uW (`python3 block.py helper --corner tt` on the variant). The switching devices n_ni2 and n_pi2 then made 69 % of the variance and the starving devices 14 %. So the direction holds for the noise.

It does not hold for the ranges, for two reasons.

- The fine span now shrinks with the band, from 6.7 % in band 0 to 2.6 % in band 15 at tt, because every band leg adds starving current and so makes the ring more lightly starved. At ss and 125 C it ran from 5.4 % to 2.3 %. The band steps stayed at 4 to 7 %, so adjacent bands no longer overlap (-3.2 % at tt).
- The ring's frequency now follows its switching devices rather than the hdac current. At ss and 125 C the whole range was 1.59 to 3.45 GHz, against 2.55 to 5.58 GHz at tt, so helper_high fails there by a wide margin. The hdac's beta multiplier was chosen to cancel the drift of a fully starved ring, and it does nothing for this one. In a ring of the same kind on an ideal 57 uA bias (prototype decks, outside the benches) the sensitivity d ln f / d ln I was 0.25 at ss and 125 C, 0.41 at tt and 25 C and 0.65 at ff and -40 C, which is the spread of the first lightly starved ring again.

At ff and -40 C the variant's table stopped on "Timestep too small" at node en at the 6 ps step, so no ff figure was taken.

A lightly starved ring would need its starving and fine currents referred to a replica of its own switching devices, so that the sensitivity and with it the fine span stay put across corners, and bands that each add a whole slice of the stage (switch and starving device together) rather than starving legs alone. We tried the replica in the prototype: with the bias taken from a 2-high stack of 2-fin slvt NMOS with its gates at vdd, the sensitivity stayed between 0.41 (ss and 125 C) and 0.52 (ff and -40 C) over tt, ss and ff at both temperature ends. But the frequency then spread by 1.9 times between those two corners on a fixed capacitor, and the ring's capacitors follow cfac (1.2 at ss, 0.8 at ff), which makes it about 2.85 times. Each corner's bands would then have to span about 4.3 times, or 10 % a band step with 16 bands, while the fine span that keeps every count under 250 ppm at the largest sensitivity is about 9 % at the smallest. The lightly starved ring was therefore not carried further. The fully starved ring stays, because the hdac current sets its frequency and the beta multiplier cancels most of its corner drift, and its noise is brought down by size instead (see the note on the helper's noise by size).
