# Helper and hdac: no operating point at -40 C

At -40 C ngspice found no operating point for decks that hold the hdac (dynamic and true gmin stepping and source stepping all failed, "trouble with node xdac.pg"), first with a self-biased beta-multiplier reference and then with a plain NMOS reference too. The same happens to a deck with only refbuf (`block.py refbuf --corner ss --at temp=-40` stops on "singular matrix"). `.option rshunt=1e13` helped in some decks and not in others, so we do not rely on it.

The circuit itself starts. Every helper, hdac, hbuf and div8 bench therefore ramps the supply from 0 V over 100 ps and runs the transient with `uic`, which also exercises the reference's start-up device. The hdac reference is a beta multiplier with a start-up branch (n_up, n_un, n_uk), and it started at tt 25 C, ss 125 C, ss -40 C, ff -40 C and ff 125 C in these ramped transients. Decks of other blocks that include the helper will meet the same operating-point failure at -40 C unless they start the same way.

The jitter estimate needs `.noise`, and `.noise` needs a DC operating point, which no start-up trick gives. With the ring's nodes held, the bias nodes given as `.nodeset` and every other node given its settled value from a transient, ngspice still found none at ss -40 C (five minutes of stepping, then "Transient op failed"). At tt -40 C a single attempt failed in the same way, and at ff -40 C the first held point solved and later ones did not. Below -20 C the jitter code therefore does not try. The helper bench then prints no jitter_ps_100ns and says why, and char_helper takes the jitter at 25 C on the same corner and says so in helper.json.

What holds now: with `.options rshunt=1e10` the held ring's `.noise` finds its operating point at tt, ss and ff at -40 C in under a second, because the stack nodes between two off devices get a path to ground. The shunt's own noise is far below any device's. The helper bench therefore prints the jitter at both temperature ends, and char_helper no longer needs its 25 C stand-in (the fallback stays for a deck that still finds none). The transients still ramp the supply with uic.

What holds now: the jitter has left the helper bench, so only char_helper runs the held ring's `.noise`, at each corner's own temperature (ff at -40 C).
