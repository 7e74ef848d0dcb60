# Helper: MOS-capacitor band loads made the operating point singular

The first band loads were NMOS and PMOS gate capacitors with source and drain tied to a band control net. Every deck with the helper then logged "singular matrix" at the internal drain nodes of those devices (n_c..p#di) during gmin stepping, which the bench runner treats as a failure. A single such capacitor on its own solved cleanly, so the trouble came from the all-zero starting point of the whole ring.

We replaced them with ideal capacitors (1, 2, 4 and 8 fF per stage node, times cfac) switched to ground by NMOS devices on the band bits. The singular-matrix messages are gone. The cost is that the band capacitors now follow cfac, so the band ranges spread by another 20 % across the corners, which the band range has to cover.
