# Phase-domain model

The model follows BRUME one reference cycle at a time and hands its state to the
controller once a clk_cal cycle. It is fast enough to run a whole start-up and
calibration (about a million clk_cal cycles) in seconds, so the start-up time,
the spacing left after trim and the loss-of-reference figures all come from it.
Every number it uses comes from the block characterisers at the same corner,
except the few assumptions listed below.

## What happens in one reference cycle

We take the stage delays first. The line follows the reference's rising edge,
so odd stages show a falling output and even stages a rising one, and each stage
uses the trim table of its own edge, at its own code. The table gives the delay
at the two vwin thresholds only. In between we take the ratio of the table to
the band's mid-scale curve (delay_ps) at each threshold, interpolate that ratio
linearly in vctrl and multiply it onto the curve, and outside the thresholds the
ratio is held. Nothing is interpolated between codes. For example, a stage
whose code 20 gives 40.0 ps at vwin_lo and 30.0 ps at vwin_hi, on a band whose
mid-scale curve reads 33.0 and 23.0 ps there, runs at 1.258 times the curve
half-way up (35.2 ps where the curve reads 28.0 ps). The seed's mismatch and any extra delay a test adds come on top.
The line delay D is the sum of the eight.

The phase detector compares ph8, which carries the reference edge launched
n edges earlier, with the present reference edge, so a reference phase step
shows up at once. The pump then moves vctrl by Icp·|e|/C_ctrl, up when ph8 is
late. Both currents also flow for the reset pulse, so an up/down mismatch
leaves a static error. When pd_en rises the first pairing is with the reference
edge after the first ph8 edge (n = ⌈D/T⌉), which only lengthens the line, and
the loop can lock at D = 2T where a band starts above T. The transistor pd takes
that ph8 edge only when ph8 is high as pd_en rises, and otherwise the next one, a
period later, which the model leaves out. pre holds vctrl at vpre.

The lock detector reports lock when ph8 is within T/16 of a reference edge, late
when it follows it, and order as the line's stage 3 and 5 levels at ph8's rise
(1, 0 at D = T and 0, 1 at D = 2T). The counter counts reference edges while
window is high and sets its sticky overflow at 4,096. refdiv toggles every 32
edges and stops with the reference.

The far tap k sits at the sum of the first k stage delays plus tap_offset_ps[k]
(gate and spine, rising edge). The samplers see each tap through its own mux
branch, and A and B add their own path offsets, which swap exchanges. Each
sampler reads the helper's level at its tap time. The helper's phase runs at its
band and code frequency and takes a random walk step each reference cycle, sized
so that it reaches the characterised jitter over one spacing window
(jitter_ps_window at N_b 1,146). After a power-up it follows the start-up ramp
that char_helper measures on its bias filters. While the gates are
open the samplers pull it by the measured mean (pull_ppm_mean) plus a swing
that follows the cosine of the helper phase at the two sampling instants, with
pull_ppm_beat peak to peak. The mean only moves ε, which S and N_b both see.
The swing is largest where a sampling instant meets a helper edge, which is
where the beat edges are counted, so it biases every spacing alike, about
(T/8)·(swing/2)/ε, and the mean-error subtraction removes most of it.

A clk_cal edge falls every eight helper cycles. The vwin comparators sample vctrl
there.

## Parameters

| File | Keys used | Where |
| --- | --- | --- |
| stage.json | vctrl, delay_ps, trim_lsb_ps, trim_sign, vwin_lo, vwin_hi, kdl_ps_per_v, trim_table, tap_offset_ps, mismatch | line delays, far taps, mismatch, vwin, budget |
| helper.json | bands (codes, f_ghz), jitter_ps_100ns, jitter_ps_window, jitter_method, startup_ppm, pull_ppm_mean, pull_ppm_beat, mux_sigma_ps, sources | helper frequency, random walk, pulling, mux branches |
| pump.json | icp_up_ua, icp_dn_ua, c_ctrl_ff, vpre_v, reset_ps, pd_offset_ps, icp_track | loop gain (the pump current follows vctrl as icp_track gives, scaled to icp_up_ua and icp_dn_ua at its reference_v), static error, preset |

Every key is required, in a characterised set and in the placeholder alike, and a
missing or garbled one stops the bench. helper.json must name the source of each
of its four measured values in `sources`. tests/cases/model_params_placeholder.json
holds a placeholder set in one file, written from the plan's figures, and
tests/cases/model_params_placeholder.py writes its trim, tap, mismatch and helper
keys. The unit tests use it and the model bench never does. A packed file of the
same form (stage, helper and pump in one) loads with `params.load_packed`.

Mismatch comes from the line characteriser's delvtrand runs: for seeds 1 to 20 it
gives each far-tap spacing's offset in ps against the same line without
mismatch, on stage, trimsync, gate and spine devices. Seed s of the model takes
those eight offsets (rising far tap) and adds spacing k's offset to stage k, as a
share of the mid-scale delay at the band and vctrl where it was measured, so the
offset scales with the band at other frequencies. Seeds past 20 reuse seeds 1 to
20 in turn. Spacing 1 is taken from the previous cycle's tap 8 at the line's own
delay, so the sum of the eight offsets is the change of D that the mismatch
causes. The model's loop takes that sum back from all eight stages alike, as
the transistor loop does, and a spine's offset, which moves one tap, still
lands on its two spacings with opposite signs. The mux branch of each phase is a normal draw
of mux_sigma_ps from the plant's own generator for the seed.

No characteriser measures the following yet, so the model assumes them and the
bench prints them as assumptions:

| Assumption | Value |
| --- | --- |
| Random jitter at a far tap, white | 0.64 ps rms, the plan's line and spine allocation until the jitter bench exists |
| Sampler A and B path offset (cancelled by swap) | 1.0 ps sigma |
| Shape of the pulling over the beat | cosine of the helper phase at the sampling instants |
| Helper phase noise | a random walk, white frequency noise that reaches jitter_ps_window over one spacing window |

The last one matters when flicker sets the helper's noise. Its accumulated
jitter then grows about in proportion to the time rather than its root, so the
walk overstates the wander within one window (about 30 ns at 4 GHz) and
understates it over many windows.

## Controller twin

model/controller.py is a cycle-true copy of brume_ctrl. Every register of the
RTL has an attribute of the same name, and step() computes the next value of
each from the present ones on one clk_cal edge, synchronisers and beat filters
included. The logic bench runs it beside the RTL and fails a case on the first
cycle where an output or the sequencer state differs, so an RTL change always
comes with its twin change. Its constants are brume_ctrl's parameters
(doc/brume_ctrl.md), so the model bench runs the controller that the RTL
builds:

| Constant | Value |
| --- | --- |
| pre, settle, lock samples, lock threshold | 32, 256, 64, 56 cycles |
| Frequency count | 256 cycles, in the window within 6 counts (0.3 %) |
| Return within | 10 counts (0.5 %) |
| Fine steering | stops on 867 ≤ N_b ≤ 1,146, err after 96 steps |
| Tracking in LOCKED | re-steers outside 833 to 1,667 |
| LSB measurement | stage 1 at codes 8 and 24, 128 windows each |
| Binary steps, then bang-bang | 8, 4 at M = 64, then eight passes at M = 128, each trim ending on the rounded mean of its last four codes |

Long waits (for a beat, or a fixed count of cycles) are offered as a request
that model.loop serves inside numba, plant and front end together, until the
beat rises or refdiv goes idle. The result is the same cycle for cycle as
stepping one cycle at a time, and a test holds the two to it. This cuts a
start-up from about ten seconds of CPU to about four.

S is counted by the counter from phase k's beat to phase k−1's. N_b comes from
the clk_cal cycles between phase k's beats (eight helper cycles a clk_cal cycle,
less one because a beat holds one helper cycle more than reference cycles), so
the counter is needed only once a window. The first two beats after a change of
sel or swap are skipped.

## Bench

benches/model.py runs char_stage.py, char_helper.py and char_pump.py into its
run folder (a missing or failing one fails the bench) and loads their output.
It then checks that the files follow the logic's code meanings, a higher trim
code adding delay and a higher helper band being faster, and fails if they
don't, because calibration or steering would then run the wrong way. It prints
every parameter with its source (and the assumptions as such), then the budget
estimate, then these figures:

| Figure | Run |
| --- | --- |
| calibrated_seeds | start-ups (of 40) that ended locked and calibrated |
| railed_seeds | calibrated start-ups that left a trim at its rail (trim_railed set) |
| spacing_error_ps | worst far-tap spacing error after calibration at 4 GHz over seeds 1 to 20 and all eight spacings |
| cal_time_ms | reset release to locked and calibrated at 3.2 GHz, worst of seeds 1 to 20 |
| refloss_flag_ns | loss flagged after the last reference edge, worst over all 40 start-ups |
| relock_us | reference back at the same frequency after 500 cycles, to locked, worst over all 40 |
| spacing_error_calibrated_ps, spacing_sigma_ps, cal_time_calibrated_ms | the same worst over the seeds that calibrated, and the sigma of their spacings |
| loss_failures | calibrated runs in which the loss was not flagged or no relock followed |
| relock_new_frequency_us | the last calibrated 3.2 GHz run loses the reference again, which comes back at 4.8 GHz (DR-8) |
| band_sweep_failures, band_sweep_flagged | reset to CAL every 10 MHz from 3.2 to 4.8 GHz (seed 1): frequencies that end in err or are not in CAL within 150,000 clk_cal cycles, and frequencies left in a band kept although flagged |
| step_tau_ns, step_recovery_ns | detector error after a quarter-stage reference phase step at 4 GHz in the band the last 4 GHz run picked (fitted time constant, and 90 % back to 10 %), no noise or mismatch |
| loop_bandwidth_mhz | from kdl, Icp and C_ctrl in the same band |
| model_cpu_s, cpu_s | CPU time of the model runs alone, and of the whole bench with its characterisers |

A start-up that ends in err or runs out of cycles is a result, not a bench
failure, but it fails every row it touches. When one of the 20 seeds at 4 GHz
never calibrates, spacing_error_ps gets no value, and the same holds for
cal_time_ms at 3.2 GHz and for refloss_flag_ns and relock_us over all 40.
The reason goes to stderr as `no value for ...`, and each failed start-up,
loss or sweep frequency is listed on stderr and in model_failures.txt. The
bench exits non-zero only when something can't run: a missing or failing
characteriser, a parameter file it can't read, or a crash. Every seed's result
goes into model_seeds.txt in the run folder, and the 4 GHz codes (band, trims
and vctrl for each seed) into model_codes.json for the replay on the
transistor line. Every run is bounded by a count of clk_cal cycles.

## Last runs

| Figure | tt, characterised | tt, placeholder |
| --- | --- | --- |
| calibrated_seeds (of 40) | 33 | 40 |
| railed_seeds | 6 | 0 |
| spacing_error_ps | no value (3 seeds in err), 6.49 over the 17 that calibrated | 0.664 |
| cal_time_ms | no value (4 seeds in err), 2.91 over the 16 that calibrated | 2.65 |
| refloss_flag_ns, relock_us | no value (7 start-ups without a figure) | 37.7, 1.67 |
| relock_new_frequency_us | 36.0 | none, err after the band search |
| band_sweep_failures | 0 | 0 |
| step_tau_ns, loop_bandwidth_mhz | 1.43, 111 | 1.78, 90 |
| model_cpu_s | 179 | 150 |

The characterised column is `signoff sim` of this bench at tt, with the cell
list of the bench extended by gate, spine, spine_inv, phmux and sampler and a
60-minute limit, on a merge of the line, stage, helper and pump designs in
progress at that time. The bench took 1,769 CPU-s: char_stage 1,224, char_helper
341, char_pump about 33 and the model 180. Their measured spacing mismatch is
2.2 to 3.3 ps a spacing and the helper's accumulated jitter 40 ps over 100 ns,
far beyond the plan's 0.8 and 4 ps, so these figures show the bench at work
rather than the design's final state.

The placeholder run is `python3 model.py --corner tt --params
../tests/cases/model_params_placeholder.json`. It tests the bench, not the
design. In both runs about 85 % of the CPU time goes to the 40 start-ups, most
of it in the twin's cycle-by-cycle steps between windows (about 40,000 a
start-up).

On the present controller a 4 GHz start-up on the characterised tt set takes
about 5.3 CPU-s (seed 2, 1.02 million clk_cal cycles to calibrated), and the
first one costs no more, so compiling is not where the time goes. A profile of
one 3.2 GHz start-up put half of it in cycles the twin steps one at a time, and
counting them on seed 2 at 4 GHz gave 68,229 of 69,514 in CAL_MEASURE, which
offers loop.close no request. The numba waits took 1.5 s of that profiled run
and the band sweep about 0.05 s a frequency. The Python part of the bench is
therefore about 4 CPU-minutes a corner, and the characterisers set its cost.

For a what-if, `--params` reuses a characterised folder or a packed file and
`--what-if KEY=VALUE` changes a controller constant (for example
`binary_windows=32`). Such a run goes to build/model/whatif/ and says that it is
not the product controller. Both options are refused under signoff.

```
cd benches && python3 model.py --corner tt
python3 model.py --corner tt --params ../build/model/tt/params --what-if binary_windows=32
python3 -m pytest -q tests/test_model_plant.py tests/test_model_bench.py tests/test_model_budget.py
```
