# BRUME datasheet

BRUME gives eight clock phases, T/8 apart, from a 3.2 to 4.8 GHz reference, to the four lanes of a 16 Gb/s quarter-rate receiver. It is a DLL of eight current-starved inverter stages with a sub-sampling calibration of the phase spacing at the far lane tap. This sheet describes the pre-layout design on the ASAP7 predictive models. Nothing is drawn, so every figure comes from the schematic, the phase-domain model or an estimate, and each says which and which run made it.

## Operating conditions

| Quantity | Value |
| --- | --- |
| Supply | 0.7 V ± 5 % |
| Temperature | −40 to 125 °C |
| Reference | 3.2 to 4.8 GHz, rail to rail |
| Process corners | tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R and C +20 %), ff (0.735 V, −40 °C, R and C −20 %) |
| Load | 30 fF a lane tap and phase, four lanes, 25 Ω and 5 fF between taps |
| Wire load | 0.15 fF on every local net |
| Passives against transistors | R and C +20 % with fast transistors is not supported: the helper can't reach the reference range. At ff, 0.735 V, −40 °C with R and C +20 % its fastest setting runs at about 3.02 GHz (helper bench, schematic, run of 2026-12-22; Corner crossings, Failures found outside this script) |
| Preset level (vpre, a pin of the dll) | vpre is the preset level for vctrl while pre is high; it is driven at 0.9·vdd, the minimum-delay end of the control range. The design intends a divider on vdd at BRUME's top level, which is not built yet. Every bench drives vpre from an ideal source, at 0.9·vdd except in the loop bench, which presets vctrl near lock; the source impedance that vpre needs is not characterised. HARMONIC holds pre for 32 clk_cal cycles (53 to 80 ns) |

## Performance

Each figure names the run that made it. A row not yet met is listed, with its reason, in signoff/pending.

The figures come from the sign-off run of commit 70e4c45 in a clean clone (`.ci/run` with an empty HOME, 2026-12-22), except where the source column names another run. A row that is not met is on signoff/pending with its reason.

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
| Spacing error after trim, replayed (spacing_error) | ≤ 1.5 ps | 1.117 ps tt, 1.067 ps ss, 2.150 ps ff (missed, listed), every seed replayed. The trims hold the spacing at the temperature and supply of the CAL that set them; raise cal_req after either changes | schematic with the model's codes, replay inside the model bench |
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

The helper's jitter is measured by the helper characteriser inside the model bench, at each corner's own temperature: over one spacing window (N_b 1,146 at 4 GHz, 35.8 ns) 3.22 ps at tt, 4.50 ps at ss and 3.82 ps at ff against 2.5 ps, and over 100 ns 5.39, 7.50 and 6.39 ps (estimate from .noise and the impulse sensitivity, the same sign-off run). The model at each corner runs on the figure its own characteriser measured.

## Blocks

| Block | Function | Key figures (schematic, tt unless stated) |
| --- | --- | --- |
| refbuf | a 4-fin inverter into a replica stage on the line's bias and band, trim held at 16 | spacing spread at mid trim near lock 0.43 ps rising and 1.34 ps falling at tt (line characteriser deck, 2026-12-20) |
| stage | current-starved inverter (starving devices 40 and 20 fins at twice minimum length, switches 14 and 12), 2-bit load band, 5-bit binary trim on plates driven from the stage input | trim monotonic on both edges at tt, ss and ff, mean step 0.30 to 0.39 ps at the 4 GHz lock band at tt and ss and 0.16 to 0.19 ps at ff, reach 4.5 to 6.1 ps each side of code 16 at tt and ss and 2.3 to 3.0 ps at ff (char_stage sweeps, 2026-12-20); fastest stage 20.49 ps at ss and 125 °C (line bench); per-spacing sigma 1.06 to 2.23 ps at tt (20 delvtrand seeds) |
| trimsync | latches that pass a new trim only while the stage output is low | a change made while the output is high lands 34 ps after the output falls (trimsync block bench) |
| rbias | replica bias, servoed so a replica stage node sits at mid-supply | NMOS and PMOS currents within 2.3 % over the vwin window at tt, 3.9 % at ss (rbias block bench) |
| vwin | two clocked comparators on a resistor string at 15 % and 85 % of the supply | trips 10 to 14 mV outside its taps at tt (vwin block bench) |
| pd | tristate PFD with edge-rate conditioning on both inputs. After en rises it takes the first fb edge if fb is high as en rises and otherwise the second, and pairs it with the reference edge after it, whatever the line delay and the phase of en | largest phase error after enable 7.65 ps tt, 7.04 ps ss, 6.95 ps ff (loop bench); no start the wrong way with pd_en 0 to 20 ps ahead of an l8 edge at any corner (start-up bench with --phases); the first pulse after en is the same dn at each of 21 phases, offset at zero skew 0.71 ps (pd block deck on the pd of 70e4c45, run outside CI on 2026-12-22) |
| cp | current-steering pump with dummy branch and servo, sink on a fixed reference, 250 fF C_ctrl; its pb pin is wired for a sink that follows the line's starving current | loop gain 0.409 a cycle at ff (band 3, 1,218 ps/V), static error 0.65 ps there (loop bench; over the 0.4 target, listed) |
| lockdet | windowed phase-error detector, order decode from stages 3 and 5 | right order, lock and late in all 16 DR-3 cases at tt, ss and ff (lockdet bench, first-round lockdet); window 0.43 to 0.97 of a stage |
| gate | glitch-free clock gate, 12+12-fin clock pair against mismatch | shortest pulse 44.9 % tt, 42.1 % ss, 46.5 % ff of the period (gating bench, 2026-12-20) |
| spine, spine_inv | tapered chains into four lane taps | 40 ps to the far tap, odd minus even 0.24 ps at tt, 2.38 mW for all eight at 4 GHz (spine block benches) |
| phmux | far-tap phase mux for the two samplers, with swap, each tap's own branch on a 384-fin input (25.6 fF on the far tap) | own branch sigma 0.092 ps tt, 0.124 ps ss, 0.074 ps ff (muxsigma, 20 seeds, second edge at 4 GHz); earlier figure 21 to 21.6 ps a path, 0.13 ps own delay sigma a tap (phmux block bench) |
| sampler | StrongARM latch, SR latch, two retiming flops | 3.8 mV offset, τ = 5.1 ps, 70 aC kickback (sampler block bench) |
| counter | 12-bit ripple counter with sticky overflow | counts exactly at 4.8 GHz, overflow sets at 4,096 and holds (counter block bench) |
| helper | three-stage starved ring at three times its earlier size; the fixed bias reaches the ring through 100 kΩ and 40 pF, the 16 bands are switched starving legs in each stage, and the fine current comes unfiltered from hdac's ifine pin at four times its earlier current | 1.748 to 3.063 GHz lowest and 5.036 to 7.447 GHz highest over the corners, fine step 196.6 to 241.5 ppm (helper bench); jitter over one spacing window 3.22 to 4.50 ps at the three corners (char_helper, estimate); 873 µW with hdac, hbuf and div8 at tt and 25 °C (schematic, helper block deck at band 8 and code 256, a run outside CI on the larger ring before the merge) |
| hdac | 9-bit current DAC, 3 thermometer MSBs; fixed part on ibias behind an RC filter, code current on ifine with a one-fin pedestal | 4.34 µA at code 0 to 21.6 µA at code 511 on ifine (hdac block bench, before its fine-gate filter) |
| hbuf | one buffer a sampler and one for div8 | 15.5 ps to the sampler outputs (hbuf block bench) |
| div8 | TSPC divide-by-8 | divides at 4.81 GHz at every corner and both temperature ends (div8 block bench) |
| brume_ctrl | start-up, steering, calibration and loss handling | 3,227 cells, +117.9 ps setup and +16.2 ps hold slack, routed clean (flow bench) |

## Calibration front end

One transistor run at tt (benches/calfe.py, outside CI) drove the far taps 8 and 1 of the line, open loop at its locked control voltage, through their spines into phmux, both samplers and the counter, with the helper ring 9,394 ppm above the reference to keep the run at 51 ns. The beat lasted N_b = 107 reference cycles and the window counted S = 11, so S·T/N_b reads 25.7 ps against 26.18 ps measured on the taps. The difference of −0.48 ps is within one count, which is 2.34 ps at this offset. In the product the offset is 600 to 1,200 ppm and one count is 0.125 to 0.375 ps.

## Plots

The plots are drawn by doc/plots.py (`make plots`) from a sign-off run's folders. The committed ones come from the clean-clone sign-off run of commit 70e4c45: the model bench's characterisers at tt and the start-up bench at ff.

- stage_tuning.png: stage delay against vctrl in each band at tt, trims at 16, with the vwin window (char_stage, schematic).
- helper_tuning.png: helper frequency against fine code in each band at tt (char_helper, schematic).
- lock_transient.png: line delay and vctrl at ff, 3.2 GHz, band 3, from the minimum-delay preset as start-up releases it (start-up bench, schematic). The line overshoots T by up to 25 ps and stays within 1 ps of it from 1.2 ns after that peak.

Phase noise by source is not plotted yet, because the jitter bench is not built.

## Doubled wire load

The specification asks for a table of how every row's margin moves with doubled wire loads. It is not made yet. The spine benches at tt with wire = 2 give 55 to 58 ps to the far tap and about 4.0 mW for the eight spines.
