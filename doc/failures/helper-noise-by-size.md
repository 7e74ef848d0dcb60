# Helper: still above 2.5 ps a window after sizing the ring up

The helper's jitter over one spacing window was 6.27 ps at tt, 7.24 ps at ss and 5.00 ps at ff against the 2.5 ps that M = 128 allows, and the ring's own starving devices set about half of the variance. Since the lightly starved ring does not hold its ranges (see the note on the lightly starved ring), the fully starved ring stays and its noise is brought down by current and size instead. Every source in this ring turns its current noise into frequency noise almost one for one, so a source's share of the variance falls as 1/I when its own current rises and its ratios into the ring are kept.

## What was changed

- The ring is three times its former size: starving devices, band legs, fine starving devices, switching devices, band capacitors and their switches. The ring's bias chain is unchanged and mirrors up into it.
- The fine chain in the helper runs at four times its former current (n_gf, the band legs of the chain, n_gp, n_gm, n_gn), and so does hdac's fine part (unit and segment devices, switches, dump paths and the pedestal), with the helper's input diode n_gd four times wider to match. The fine step in ppm is unchanged.
- The coarse filters are 100 kOhm on 40 pF instead of 400 kOhm on 10 pF. The corner stays at 40 kHz, and above it the resistor's noise falls as 1/C.
- hdac's reference runs at a quarter of its former current (35 uA a branch), because the pgf filter already keeps its noise out, which pays for part of the rest.
- n_ne1 gets a local buffer on en (see the note on the enable coupling), and each hdac segment one fin more (see the note on the DAC carry).

## Steps at tt

These come from jitter-only runs at tt and 25 C (helpernoise's kicks and `.noise` at the band and code that char_helper picks for N_b = 1,146, variant trees under build/ driven by a scratch script, outside CI). The power is that of the helper block deck (hdac, helper, hbuf and div8 at band 8 code 256, `python3 block.py helper --corner tt` on each tree).

| Ring | Per window | Over 100 ns | Power |
| --- | --- | --- | --- |
| as it was | 6.27 ps | 10.48 ps | 597 uW |
| fine chain at four times the current, filters on 100k and 40p | 5.51 ps | 9.18 ps | not run |
| and the ring at twice its size (n_ne1 left as it was) | 4.12 ps | 6.84 ps | 787 uW |
| ring at three times, hdac's fine part four times, reference a quarter, en buffer | 3.22 ps | 5.39 ps | 873 uW |

## What holds now

char_helper at each corner's own temperature (`python3 benches/char_helper.py --corner C`, tt and ss on 73585d3, ff on ff3d040, whose only difference is one fin on each hdac segment) gives these figures, against 6.27, 7.24 and 5.00 ps a window and 10.48, 12.10 and 8.47 ps over 100 ns before.

| Corner | Band, code | Per window | White floor alone | Over 100 ns | Pulling, mean and over the beat | Within 50 ppm after power-up |
| --- | --- | --- | --- | --- | --- | --- |
| tt 25 C | 8, 330 | 3.220 ps | 2.930 ps | 5.388 ps | -2.79 and 2.28 ppm | 51.85 us |
| ss 125 C | 11, 192 | 4.489 ps | 4.156 ps | 7.492 ps | -20.88 and 6.83 ppm | 70.65 us |
| ff -40 C | 8, 227 | 3.817 ps | 3.230 ps | 6.389 ps | -0.89 and 2.43 ppm | 34.10 us |

The pulling at ss reads worse than the -7.51 and 4.15 ppm before, but it is not kickback. The same run with both samplers' inputs moved off the helper onto a quiet mid-supply node (a scratch copy of the pulling deck at band 12 code 121, outside CI) gave -20.74 ppm mean and 6.64 ppm over the beat, so the figure is the helper's own settling, which the straight line between the idle windows does not take out. The drift between those windows was -117.5 ppm over 9.7 ns, against 52.3 ppm before. The floating band plates made all of it before (see the note on the floating band plates), and they are now three times larger with their switches. The model takes the pulling from char_helper, so at ss it will carry this settling as a spacing bias.

Every helper row holds on ff3d040 (`signoff sim signoff/brume.toml helper --corner C --at temp=T`, schematic):

| Corner | Largest step | Lowest | Highest | Worst overlap |
| --- | --- | --- | --- | --- |
| tt -40 C | 205.2 ppm | 2.049 GHz | 5.464 GHz | 18,050 ppm |
| tt 125 C | 232.0 ppm | 2.432 GHz | 6.266 GHz | 25,990 ppm |
| ss -40 C | 196.6 ppm | 1.748 GHz | 5.036 GHz | 7,979 ppm |
| ss 125 C | 222.4 ppm | 1.913 GHz | 5.247 GHz | 14,900 ppm |
| ff -40 C | 227.2 ppm | 2.391 GHz | 5.956 GHz | 28,750 ppm |
| ff 125 C | 241.5 ppm | 3.063 GHz | 7.447 GHz | 34,130 ppm |

The helper block deck (hdac, helper, hbuf and div8 at band 8 code 256, `python3 block.py helper --corner tt` and `--at temp=125` on ff3d040) draws 873 uW at 25 C and 1,098 uW at 125 C, against 597 and 716 uW before, which is above the plan's 0.8 mW for helper, hdac and div8.

The largest step is code 0 to 1 in band 0 everywhere, and it rose by up to 8 % against the ring before (187.0 to 224.1 ppm over the six runs), so the step has 8.5 ppm left at ff and 125 C. The helper bench costs 236 to 278 CPU-seconds a run, against 156 to 210, and char_helper 656 to 687 CPU-seconds at each corner.

## What is left

At tt the ring's starving devices and band legs (n_ps, n_ns, n_pa, n_na) make about 55 % of the variance, the fine chain with its starving devices about 28 %, the two coarse filter resistors and hdac's fine filter about 7 %, the ring's switching devices about 5 % and hdac's segments about 3 %. At ss the ring's own devices make about 70 %. At ff and -40 C the filter resistors r_pf and r_nf make 17 %.

Sizing alone will not reach 2.5 ps. Even with the ring's own share taken to nothing, the rest at ss (about 30 % of 4.49 ps squared) is 2.46 ps by itself, and the ring's share falls only as 1/I at 0.2 mW more for each further step like the last. Getting there needs a quieter fine chain and filters as well as a ring that is lightly starved, which in turn needs a reference that tracks the ring (see the note on the lightly starved ring).
