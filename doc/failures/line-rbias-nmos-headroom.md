# NMOS starving current falls short at the top of the control window

The first rbias made pb with a PMOS diode and copied its current into an NMOS diode
(nb) through a second PMOS. The rbias block bench, with a stage's starving devices
held at mid-supply, gave 78 uA on the NMOS side against 102 uA on the PMOS side at
vwin's upper threshold (tt, 25 C), and 47 against 65 uA at ss, 125 C. Odd and even
stages then switch with unequal currents, so the line alternates its spacing and
the taps carry a duty error.

Cause: at high current the NMOS diode needs most of the supply as gate voltage, so
the PMOS copy device is left with about 0.25 V across it while the PMOS diode it
copies has over 0.4 V. The copy runs near triode and delivers less. A cascode has
no room at 0.665 V.

Fix: nb now comes from a servo. A replica half stage (the stage's PMOS and NMOS
starving devices in series, PMOS gate on pb) has its middle node held at mid-supply
by a five-transistor amplifier that drives nb, so both replica devices carry the
same current with the drain voltages the bench uses. A 40 fF Miller cap from nb to
the replica node keeps the loop stable. A full-window vctrl step, with nine stages'
starving gates on nb and pb, settled without ringing within about 3 ns at tt, ss
and ff (a one-off deck in build/line2). The first amplifier,
with 2-fin standard-Vt loads, ran out of output swing at ss, 125 C (nb must reach
0.56 V there) and still left 6.7 % of mismatch. Wider low-Vt loads and half the
tail current fixed it.

With matched sides there was room to widen the control device from 5 to 7 fins,
which raises the current at the upper threshold by 15 % and leaves the lower
threshold, set by the fixed device, unchanged. The worst mismatch between the vwin
thresholds is then 2.3 % at tt, 3.9 % at ss and 1.7 % at ff (rbias block bench,
schematic, each corner at its own temperature), and 1.6 % or less at tt and ss,
-40 C, 3.6 % at tt and ff, 125 C.
