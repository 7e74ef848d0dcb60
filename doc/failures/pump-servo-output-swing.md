# Pump servo could not follow vctrl above 0.45 V

**Seen.** The first servo amplifier in cp was two five-transistor OTAs (an NMOS pair and a PMOS pair) with their outputs tied to the source gate. In a DC sweep of vctrl with the pump idle (tt, schematic, build/pd/wip/t_cpdc.sp) the dummy node followed vctrl to within 5 mV from 0.15 to 0.45 V, then stuck at 0.48 to 0.49 V while vctrl went on to 0.65 V. The source gate never went below 0.28 V.

**Cause.** Above mid range only the NMOS pair conducts, and a five-transistor OTA's output can't fall much below its own tail node, which sits one gate-source drop under vctrl. The source needs a lower gate exactly there, because its drain has less than 100 mV of headroom.

**Fix.** The two pairs now feed current mirrors that meet at an output branch of their own, so the gate swings to within a saturation voltage of either rail. The PMOS source and its switches went to slvt devices and to 24 and 16 fins, so they hold the sink current with about 40 mV across the source near 0.9 vdd. The same sweep then kept the dummy node within 5 mV of vctrl from 0.15 to 0.5 V and within 14 mV at 0.6 V.
