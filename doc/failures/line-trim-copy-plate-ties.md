# Where a band-switched trim copy sits while its band is off

The 6-bit trim gives every bit a copy cap (0.6 of its own) that joins the bit's plate
while band1 is set, so that bands 2 and 3 get a larger trim for their larger load.
While band1 is clear the copy's plate must go somewhere that neither floats nor
depends on the code. We tried three places, each in a scratch chain (refbuf, the
stage under test between mid-scale stages, the line's tap loads, first edge from the
operating point, one code a transient, not kept):

- Tied to out through a pass gate of the bit's size, with the copies' padded wire
  loads: the plates' wire and the switches' junctions loaded out directly, and band 0
  at tt needed 0.306 V for 31.25 ps at code 32 against 0.102 V with the plate on its
  driver (1-fin bit cell in both).
- Tied to out through 1-fin switches, without padding on the copy plates: the trim of
  band 0 became nearly linear (tt: 7.55 ps down and 7.14 ps up, fall), but band 0 at
  ss took 33.70 ps a stage at mid-scale and vwin_hi (0.5653 V), against the 26 ps of
  delay_fast.
- Grounded: the reach of band 0 at tt was symmetric (7.15 down, 6.95 up, fall), but
  band 0 at ss took 34.97 ps at 0.635 V and had no 4 GHz point.

Cause: band 0 at ss runs near the most current the stage can give, so any load that
the copies add in band 0 shows up in full.

The fourth place, the bit's own plate driver, gives charge back at every code like a
clear bit. Band 0 then stays fast in the chain (tt needs about 0.23 V for 31.25 ps),
but its trim reaches less below mid-scale than above (line-trim-band0-down-reach.md)
and the clocked line at ss loses most of its gain (line-trim-copies-clocked-gain.md).

Now: the stage stays on the 5-bit trim. A 6-bit trim of the 5-bit cells as bits 1 to 5 and a bit 0 of
half their step was built on a branch, but its reach is that of the 5-bit trim and its
64-code characterisation never completed a run (char-stage-trim-deck-parts.md), so it
was not taken.
