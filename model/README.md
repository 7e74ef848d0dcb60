# Phase-domain model

The model follows BRUME one reference cycle at a time and hands its state to the
controller once a clk_cal cycle. It is fast enough to run a whole start-up and
calibration (about a million clk_cal cycles) in seconds, so the start-up time,
the spacing left after trim and the loss-of-reference figures all come from it.
Every number it uses comes from the block characterisers at the same corner,
except the few assumptions listed below.

## What happens in one reference cycle

We take the stage delays first. Each stage's delay is its band's table value at
the present vctrl, times one plus its mismatch, plus (trim − 16) × LSB × trim_sign
and any extra delay a test adds. The table is read at trim 16. The line delay D
is their sum.

The phase detector compares ph8, which carries the reference edge launched
n edges earlier, with the present reference edge, so a reference phase step
shows up at once. The pump then moves vctrl by Icp·|e|/C_ctrl, up when ph8 is
late. Both currents also flow for the reset pulse, so an up/down mismatch
leaves a static error. When pd_en rises the first pairing is with the reference
edge after the first ph8 edge (n = ⌈D/T⌉), which only lengthens the line, and
the loop can lock at D = 2T where a band starts above T. pre holds vctrl at vpre.

The lock detector reports lock when ph8 is within T/16 of a reference edge, late
when it follows it, and order as the line's stage 3 and 5 levels at ph8's rise
(1, 0 at D = T and 0, 1 at D = 2T). The counter counts reference edges while
window is high and sets its sticky overflow at 4,096. refdiv toggles every 32
edges and stops with the reference.

The far tap k sits at the sum of the first k stage delays plus its spine offset.
The samplers see each tap through its own mux branch, and A and B add their own
path offsets, which swap exchanges. Each sampler reads the helper's level at its
tap time. The helper's phase runs at its band and code frequency, takes a random
walk step each reference cycle (sized so that it reaches the characterised
jitter over 100 ns) and is pulled by the samplers' kickback in proportion to the
cosine of its phase at the two sampling instants. The pull is largest when a
sampling instant meets a helper edge, which is where the beat edges are
counted, so every window sees the full pulling. That biases all eight spacings
alike (−0.25 ps at 10 ppm and 900 ppm, −3.0 ps at 100 ppm, placeholder
parameters, noise on, 512 windows), and the mean-error subtraction removes it.

A clk_cal edge falls every eight helper cycles. The vwin comparators sample vctrl
there.

## Parameters

| File | Keys used | Where |
| --- | --- | --- |
| stage.json | vctrl, delay_ps per band, trim_lsb_ps, trim_sign, vwin_lo, vwin_hi, kdl_ps_per_v | line delays, vwin, mismatch, budget |
| helper.json | bands (codes, f_ghz), jitter_ps_100ns | helper frequency, random walk |
| pump.json | icp_up_ua, icp_dn_ua, c_ctrl_ff, vpre_v, reset_ps, pd_offset_ps | loop gain, static error, preset |

tests/cases/model_params_placeholder.json holds a placeholder set in one file,
written from the plan's budgets. The unit tests use it and the model bench never
does.

Per-stage mismatch is a normal draw for each stage and seed, scaled by the band's
delay sigma. stage.json may give that sigma (mismatch_sigma_ps by band). Otherwise
we derive it from kdl, the whole line's gain in ps/V, so a stage has kdl/8. A
stage's delay is a falling edge set by its NMOS starving current and a rising
edge set by its PMOS one. A Vt offset on a starving device acts like a gate step
of the same size, and the replica bias moves both gates with vctrl at about unit
gain, so each device carries half of the stage's share and
σ = (kdl / 16) · √(σn² + σp²) with σVt = 20 mV / √nfin for each. The fin counts
are starve_nfin in stage.json, or else the l=40n devices in spice/stage.sp (4 fins
NMOS and 8 fins PMOS at the time of writing, so σn = 10 mV and σp = 7.1 mV).
The inverter, band and trim devices are left out, so this is an estimate.
Where stage.json gives measured offsets for a seed (mismatch_ps, eight values in
ps, read as a share of the stage delay at the middle of vwin), they replace the
draw, so that the model and the transistor line see the same mismatch and the
model's codes can be replayed on the line.

The characterisers give no figure for the following, so the model takes the plan's
budget values and the bench prints them:

| Assumption | Value |
| --- | --- |
| Helper pulling by the samplers | 10 ppm |
| Random jitter at a tap, white | 0.64 ps rms |
| Per-phase mux branch offset | 0.10 ps sigma |
| Sampler A and B path offset (cancelled by swap) | 1.0 ps sigma |
| Per-phase spine offset (taken up by trim) | 0.5 ps sigma |

## Controller twin

model/controller.py follows the controller's behaviour state by state (RESET,
HARMONIC, BAND, STEER, CAL, LOCKED, LOST), with each state written as a Python
generator that yields once a clk_cal cycle. The beats and refdiv pass through
two-flop synchronisers, and each beat through a saturating de-bounce counter
of depth 7. Its constants are brume_ctrl's parameters (doc/brume_ctrl.md), so
that the bench runs the controller the RTL builds:

| Constant | Value |
| --- | --- |
| pre, settle, lock samples, lock threshold | 32, 256, 64, 56 cycles |
| Frequency count | 256 cycles, in the window within 6 counts (0.3 %) |
| Return within | 10 counts (0.5 %) |
| Fine steering | stops on 902 ≤ N_b ≤ 1,528 (8 % inside 833 to 1,667), err after 96 steps |
| LSB measurement | stage 1 at codes 8 and 24, 128 windows each |
| Binary steps, then bang-bang | 8, 4, 2, 1 at M = 16, then up to 6 passes at M = 128 |

The twin still differs from the RTL in three details that touch no CAL
decision:

| Detail | Twin | RTL |
| --- | --- | --- |
| Beat de-bounce | saturating counter of depth 7 | new level after 3 equal samples, then 16 cycles blind |
| vwin flag | any flagged sample of 16 | 32 or more of the 64 lock-check samples |
| Both band neighbours flagged | band with the fewest flagged samples | the better of the two |

Long waits (for a beat, or a fixed count of cycles) yield a request that
model.loop serves inside numba, plant and front end together, until the beat
rises or refdiv goes idle. The result is the same cycle for cycle as stepping
one cycle at a time, and a test holds the two to it. This cuts a start-up from
about ten seconds of CPU to about four.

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
don't, because calibration or steering would then run the wrong way. It prints:

| Figure | Run |
| --- | --- |
| spacing_error_ps, spacing_sigma_ps | worst and sigma of the 8 far-tap spacings after calibration at 4 GHz, seeds 1 to 20 |
| cal_failures | runs (of the 40) in which calibration did not finish, err included |
| cal_time_ms | reset release to locked and calibrated at 3.2 GHz, worst of seeds 1 to 20, printed only when all 20 calibrated |
| cal_time_finished_ms | the same worst over the seeds that calibrated, printed whenever one did |
| loss_failures | calibrated runs in which the loss was not flagged or the reference came back and no relock followed |
| refloss_flag_ns | loss flagged after the last reference edge, worst of the calibrated 4 GHz seeds, left out if one was never flagged |
| relock_us | reference back at the same frequency after 500 cycles, to locked, worst of the calibrated 4 GHz seeds, left out if one never relocked |
| relock_new_frequency_us | the last calibrated 3.2 GHz run loses the reference, which comes back at 4.8 GHz (DR-8), left out if it never relocks |
| band_sweep_err, band_sweep_flagged | HARMONIC and BAND from reset every 10 MHz from 3.2 to 4.8 GHz: frequencies ending in err, and in a band kept although flagged (DR-1) |
| step_tau_ns, step_recovery_ns | detector error after a quarter-stage reference phase step at 4 GHz in the band the last 4 GHz run picked (fitted time constant, and 90 % back to 10 %), no noise or mismatch |
| loop_bandwidth_mhz | from kdl, Icp and C_ctrl in the same band |
| model_cpu_s | CPU time of the model runs, characterisers not counted |

A seed that ends in err or runs out of cycles is a result, not a bench
failure. Its spacing at 4 GHz goes into spacing_error_ps as it stands when the
run stops, and the seed is listed on stderr and in model_failures.txt. The
bench exits non-zero only when something can't run: a missing or failing
characteriser, a parameter file it can't read, or a crash. Every seed's result
goes into model_seeds.txt in the run folder, and the 4 GHz codes (band, trims
and vctrl for each seed) into model_codes.json for the replay on the
transistor line.

## Last runs

Model figures with characterised parameters, controller as the RTL builds it.
tt ran under `signoff sim` (build/model/tt_signoff), ss and ff standalone
(build/model/ss, build/model/ff). A dash means no value, because no seed gave one.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| spacing_error_ps | 1.332 | 1.178 | 2.812 |
| spacing_sigma_ps | 0.262 | 0.276 | 0.526 |
| cal_failures (of 40) | 19 | 19 | 38 |
| cal_time_finished_ms | 3.37 | 3.08 | 2.81 |
| refloss_flag_ns | 28.2 | 28.2 | – |
| relock_us | 1.25 | 1.25 | – |
| relock_new_frequency_us | 17.6 | 22.9 | 15.1 |
| step_tau_ns | 0.91 | 0.70 | 0.42 |
| loop_bandwidth_mhz | 177 | 232 | 422 |
| band_sweep_err, band_sweep_flagged | 0, 0 | 0, 0 | 0, 0 |
| CPU, characterisers and model (min) | about 13 | 13.2 | 16.6 |

cal_time_ms is not printed at any corner, because seeds ended in err
(doc/failures/model-cal-passes.md and model-ff-trim-reach.md).

For a what-if, `--params` reuses a characterised folder and `--what-if
KEY=VALUE` changes a controller constant (for example `binary_windows=32` or
`binary_steps=8,4,2,1,1`). Such a run goes to build/model/whatif/ and says
that it is not the product controller. Both options are refused under
signoff.

```
cd benches && python3 model.py --corner tt
python3 model.py --corner tt --params ../build/model/tt/params --what-if binary_windows=32
python3 -m pytest -q tests/test_model_plant.py tests/test_model_controller.py tests/test_model_budget.py
```
