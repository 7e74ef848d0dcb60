# Six bang-bang passes are not always enough at 3.2 GHz

**Seen.** A what-if run of the model at tt with the characterised stage, pump
and helper files (build/model/trial, 09:25), but with the trim step set to 0.26
ps and the twin taking the helper's bands as they run, ended in err for seed 15
of 20 at 3.2 GHz. Trim 7 left the binary passes at 23 while its target was near
15, and the bang-bang passes moved it down one code a pass without ever holding
or turning back, so the sixth pass ended CAL. The other 39 runs calibrated, with
spacing errors up to 0.82 ps.

**Cause.** The characterised helper jitter is 5.4 ps over 100 ns (thermal only),
above the 4 ps of the plan. At 3.2 GHz the helper sat at 664 ppm, so one window
lasted about 59 ns and carried about 4 ps of helper wander. With 16 windows a
binary decision then has about 1 ps of noise, more than the 1.8 ps of the first
step can stand, and a stage can leave the binary passes eight codes off. The
bang-bang passes can only walk back one code each.

**Fix.** Not yet chosen. Any of these helps: 32 windows for the binary passes, a
stop of the fine steering nearer 1,200 ppm so that windows are shorter, a
quieter helper, or more than six bang-bang passes. The start-up time has room
for it (3.4 ms worst in the same run against 5 ms).
