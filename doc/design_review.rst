Design review
=============

The plan was reviewed before any design work, by reading it against the
specification and working concrete cases by arithmetic. No simulation was run
in the review itself. Its findings were fixed in the plan before the first
circuit, and no requirement was eased. A second set of cases from a later
reading of the plan and the specification (the R2 rows) came in with the first
loop. Each of the four was worked through the plan by arithmetic and holds for it, and none was simulated on the plan's own logic. The table gives, for each case, the failing case, its severity, what was
done, and the test or run that covers it now. A case whose part is not built
yet says so, and stays on signoff/pending.

The R3 rows come from a reading of the first built loop (netlists, benches, logic
and model, with a few short block decks at tt), and the plan was changed where the
cause lay in it.

The R4 rows come from a reading of the calibrated loop (netlists, benches, logic and
model, short decks, model what-ifs and a clean-clone sign-off run), and the plan was
changed where the cause lay in it. The rows below are the ones built so far. R4-11,
R4-14, R4-15 and R4-20 (lockdet, the loop bench's drift test and the pump's scaling)
are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - serious
     - vwin flags the outer 15 % of vctrl, but the bands overlapped by only 10 %, so around every band boundary each candidate band locked inside a flagged zone and BAND ended in err over about a quarter of the range.
     - Each band counts only between vwin's thresholds. The line was designed for about 60 % overlap there, and BAND keeps the least-flagged band.
     - Line bench (band_overlap, delay_fast, delay_slow, every band at both thresholds, both temperature ends). The model bench sweeps 3.2 to 4.8 GHz in 10 MHz steps and prints band_sweep_err.
   * - DR-2
     - serious
     - CAL ended only when all eight spacings read exactly equal in one pass, which almost never happens with the measurement noise, so CAL never ended.
     - Three-way compare with a ±½ LSB equal band, the band measured on trim 1 at the start of CAL. A stage is settled once it held or reversed, and the mark is kept. err after 6 bang-bang passes.
     - cocotb dr2_spacing_between_codes_holds_and_cal_ends and settled_marks_kept_between_passes, both simulators. Model bench cal_time at ss over 20 seeds.
   * - DR-3
     - serious
     - The harmonic check read stages 3 and 5 as true-polarity phases, so every lock at D = T was decoded as D = 2T and rejected.
     - lockdet samples the line's own stage 3 and 5 outputs at l8's rise and decodes 1, 0 as D = T and 0, 1 as D = 2T.
     - benches/lockdet_bench.py at 3.2 and 4.8 GHz, −40 and 125 °C, D = T and a forced D = 2T, reference duty 45 % and 55 %, run at tt, ss and ff outside CI (no error in 16 cases at each).
   * - DR-4
     - serious
     - Trim k was paired with taps k and k+1, which stage k+1 sets, so every trim moved the wrong way and ran to its rail.
     - Trim k measures far taps k−1 and k, with the previous cycle's tap 8 as tap 0.
     - cocotb dr4_slow_stage_moves_only_its_own_trim. Model test test_one_slow_stage_moves_only_its_trim.
   * - DR-5
     - serious
     - With swap set the window still opened on sampler B, so the mean of both orders was N_b/2 whatever the spacing.
     - The window opens on phase k's beat and closes on phase k−1's, whichever sampler carries each. swap only exchanges the paths.
     - cocotb dr5_sampler_skew_leaves_codes (2 ps on one path). Model test test_path_skew_cancels_over_both_swap_orders.
   * - DR-6
     - serious
     - The helper drove both StrongARM inputs directly. Kickback injection-locked it and even 300 ppm of pulling biased the spacing by about 10 ps.
     - One hbuf output per sampler and one for div8. The model carries the pulling (10 ppm budget), and the logic takes the mean error of the eight spacings off before it decides.
     - The pulling run in the helper characteriser, at every corner in the model bench (schematic, sampling phase swept, reltol 1e-4): 6.6 ppm mean and 0.76 ppm over the beat at tt, 14.2 and 0.92 ppm at ss, 4.6 and 2.3 ppm at ff. The ss mean is resolved only to about 15 ppm at that tolerance, so this stays listed. The first cut's 46.5 ppm was mostly simulator error (28.1 ppm at reltol 1e-3, 1.3 ppm at 2e-5, tt).
   * - DR-7
     - serious
     - A beat longer than 4,095 counts wrapped the 12-bit counter, so a first offset of 190 ppm read as inside the window.
     - Sticky overflow flop on the counter, and a beat missing after 512 clk_cal cycles, both read as too long.
     - cocotb dr7_steer_from_0ppm, _1ppm, _105ppm, _190ppm, _220ppm. Counter block bench (ovf sets at 4,096 and holds). Model test test_counter_overflow_reads_as_too_long.
   * - DR-8
     - serious
     - After a loss the reference came back at another frequency, and HARMONIC could only step to slower bands, so it ended in err.
     - The frequency count on return is compared with the stored one. Within 0.5 % the held codes relock, otherwise bands are searched both ways and BAND and STEER run with trims held.
     - cocotb loss_returning_at_another_frequency_relocks, loss_at_same_frequency_relocks_on_held_codes and dr8_loss_at_3g2_returning_at_4g8_relocks (order at D = 2T now asks for a faster band in the two-way search). Model tests test_loss_at_3g2_back_at_4g8 and test_return_at_4g8_after_a_loss_at_3g2_finds_a_faster_band, and the model bench's relock_new_frequency_us. The cold-to-hot return needs two corners in one run and is not modelled yet.
   * - DR-9
     - serious
     - The spacing budget was a 1σ sum, while the row is the worst of 160 spacings a corner, and the helper jitter assumed a better ring than exists.
     - Budget LSB/2 + 3.4σ with σ = 0.34 ps, M = 128 for the final decisions, and ≤0.1 ps for each mux input branch.
     - The model bench prints the worst spacing over 20 seeds at every corner, and the stage characteriser σ per spacing. Measured σ is 2.2 to 4.0 ps per spacing at tt, the helper jitter 26 to 39 ps over 100 ns (estimate with flicker) and the mux branch 0.09 to 0.25 ps, all over budget and listed.
   * - DR-10
     - serious
     - STEER read the beat sign while the helper was still up to 2.5 % off, where the two beats lie less than a clk_cal cycle apart, so a wrong step could make the window unreachable.
     - Steer by the frequency count until within 0.3 %, and only then by N_b and its sign.
     - cocotb dr10_steer_from_plus_2p5_percent_sync_delay, _minus_2p5_, _plus_0p6_ and _minus_0p6_, each with a random synchroniser delay.
   * - DR-11
     - serious (estimate)
     - Closed-loop replay of 20 seeds on the transistor line and the rest of the benches would take CI past two hours on two cores.
     - Replay runs open loop from the model's trims. The loop runs at 50 steps a cycle, and faults aim at short benches.
     - make test prints each bench's CPU time from the sign-off report. The loop takes about 7.5 CPU minutes a corner at a 2.5 ps step. The replay bench is built (benches/replay.py) but stays out of CI, because the stage characterisation it repeats costs about 20 CPU minutes a corner (listed).
   * - DR-12
     - minor
     - Two figures of the plan were wrong (one count is T·ε = 0.125 to 0.375 ps, and 1.5 ps over 100 ns is −94 dBc/Hz).
     - Corrected in the plan.
     - None needed.
   * - R2-1
     - serious
     - A 10 ns reference gap leaves l8's last edge pumping the line long, and the returning edges can pair at D = 2T. LOCKED watched only N_b, so the harmonic lock kept its flag.
     - In LOCKED the logic keeps checking lock, order and vwin. On a failure it clears the flag, closes the gates and relocks from minimum delay through HARMONIC and BAND.
     - cocotb locked_relocks_when_lock_drops, locked_relocks_when_order_reads_harmonic and locked_moves_band_when_vwin_flags. Model test test_lock_failure_in_locked_relocks_in_another_band.
   * - R2-2
     - serious
     - With the measurement noise a well-spaced stage moves in most passes, so requiring all eight to settle in one pass gave err on about 45 % of good parts.
     - Settled marks are kept from pass to pass. CAL ends when all eight are marked and gives err only if a stage never settles within 6 passes.
     - cocotb settled_marks_kept_between_passes. Model bench cal_failures over 20 seeds at 4 and 3.2 GHz (10 of 40 still end in err at tt, listed under cal_time and spacing_error_model).
   * - R2-3
     - serious
     - Helper pulling biases all eight spacings alike, and since true spacings sum to T no set of trims satisfies all eight compares, so CAL cycled until err.
     - All eight spacings are measured in a pass and their mean error is taken off before the three-way decisions. The model carries pulling that depends on the beat phase.
     - cocotb pulling_biases_all_spacings_alike. Model test test_pulling_biases_every_spacing_alike.
   * - R2-4
     - serious
     - A reference loss during CAL had no valid path, and a relock could report a calibrated lock with stages never trimmed.
     - Loss in any state enters LOST, and the logic records whether CAL had finished. If not, STEER and a full CAL run after the relock before LOCKED.
     - cocotb loss_during_cal_then_full_cal.
   * - R3-1
     - serious
     - refbuf gave ph0 a 7.3 ps edge against about 35 ps from a stage, so stage 1 ran 22.5 ps against about 31 ps for the others and spacing 1 sat about 7.7 ps short.
     - refbuf is a 2+2 inverter into a replica stage on the line's nb, pb and band with its trim held at 16, and pd's ref input takes that ph0.
     - refbuf block bench at tt: stage 1 minus stage 3 is −0.57 ps falling and −0.51 ps rising. The line bench prints spacing_spread_ps at mid trim at tt, ss and ff at both temperature ends; the spread is over the 1 ps target at some of them (listed). In the characteriser's short chain stage 1 still ran 1.75 ps fast, because each stage kicks nb and pb as it switches and the chain carries other kicks than the line. Every stage's trim row now stands at code 16 as the whole line's tap spacings do, and the replay bench at tt went from 2.90 to 1.72 ps with it (standalone runs on the tt set from aaecc4b, the second with the rows scaled by hand).
   * - R3-2
     - serious
     - The per-spacing mismatch was about 0.7 ps from the stage and the gate's 2-fin clock input, while the model counted the starving pair alone, and the trim reached only −2.95/+5.0 ps at tt.
     - The gate's clock pair went to 6 fins and the starving devices to 20 and 10 fins. The stage characteriser draws delvtrand (20 mV/√nfin, seeds 1 to 20) on every stage, trim latch, gate and spine device and writes each seed's far-tap spacing offsets, which the model and the replay bench both use.
     - Stage characteriser in the model bench at every corner. The stage was then doubled (starving devices 40 and 20 fins) and the gate's clock pair went to 12 fins; σ per spacing at tt fell from 2.2 to 4.0 ps to 1.06 to 2.23 ps (20 seeds, line characteriser deck), still over the 0.8 ps target and listed. The starving pair sets about 1 ps a sigma at the lock point, and halving it needs about four times the stage current.
   * - R3-3
     - serious
     - The trim was not monotonic (code 15 gave 31.11 ps and code 16 30.91 ps) because the plates of clear bits were driven by small inverters that led out.
     - Each trim cap's plate is grounded by a set bit and otherwise follows the stage input through its own inverter and pass gate. Bits 3 and 4 are 2× and 4× copies of bit 2.
     - The stage characteriser's trim sweeps on the doubled stage, all 32 codes on both edges at tt, ss and ff: monotonic, mean step 0.30 to 0.39 ps at tt and ss and 0.16 to 0.19 ps at ff, with single steps up to 0.77 ps (listed). It writes the table of every code, band, edge and vwin threshold that the model reads, at a 1 ps step that runs at every corner.
   * - R3-4
     - serious
     - The measured line gain was 415 to 744 ps/V rather than 300, so the loop ran at 110 to 195 MHz at tt and up to about 0.5 a cycle at ff.
     - C_ctrl is set from the gain the loop bench measures (250 fF for about 80 MHz at tt).
     - Loop bench prints gain_per_cycle and bandwidth_mhz, and benches/bandgain.py takes the gain of every band inside the control window. A sink that copies rbias held the gain at 0.120, 0.062 and 0.361 a cycle at tt, ss and ff on the earlier stage, but left 2.39 ps of static error at ff on the doubled stage, so the sink is on its fixed reference again and ff gives 0.419 (loop bench at ff, listed). The model takes the pump's measured current against vctrl (pump.json icp_track).
   * - R3-5
     - serious
     - Enabling pd near lock gave a pump pulse a whole period long, so the phase error jumped to +110 ps at tt and the bench showed recovery from that pulse.
     - pd ignores ref after enable until the first fb edge, and that edge itself releases the ref half.
     - Loop bench prints peak_error_ps after enable and fails above T/8: 7.5 to 7.8 ps at tt, ss and ff.
   * - R3-6
     - serious
     - At ff the loop deck stopped at a 5 ps step, and the repeat at 2.5 ps locked with 6.1 ps of static error.
     - One run a corner at a 2.5 ps step from a uic start, with no retry, and plain device drivers on the ideal sources.
     - Loop bench at tt, ss and ff in the sign-off run.
   * - R3-7
     - serious
     - The lock window is ±T/16 while the preset aimed at −T/32, so a loop that never corrected still passed, and the preset itself missed by 34 %.
     - The bench fails a preset more than 25 % off −T/32, and locked needs the settled error below a quarter of the initial one to the end.
     - Loop bench (preset_miss_pct and the settling check). The preset comes from a parabola through open-loop points, with up to two more points near the target; at ff on the doubled stage it missed by 3.4 %.
   * - R3-8
     - serious
     - STEER jumped helper bands from the count at mid code, so a reference inside two bands' reach (3.383 GHz at tt) ended in err.
     - Binary search over each band's whole code range, and a band change only when the search ends at code 0 or 511.
     - cocotb r3_8_steer_at_3g383_on_characterised_helper, whose miss on the earlier tt set came from the helper's 41.6 ps of jitter over 100 ns (a single beat reading ended STEER at 223 ppm), and r3_8_steer_at_3g383_with_helper_jitter_at_its_limit, which runs the same bands at 4.6 ps and passes. Model bench band sweep every 10 MHz from reset into CAL at every corner.
   * - R3-9
     - serious
     - About 3.3 ps of noise a window made an M = 16 binary step a coin flip, and six one-code passes could not bring a stage home.
     - M = 64 for the binary steps and 128 for the bang-bang decisions, 8 passes with kept marks.
     - Model bench, 20 start-ups at 4 GHz and 20 at 3.2 GHz at every corner. In the clean-clone run of 68523dd all 40 calibrate at every corner. The helper's measured jitter still moves the result: a noisy reading can mark a spacing settled far from its target (ss, 1.84 ps, listed under spacing_error_model), and two 3.2 GHz relocks at ff take 2.55 µs (listed under relock).
   * - R3-10
     - serious
     - The monitor ran only in two states while the lock flag stayed set in others, and a cal_req in tracking was lost.
     - The monitor runs whenever the flag is set, and cal_req is latched.
     - cocotb r3_10_monitor_in_track, r3_10_monitor_in_resteer, r3_10_monitor_in_requested_cal and r3_10_cal_request_in_track_is_latched.
   * - R3-11
     - serious
     - The twin differed from the RTL in seven places, which hid R3-8.
     - The twin in model/controller.py is cycle-true to brume_ctrl.
     - Every cocotb case compares the RTL's outputs and state with the twin's at every clk_cal cycle, and both whole start-ups are replayed through the twin alone.
   * - R3-12
     - serious
     - The logic bench ran on a placeholder plant only.
     - It also runs on a characterised tt set, tests/cases/model_params_tt.json, written by tests/cases/generate_model_params.py.
     - cocotb startup_calibrates_on_characterised_tt and r3_8_steer_at_3g383_on_characterised_helper on the tt set of the present circuits; both passed in the logic bench run on the regenerated set, after failing on the earlier one.
   * - R3-13
     - serious
     - Model rows rested on typed-in values for pulling, the mux branch, stage sigma and helper jitter.
     - The characterisers measure them at the corner, and the model bench prints every parameter with its source. What no bench measures yet (tap jitter, the sampler path offset) is printed as an assumption.
     - Model bench output; model tests test_missing_key_fails and test_unsourced_helper_value_fails.
   * - R3-14
     - moderate
     - refloss_flag and relock were taken over the calibrated seeds only.
     - Every seed counts, and one that never calibrates leaves those rows without a value.
     - Model tests test_failed_seeds_give_no_row_values and test_seeds_at_3g2_count_for_refloss_and_relock.
   * - R3-15
     - serious
     - The reset test's runner read only its own report, which was written before the reset-value asserts.
     - The runner reads cocotb's results file and fails on any failure.
     - A scratch copy with pre reset to 0 failed the logic bench's reset test (run once, not kept).
   * - R3-16
     - moderate
     - The ngspice runner missed error lines that signoff treats as errors and could not match a failed measure whose name ends in ")".
     - One table of error lines, failed measures of any name, and no retry.
     - tests/test_ngspice.py (made-up logs: exit 1, exit 0 without the end marker, failed measures, each error line, ignored warnings).
   * - R3-17
     - moderate
     - Owed work was missing from the pending list.
     - The list holds the margin table, the crossings still owed, DR-8's cold-to-hot return and every item over budget.
     - signoff/pending.
   * - R3-18
     - moderate
     - Some benches left out dll.sp's tap wire loads, and the helper bench's hbuf loads and the spine's pi segment did not scale.
     - Every estimated wire load is written with wire and cfac.
     - Line, gating, helper and spine benches. No wire = 2 run has been made yet.
   * - R3-19
     - serious
     - A helper band whose edge overlaps the window from the far side walked its fine code to 0 outside the window and gave err.
     - When the fine code rails outside the window the neighbouring band is searched too, and err comes only when both fail.
     - cocotb r3_19_window_entered_from_the_far_side.
   * - R3-20
     - serious
     - The static error lands on spacing 1 alone, and with a short trim a stage railed in a quarter to four fifths of seed sets, which then gave err.
     - A railed trim pushed further out holds, counts as marked and sets trim_railed, and its error is left out of the pass mean.
     - cocotb railed_trim_holds_and_reports; the model bench prints railed_seeds (0 at tt, 0 at ss and 13 at ff in the clean-clone run of 68523dd). The trim reaches 4.5 to 6.1 ps each side at tt and ss and 2.3 to 3.0 ps at ff, short of what the measured sigma needs (listed).
   * - R3-21
     - serious
     - The new vwin watch looped with BAND's least-flagged exit, and on a reference loss it fired before LOST and threw away the held codes.
     - vwin counts only for a band accepted unflagged and must persist over 64 samples, and the monitor acts only while ref/64 toggles.
     - cocotb r3_21_flagged_band_kept_is_not_watched, r3_21_short_vwin_flag_keeps_lock and r3_21_reference_loss_in_locked_keeps_codes.
   * - R3-22
     - moderate
     - The helper's jitter (5.3 ps, thermal only) left no room in the spacing budget.
     - The helper characteriser measures the accumulated jitter over 100 ns from .noise with flicker and the impulse sensitivity, and the model takes the characterised figure.
     - char_helper's jitter_ps_100ns inside the model bench at each corner, printed with its source. After the reference was filtered and the ring's bias split into a filtered fixed part and an unfiltered fine part, it is 11.97 ps at tt, 14.39 ps at ss and 9.38 ps at ff (estimate) against 4.6 ps. Listed. The helper bench no longer measures it, so the other temperature ends are not covered in CI.
   * - R3-23
     - moderate
     - The plan did not say what follows a loss during start-up CAL.
     - STEER and a whole CAL run after the relock, and the lock flag is set only after CAL.
     - cocotb loss_during_cal_then_full_cal.
   * - R4-1
     - serious
     - The trim's caps are fixed, so at ff, where 4 GHz locks band 2, it reaches 2.3 to 3.0 ps each side against about 8 ps of 4σ plus offsets.
     - A 6-bit trim whose load is switched with the band. Not built. Copies of the trim caps switched in with band 1 were tried with their plates tied to out, grounded and on their own plate drivers while the band is off: the first two slowed band 0 at ss past delay_fast, the third cut band 0's reach below mid-scale and flattened the clocked line at ss. A 6-bit trim without copies keeps the 5-bit reach and its 64-code deck never completed a run, so the trim stays 5 bits (doc/failures/spacing-rows-attempts.md). The model, its twin and the placeholder take the width from one constant, brume_ctrl's TRIM_BITS and the stage characteriser's must equal it, and the model refuses a characterisation of another width.
     - The stage characteriser prints each band's reach against what it must cover. On the clocked line it reaches 5.11/4.85 ps (tt), 4.97/4.70 ps (ss) and 3.13/3.06 ps (ff) down and up against 10.20, 11.95 and 12.23 ps (model bench runs on the replay branch). Listed.
   * - R4-2
     - serious
     - The stage characteriser measured the first edge through a line at rest, 6 to 9 ps of line delay off the clocked line.
     - Every line run of the characteriser and of the replay starts from the line with its lanes clocked at 4 GHz and measures a later edge pair. The walk's quiet-chain curves are scaled to a clocked chain at both thresholds and to the clocked line in the lock band.
     - benches/char_stage.py inside the model bench, every corner; doc/failures/linechar-first-edge-curves.md.
   * - R4-3
     - moderate
     - refbuf's replica and stage 9 kick nb and pb in the time slots of stages 8 and 1, and l8 carried a light load.
     - Each of them takes nb and pb through its own 2 kΩ, 20 fF feed (20 kΩ broke the loop preset at ss), and l9 carries a real stage input.
     - Line bench, clocked spread of the eight rising spacings at mid trim: 0.39 to 1.39 ps over the six corner and temperature pairs, missed at ff and −40 °C (listed).
   * - R4-4
     - moderate
     - The trim sweeps could not tell a code's step from the sweep's order.
     - One clocked deck on the whole line at the lock point with stage k at code (j + 4k) mod 32 in period j, each code written in its stage's high phase. Eight-code chains cover the other bands and thresholds.
     - Stage characteriser step table at every corner; trim DNL listed (review:trim-dnl).
   * - R4-5
     - serious
     - CAL marked a stage settled on a single reading.
     - Eight fixed bang-bang passes, each trim ending on the rounded mean of its codes over the last four.
     - cocotb r4_17_noisy_helper_trims_end_on_the_mean_of_four_passes; model bench at every corner.
   * - R4-6
     - moderate
     - The helper's jitter estimate counted the thermal floor twice, and 100 ns is not the interval the compare sees.
     - Each device's floor counts once, in the white rate. char_helper prints the jitter over one spacing window at N_b 1,146, from the compare 8·S − N_b, and the plant's random walk is scaled to it.
     - tests/test_ringnoise.py (white only, flicker only, both, a shared bias source, a slow wander that cancels); char_helper at every corner.
   * - R4-7
     - serious
     - The helper is about twice too noisy per spacing window.
     - The lightly starved ring gave 4.09 ps a window at tt but its fine span fell from 6.7 to 2.6 % with the band and ss at 125 °C reached only 3.45 GHz, so it was dropped (doc/failures/helper-light-ring-corners.md). The fully starved ring is now three times its former size, with the fine chain and hdac's fine part at four times their current, for 46 % more helper power.
     - char_helper jitter_ps_window, runs of char_helper alone at each corner: 3.22 ps at tt, 4.49 ps at ss and 3.82 ps at ff against 2.5 ps (estimate), from 6.27, 7.24 and 5.00 ps. Listed, with the helper's power (review:helper-power) and the ss pulling (review:DR-6).
   * - R4-8
     - serious
     - The phase mux branch σ was 0.252 ps at ss.
     - Each phase's own branch has a 384-fin lvt input, a 64-fin PMOS and 96- and 24-fin tristates. Its 25.6 fF load on the far tap is carried by the gating bench. A 1,024-fin input reached 0.101 ps but took min_pulse at ss to 37.18 %.
     - char_helper's mux sigma: 0.092 ps at tt, 0.124 ps at ss and 0.074 ps at ff. ss is listed. The characteriser's and replay's lanes do not carry the mux load yet (listed).
   * - R4-9
     - moderate
     - The ss pulling figure was mostly the ring settling after the bench started it.
     - The pulling run takes idle windows before and after the clocked beat and removes the drift between them. The settling comes from the floating band plates. Shorting the disabled plates removes it but makes band 15 5.9 % slower at ss and −40 °C, so it was not kept.
     - char_helper's pulling at every corner: −7.51 ppm mean and 4.15 ppm over the beat at ss, −0.89 and 2.29 ppm at ff. Listed (review:DR-6).
   * - R4-10
     - serious
     - Nothing waited for the helper's bias filters after power-up.
     - STEER starts no earlier than 2^16 clk_cal cycles after reset release, with HARMONIC and BAND running meanwhile. char_helper simulates the bias filters from power-up and writes the ramp, which the plant follows in every model start-up.
     - cocotb r4_10_steer_waits_after_power_up and r4_10_return_during_the_wait_steers_at_once; char_helper's start-up run (50.25 µs at tt, 70.5 µs at ss, 32.6 µs at ff to 50 ppm); model bench start-ups.
   * - R4-12
     - serious
     - A relock that ended in another band kept the old band's trims.
     - Such a relock requests CAL, which runs bang-bang passes only under the lock flag.
     - cocotb r4_12_relock_in_another_band_recalibrates_under_the_lock_flag; the model bench prints relock_spacing_error_ps.
   * - R4-13
     - serious
     - Relock at ff took 2.55 µs after the start-up kept a band with vctrl under the window.
     - BAND keeps a flagged band only when no neighbour locks unflagged and compares counts that do not saturate. The hi and lo counts are latched at a loss, and a return whose held band was flagged tries the band toward the middle first.
     - cocotb r4_13_flagged_band_kept_when_its_neighbour_cannot_lock, r4_13_both_neighbours_flagged_keeps_fewer_flagged_samples and r4_13_return_tries_the_band_toward_the_middle; model bench relock_us.
   * - R4-16
     - serious
     - spacing_error had no figure, because the replay was a bench of its own.
     - The model bench replays its calibrated codes and vctrl for the 20 seeds on the line with its lanes, with the same draws, from a clocked snapshot, and prints replay_spacing_error_ps.
     - Model bench at every corner; tests/test_replay.py.
   * - R4-17
     - serious
     - A stage on its best code still moves in about half of the passes, so a rule that waited for two confirmations broke cal_time.
     - A fixed eight passes, each trim ending on the rounded mean of its last four codes. The plan's err for a stage that moved the same way in each of its last four passes ended 7 of 40 tt start-ups at the measured helper noise, so such a stage now keeps its last code while every other stage takes its mean, and more bang-bang passes are requested under the lock flag. A stage that can never arrive ends at a rail, where trim_railed reports it (doc/failures/model-cal-travelling-stage-err.md, logic-travelling-stage-blocked-every-mean.md).
     - cocotb r4_17_noisy_helper_trims_end_on_the_mean_of_four_passes; model bench cal_time and spacing at every corner.
   * - R4-18
     - serious
     - A CAL requested after a band-changing relock ran binary steps under the lock flag.
     - A requested CAL runs bang-bang passes only from the held trims and keeps calibrated set. A loss during it relocks from the trims held at its start and requests it again.
     - cocotb r4_18_loss_during_requested_cal_restores_its_trims.
   * - R4-19
     - serious
     - A trim reach near 15 % of the delay can't cover 4σ of the starving pair's mismatch plus static error and offsets.
     - About 7 ps a side with a band-switched 6-bit trim. Not built (see R4-1).
     - Stage characteriser reach against its need at every corner (see R4-1). Listed.
   * - R4-21
     - moderate
     - The CPU table could not hold the clocked trim deck and the replay.
     - The single clocked trim deck replaces the sweeps, and the characterisers and replay seeds run as parallel one-thread processes. The model's measurement windows, and the requested CALs under the lock flag, run in numba with the twin's registers handed back (tests/test_loop_windows.py), and the replay measures the rising far taps alone. The model bench with its replay is still above its 1,500 CPU-second share (1,628 to 1,941 CPU-s a corner in the clean-clone run of 513aea8, 1,786 to 2,190 in that of d75de11).
     - CPU total printed by make test. Listed (review:ci-cpu).
   * - R5-1
     - serious
     - From minimum delay, a line shorter than half a period paired each ph0 with the next l8 and ran fast.
     - pd passes only a reference edge that rises after the first fb edge.
     - startup_lock, every corner.
   * - R5-2
     - serious
     - The documents called the helper at ff_slow_rc unrun, though it stays below 3.2 GHz, and omitted vpre's level and the trims' hold across temperature.
     - Each is stated; ff_slow_rc is listed as failing.
     - Helper bench at ff_slow_rc, outside CI (review:crossings).
   * - R5-3
     - serious
     - pd_en about 10 ps ahead of an l8 edge cut the fb half's first precharge, so pd armed without a dn and ran fast.
     - The fb half is enabled only while fb is high.
     - startup_enable_phase, every corner.
