# Pump servo took 3.7 ns to settle

**Seen.** With the first compensation (300 fF on the dummy node, 8.6 kOhm and 200 fF from the source gate to vdd) a 20 mV step on vctrl at 0.35 V took 3.7 ns to settle within 5 % on the dummy node, and a pd-driven run still drifted after 6 ns (tt, schematic, build/pd/wip/t_servo.py).

**Cause.** The dummy node and the amplifier output are both integrators, and the zero of the series RC sat far below the crossover, so most of the step settled on the slow pole-zero doublet.

**Fix.** 150 fF on the dummy node with 40 kOhm and 30 fF at the gate. The same step then settled in 0.46 ns with 14 % overshoot at 0.35 V. Near 0.1 and 0.9 vdd one of the amplifier's pairs is off, and settling is still 3 to 4.5 ns there, overdamped.
