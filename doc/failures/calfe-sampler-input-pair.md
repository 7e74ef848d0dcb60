# sampler: rvt input pair too weak at mid-rail

**Seen.** In the first sampler bench run (benches/blocks/sampler.sp, tt, schematic) the StrongARM had rvt input devices and compared d with a vdd/2 reference. With 100 mV of overdrive the losing output was still at 0.2 V 60 ps after the clock edge, and charge sharing between the output and the precharged source node moved the d-side output more than the input did.

**Cause.** At a 0.35 V common mode an rvt NMOS has almost no overdrive at 0.7 V supply, so the input pair conducts too little to set the regeneration before the cross-coupled pair takes over.

**Fix.** The input pair is now nmos_slvt (2 fins each). The same run then decided 100 mV in about 17 ps and 1 mV in about 26 ps.
