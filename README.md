# BRUME

BRUME is the eight-phase receive clock of a four-lane, 16 Gb/s quarter-rate receiver on ASAP7 at 0.7 V. A delay-locked loop of eight current-starved inverters locks to one period of a 3.2 to 4.8 GHz reference and gives eight phases T/8 apart (31.25 ps at 4 GHz). A short spine per phase carries them to four lane taps. The phase spacing at the far lane tap is calibrated by sub-sampling: two StrongARM samplers on neighbouring far taps sample a free-running helper ring set 600 to 1,200 ppm above the reference, a counter measures the beat, and the controller trims each stage until every spacing is one eighth of the beat period.

This is a pre-layout design on the ASAP7 predictive models. The circuits are hand-written SPICE, the controller is synthesisable SystemVerilog on the ASAP7 cells, and a phase-domain model in numba covers start-up, calibration and reference loss, which are far too long for transistor simulation.

## Block diagram

```
 ref ──► refbuf ──► ph0 ──► stage1 ──► stage2 ──► ··· ──► stage8 ──► l8
                     │        │ l1       │ l2               │          │
                     │      gate       gate     ···       gate         │
                     │      spine_inv  spine              spine        │
                     │        ▼ 4 lane taps (30 fF each)   ▼           │
                     ├──────────────► pd ◄─────────────────────────────┤
                     │                 └─► cp ─► vctrl ─► rbias ─► nb, pb (every stage)
                     ├──────────────► lockdet ◄── l3, l5, l8 ──────────┘
                     │
 far taps 1..8 ─► phmux ─► sampler A, B ◄── hbuf ◄── helper ◄── hdac (9 b), band (4 b)
                              │                └──► hbuf ─► div8 ─► clk_cal ─► brume_ctrl
 ph0 ─► gate ─► counter (12 b) ──────────────────────────────────────────► brume_ctrl
 ph0 ─► div8 ─► div8 ─► ref/64 ─────────────────────────────────────────► brume_ctrl
```

The controller (doc/brume_ctrl.md) starts the line at its minimum delay, checks for a harmonic lock, picks the load band, steers the helper into its window and then calibrates. It watches lock, order, vwin and the reference afterwards, and relocks from its held codes after a reference loss.

## Results

Every figure below names the run that made it. "Schematic" means transistor simulation of the hand-written netlists with estimated wire loads, "model" means the phase-domain model with parameters characterised on the schematic at the same corner, and "estimate" means a calculation from simulated quantities. The sign-off run prints the full table (spec/table.md in its run folder), and `signoff/pending` lists every row that is not met yet with its reason.

The figures come from the sign-off run of commit 70e4c45 in a clean clone (`.ci/run` with an empty HOME, 2026-12-22, 42.3 minutes on 8 cores), except where the source column names another run. A row that is not met is on signoff/pending with its reason.

| Row | Limit | Figure | Source and run |
| --- | --- | --- | --- |
| Lock at 4.0 GHz, typical (lock_typical) | locked and held | locked at tt | schematic, loop bench |
| Lock at every corner (lock) | locked and held | locked at tt, ss and ff, one run a corner at a 2.5 ps step | schematic, loop bench |
| Static error of the last phase (static_error) | ≤ 3 ps | 0.23 ps tt, 0.06 ps ss, 0.65 ps ff | schematic, loop bench |
| Lock from the minimum-delay end (startup_lock) | locked and held | locked at tt (4 GHz, band 0, D − T +0.26 ps), ss (4.8 GHz, band 0, −0.07 ps) and ff (3.2 GHz, band 3, +0.15 ps) | schematic, start-up bench |
| Start-up at every phase of pd_en (startup_enable_phase) | 0 starts the wrong way | 0 of 21 at each corner (pd_en 0 to 20 ps ahead of an l8 edge, 1 ps apart), vctrl 158, 69 and 23 mV below vpre three periods after pd_en at ff, tt and ss | schematic, start-up bench with --phases |
| Band overlap inside vwin (band_overlap) | ≥ 10 % | 75.34 to 86.22 % | schematic, line bench, tt, ss and ff at −40 and 125 °C |
| Fastest stage delay (delay_fast) | ≤ 26.0 ps | 10.92 to 20.47 ps | schematic, line bench, the same six runs |
| Slowest stage delay (delay_slow) | ≥ 39.1 ps | 42.39 to 96.87 ps | schematic, line bench, the same six runs |
| Spacing error after trim, replayed (spacing_error) | ≤ 1.5 ps | 1.117 ps tt, 1.067 ps ss, 2.150 ps ff (missed, listed), every seed replayed | schematic with the model's codes, replay inside the model bench |
| Spacing error after trim (spacing_error_model) | ≤ 1.5 ps | 0.885 ps tt, 0.963 ps ss, 1.667 ps ff (missed, listed: 21 of 40 ff start-ups rail a trim), every start-up calibrated at each corner | model, model bench |
| Start-up to calibrated at 3.2 GHz, ss (cal_time) | ≤ 5 ms | 3.570 ms, every start-up calibrated | model, model bench at ss |
| Reference loss flagged (refloss_flag) | ≤ 64 ns | 37.77 ns tt, 37.77 ns ss, 37.76 ns ff | model, model bench |
| Relock from held codes (relock) | ≤ 2 µs | 1.673 µs tt, 1.676 µs ss, 1.676 µs ff | model, model bench |
| Shortest output pulse (min_pulse) | ≥ 40 % | 44.36 % tt, 40.21 % ss, 45.48 % ff | schematic, gating bench with phmux's input on the far taps |
| Random jitter of line and spine (jitter) | ≤ 0.8 ps | not built | jitter bench to come (estimate) |
| Power at 4 GHz, calibrating (power) | ≤ 6.5 mW | not built | power bench to come |
| Model against transistors (model_agreement) | ≤ 20 % | not built | agree bench to come |
| Helper fine step (helper_step) | ≤ 250 ppm | 196.6 to 241.5 ppm | schematic, helper bench, tt, ss and ff at −40 and 125 °C |
| Helper lowest frequency (helper_low) | ≤ 3.2 GHz | 1.748 to 3.063 GHz | schematic, helper bench |
| Helper highest frequency (helper_high) | ≥ 4.806 GHz | 5.036 to 7.447 GHz | schematic, helper bench |
| Helper band overlap (helper_overlap) | ≥ 600 ppm | 7,979 to 34,130 ppm | schematic, helper bench |
| Logic bench (logic_failures, logic_cases) | 0 failures, ≥ 12 cases | 0 failures in 20 cases on Icarus and 23 on Verilator, no listed misses | RTL, logic bench |
| Reset test (logic_reset) | no unknown output | 0 | RTL, Icarus reset test |
| Routed logic (flow_setup, flow_hold, flow_drc) | ≥ 0 ps, ≥ 0 ps, 0 | +111.6 ps, +17.6 ps, 0, 4,306 cells | flow bench |

The helper's jitter over one spacing window (N_b 1,146 at 4 GHz, 35.8 ns), as the compare 8·S − N_b sees it, is measured by the helper characteriser inside the model bench at each corner's own temperature: 3.22 ps at tt, 4.50 ps at ss and 3.82 ps at ff (estimate from .noise and the impulse sensitivity, each device's noise floor counted once; the clean-clone run above), against 2.5 ps. The ring is three times its earlier size for this, and the helper, hdac, hbuf and div8 draw 873 µW at tt and 25 °C (schematic, helper block deck at band 8 and code 256, a run outside CI on the larger ring before the merge). The model at each corner runs on the figure its own characteriser measured, and its start-ups follow the helper's power-up ramp that the same characteriser measures on the bias filters.

## Using it

Two commands set up and test everything:

```
make setup     # installs what the project imports (numpy, numba, cocotb, pytest, matplotlib)
make test      # short tests, then signoff run signoff/brume.toml, then each bench's CPU time
```

The project needs `signoff`, the sign-off command installed on these machines, with ngspice 45, the ASAP7 kit under $PDK_ROOT, Icarus Verilog, Verilator, Yosys with read_slang and OpenROAD-flow-scripts under $FLOW_HOME. The last line of `make test` is the verdict of `signoff run`. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending` with its reason, and it is the expected verdict while rows are still open.

A block bench runs at one corner while designing, for example `cd benches && python3 block.py stage --corner ss --at temp=-40`. A row bench runs through the sign-off configuration, for example `signoff sim signoff/brume.toml loop --corner tt`. `make plots` redraws the PNG files in doc/ from a sign-off run.

One longer run stays outside CI, and its results are recorded. `make crossings` runs each block's shortest bench at the crossings the specification's ranges allow (slow and cold, fast and hot at the low supply, passives of the other corner) and writes doc/crossings.md. The model bench replays the model's trims for the 20 mismatch seeds on the transistor line (the spacing_error row) after its model runs, from a snapshot of the line clocked at the lock point (benches/replay.py). `python3 tests/cases/generate_model_params.py` rewrites the characterised tt parameter set that the logic bench uses, and must be rerun after the circuits change.

## Repository

| Folder | Contents |
| --- | --- |
| spice/ | one leaf block a file, the assemblies line, dll and calfe, and the generators of the two netlists that repeat one cell (spice/generate/) |
| benches/ | block bench decks (benches/blocks/), the row benches as Python command scripts, the characterisers the model reads, and the measurement modules |
| rtl/, tb/ | brume_ctrl and its cocotb bench on Icarus and Verilator |
| model/ | phase-domain model, controller twin and noise budget |
| flow/ | ORFS configuration, SDC and the flow script for brume_ctrl |
| signoff/ | brume.toml, the locked brume.limits.toml, pending |
| tests/ | short pytest tests, the planted faults (tests/faults/), and test inputs written here (tests/cases/: the placeholder and characterised model parameter sets with their generators) |
| doc/ | datasheet, controller description, design review table, failure notes and plots |

## Documents

- doc/datasheet.md gives the blocks, their ports and the measured figures.
- doc/brume_ctrl.md describes the controller, its states and its measurement engine.
- doc/design_review.rst keeps the review findings and the test or run that covers each.
- doc/failures/ keeps a short note for each design failure met, with its cause and fix.
- doc/crossings.md records the crossing runs, generated by benches/crossings.py.
- The sub-sampling technique follows "Phase calibration of a multiphase DLL by sub-sampling, with a shared-DAC bias refresh" (sections II.B and II.C), and lockdet follows the instantaneous phase error detector (Box 1) of "All-Digital Dynamic Self-Detection and Self-Compensation of Static Phase Offsets in Charge-Pump PLLs".
