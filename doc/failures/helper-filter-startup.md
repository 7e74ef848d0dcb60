# Helper: the bias filters hold it off frequency for 50 to 70 us after power-up

The helper's starving current reaches the ring through three RC filters: hdac's reference filter (100 kOhm and 10 pF on pgf), its fine-unit filter (1 MOhm and 5 pF on pff) and the ring's own coarse filters (400 kOhm and 10 pF on pbq and nbq). Every one of these capacitors is empty at power-up, which holds its mirror off, so the ring starts late and then creeps up to its frequency. The earlier figure of 45 us to come within 50 ppm was worked out from the time constants and never simulated.

## How char_helper measures it

The supply and the reference come up in nanoseconds, so char_helper starts from the operating point with the four filter nodes held where an empty capacitor puts them (pgf, pff and pbq at vdd, nbq at vss) and runs hdac and helper for 120 us with the ring held by en. Nothing oscillates, so the run takes 50 ns steps and costs about 12 CPU-seconds. Replicas of one stage's starving devices (base device and band legs on pbq and nbq, fine device on pbf and nbf), with their drains at mid-supply, give the current on each side. The rise and fall each take a time set by their own side's current, so the two currents combine as 1/I. The frequency follows that current as I^a, where a is taken from the band's measured span over its codes and the replicas' currents at codes 0 and 511 (a = 1.141 at tt). helper.json carries the ramp from the point where the ring runs at half speed, as ppm from its settled frequency.

| Corner | Half speed | Within 50 ppm | a | Run |
| --- | --- | --- | --- | --- |
| tt 25 C | 10.40 us | 50.25 us | 1.141 | char_helper via `generate_model_params.py --corner tt --add-helper-keys` on 9172ebf, band 9 code 205 |
| ss 125 C | 13.35 us | 70.50 us | 1.170 | `python3 benches/char_helper.py --corner ss` on 60b9ec4, band 11 code 406 |
| ff -40 C | 7.35 us | 32.60 us | 1.153 | `python3 benches/char_helper.py --corner ff` on 60b9ec4, band 9 code 111 |

A supply ramp of 100 ps or 10 ns with uic stopped on "Timestep too small" at xdac.pg within the first microsecond. The run from the operating point with `rshunt=1e10` stopped in the same way at ff and -40 C at 50 ns and 25 ns steps, and at tt at 100 ns. With `rshunt=1e9` it runs at tt, ss and ff at 50 ns, and at ff it matched a 10 ns run with `rshunt=1e10` within 0.1 us at every point we compared.

## In the model

The plant follows the ramp from reset release when it is built with power_up set, and takes reset release as the moment the ring first runs at half speed, because nothing in the controller runs before clk_cal does. The kernel applies it edge by edge from up to 48 knots, so a batched wait follows it too. Without power_up it starts settled, as after a reset with the supply up, which is what the existing tests and benches assume.

With the ramp and the controller as it stands, STEER starts 353 clk_cal cycles after reset release, while the helper still runs at little more than half speed, and chases it. On the tt set (model bench standalone on `--params tests/cases/model_params_tt.json` with every plant built with power_up, a what-if outside the benches) none of the 40 start-ups calibrated: every one ended in err, most in STEER and the rest after a CAL that lost its beat and went back to STEER. The band sweep failed at 104 of its 161 frequencies. With the plant held in reset for 2^16 clk_cal cycles before the controller starts, which is what the controller's wait after a power-on reset will give, all 40 calibrated, with a worst spacing error of 1.021 ps and a longest start-up of 2.662 ms at 3.2 GHz (the wait included), and the band sweep, held in the same way, had no failures. The same set without the ramp gives 1.047 ps and 2.864 ms, so the difference is the noise draws (both model, tt). The model therefore needs the wait.

What holds now: the coarse filters are 100 kOhm on 40 pF, with the same time constant, and hdac's fine part and the ring are larger (see the note on the helper's noise by size). char_helper then gives 51.85 us at tt and 25 C (band 8 code 330, on 73585d3), 70.65 us at ss and 125 C (band 11 code 192, on 73585d3) and 34.10 us at ff and -40 C (band 8 code 227, on ff3d040) to come within 50 ppm.
