# Pump static offset grows near the top of the vctrl range

**Seen.** With pd driving cp at zero skew, the static phase offset (net charge per cycle over the pump current) was 0.2 ps at 0.5 vdd but -2.0 ps at 0.85 vdd and -4.7 ps at 0.9 vdd (tt, schematic, benches/blocks/cp.sp, first version of the output drivers). A negative offset means fb settles early.

**Cause.** Two effects add near vdd. The up source has only 40 to 60 mV across it there, so it works in triode, and the servo's few millivolts of error between the dummy node and vctrl become several percent of up current. Also both PMOS switches are in triode, so the current moves from one to the other over most of the upb swing rather than at the crossing, and the transfer centre moves with the source node voltage. A slow upb edge therefore keeps up on for longer at high vctrl.

**Fix.** The servo's mirrors went to slvt devices at 40 nm, which cut its error at 0.6 V from 14 mV to 5 mV, and the pd output inverters were made faster and re-balanced (4 and 6 fins with 3-fin pull-ups on the up side). The block bench (benches/blocks/cp.sp, schematic) now gives these static offsets at 0.10, 0.15, 0.50, 0.85 and 0.90 vdd: -1.57, -0.66, +0.26, -1.35 and -2.75 ps at tt, -5.21, -1.60, +0.11, -1.27 and -0.64 ps at ss, and -1.58, -0.88, +0.23, -1.32 and -2.77 ps at ff. Inside vwin's window (0.15 to 0.85 vdd) that meets the 1.5 ps budget except at the slow end at ss, which misses it by 0.1 ps. Outside the window the offset stays above budget. The large figure at ss and 0.1 vdd may come from off-state leakage of the slvt up switches at 125 C, which was not checked.
