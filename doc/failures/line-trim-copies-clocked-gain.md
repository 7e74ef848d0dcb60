# Trim copies on their plate drivers flatten the clocked line at ss

With the band-switched copies sitting on their plate drivers in bands 0 and 1 (bit 2
at 0.23 fF, copies 0.6 of each bit), the line bench at ss and 125 °C clocked band 0
at 0.3142, 0.2796 and 0.2421 V and then, by secant, near 0.10 V. The rising line
delay went from 239.16 ps to only 241.45 ps between the second and third, and at the
fourth no l8 edge followed ph0 in the measured window, so the bench stopped. The
scratch chain (first edge from the operating point) still gave a steep curve there:
37.0 ps a stage at 0.24 V and 31.5 ps at 0.30 V. The same stage took 477.7 and
529.7 CPU-s in the line bench at ff (−40 and 125 °C) against 184.1 and 189.3 s for
the 5-bit stage.

Cause: not found. In band 0 the copies and the clear bits kick out by a large share
of its swing from unstarved plate drivers, so part of each edge no longer follows
the starving current, and in steady clocking that part appears to grow as the current
falls. A stage without the copies (56 devices) kept a steep chain curve at ss (35.0
ps at 0.30 V, 50.7 ps at 0.20 V) but took 28.1 ps a stage at mid-scale and vwin_hi,
against the 26 ps of delay_fast, because its mid-scale code sets a 1.84 fF cap.

Now: the stage stays on the 5-bit trim. A 6-bit trim of the 5-bit cells as bits 1 to 5 and a bit 0 of
half their step was built on a branch, but its reach is that of the 5-bit trim and its
64-code characterisation never completed a run (char-stage-trim-deck-parts.md), so it
was not taken.
