# From the minimum-delay end the loop ran to its fast rail at ff

## What was seen
At ff (0.735 V, −40 °C, R and C −20 %), 3.2 GHz, band 3, the whole dll on transistors was started as HARMONIC starts it: vctrl held at vpre = 0.9·vdd by `pre`, then `pre` falling and `pd_en` rising through kit INVx2 and INVx4 inverters. The line started at 131 ps, vctrl went to the fast rail (0.729 V) and the line stayed at 130.5 ps against T = 312.5 ps, with lock low (start-up bench, benches/startup.py, schematic, run outside CI on 32ade8a, 273 CPU-s). Band 3 is the only band that holds T/8 inside the control window there, so start-up would have ended in err. At tt, 4 GHz, band 0, which starts at 113.7 ps against T/2 = 125 ps, the same bench locked.

## Cause
pd's arm latch held refq low until the first fb edge after en, and then passed the reference as a level (refq was ref AND armed). When that first l8 edge came while ph0 was still high, which happens whenever the line is shorter than about half a period plus the arm's latency, the rest of that reference pulse fired the ref half at once. From then on each ph0 edge paired with the l8 edge after it, the detector read the line as slow, and the pump made it faster, away from D = T. The loop bench never saw this, because it starts a quarter stage short of T, where l8 comes while ph0 is low.

## Fix
A ref-low latch (ok, okb) beside the arm latch. ok follows ref low until arm rises and then only holds once high, and refq is now a three-input NOR of ref3, armb and okb. A reference already high when the first fb edge arms the detector passes only after it has fallen, so the first pairing is that fb edge with the reference edge after it, whatever the line delay, as the model's detector has it (n = ⌈D/T⌉). okb sits at the rail end of refq's PMOS stack and armb next to it, so arming still charges one inner node; with armb in the middle the first pairing with fb 8 ps ahead was 8.9 ps off a later one at ss, and with okb in the middle 4.6 ps. fb3 carries a dummy of the latch's load on ref3, and fbq has the same three-high stack.

After the fix (runs outside CI, schematic, on the committed netlist unless said):
- Start-up bench: locked at ff (3.2 GHz band 3, D − T +0.32 ps, 268 CPU-s), tt (4 GHz band 0, +0.03 ps) and ss (4.8 GHz band 0, +0.01 ps).
- pd block deck: with fb 8 ps ahead at enable, the first pairing is within −0.05 ps of a later one at tt, 4.61 ps at ss and −1.90 ps at ff (−1.09, 2.12 and −2.42 ps before). The offset at zero skew is 0.66 to 0.73 ps (0.56 to 0.66 ps before).
- pd block deck: with fb 105 ps behind ref, every pulse is a dn of about T − 105 ps plus the reset at tt and ff. With fb 20 ps behind, the first pulse is now a dn of the period less 20 ps, where before it was a short dn.
- Loop bench: locked at tt (static error 0.10 ps, largest error after enable 7.65 ps) and ss (0.02 ps, 7.04 ps), and at ff on the first version of the fix, with okb in the middle of the stack (0.44 ps, 6.95 ps).
