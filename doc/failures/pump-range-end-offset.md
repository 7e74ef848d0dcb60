# Pump static offset grows near the top of the vctrl range

**Seen.** With pd driving cp at zero skew, the static phase offset (net charge per cycle over the pump current) was 0.2 ps at 0.5 vdd but -2.0 ps at 0.85 vdd and -4.7 ps at 0.9 vdd (tt, schematic, benches/blocks/cp.sp, first version of the output drivers). A negative offset means fb settles early.

**Cause.** Two effects add near vdd. The up source has only 40 to 60 mV across it there, so it works in triode, and the servo's few millivolts of error between the dummy node and vctrl become several percent of up current. Also both PMOS switches are in triode, so the current moves from one to the other over most of the upb swing rather than at the crossing, and the transfer centre moves with the source node voltage. A slow upb edge therefore keeps up on for longer at high vctrl.

**Fix.** The servo's mirrors went to slvt devices at 40 nm, which cut its error at 0.6 V from 14 mV to 5 mV, and the pd output inverters were made faster and re-balanced (4 and 6 fins with 3-fin pull-ups on the up side). The offset at tt is now within 1.5 ps between 0.15 and 0.85 vdd (0.31 ps at 0.5, -1.46 ps at 0.85, -0.58 ps at 0.15 vdd, build/pd/wip/t_cp.py, 22 cycles). Above 0.85 vdd it stays over the 1.5 ps budget. vwin flags that zone, and band selection moves the loop out of it.
