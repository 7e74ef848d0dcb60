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
     - benches/pulling.py at tt (schematic, run outside CI, the helper 1.19 % above the reference to keep the run short): the beat period came within 0.20 % of 1/ε, but the helper moved by 46.5 ppm on average and by 14.9 ppm over the beat, against the 10 ppm budget. This stays open and listed. It was not run at ss or ff.
   * - DR-7
     - serious
     - A beat longer than 4,095 counts wrapped the 12-bit counter, so a first offset of 190 ppm read as inside the window.
     - Sticky overflow flop on the counter, and a beat missing after 512 clk_cal cycles, both read as too long.
     - cocotb dr7_steer_from_0ppm, _1ppm, _105ppm, _190ppm, _220ppm. Counter block bench (ovf sets at 4,096 and holds). Model test test_counter_overflow_reads_as_too_long.
   * - DR-8
     - serious
     - After a loss the reference came back at another frequency, and HARMONIC could only step to slower bands, so it ended in err.
     - The frequency count on return is compared with the stored one. Within 0.5 % the held codes relock, otherwise bands are searched both ways and BAND and STEER run with trims held.
     - cocotb loss_returning_at_another_frequency_relocks and loss_at_same_frequency_relocks_on_held_codes. Model test test_loss_at_3g2_back_at_4g8 and the model bench's relock figures. The cold-to-hot return needs two corners in one run and is not modelled yet.
   * - DR-9
     - serious
     - The spacing budget was a 1σ sum, while the row is the worst of 160 spacings a corner, and the helper jitter assumed a better ring than exists.
     - Budget LSB/2 + 3.4σ with σ = 0.34 ps, M = 128 for the final decisions, and ≤0.1 ps for each mux input branch.
     - The model bench prints the worst spacing and σ over 20 seeds at every corner. The helper jitter is an estimate (5.3 ps over 100 ns at tt, thermal only, over the 4 ps budget), and the mux branch came out at 0.13 ps (phmux block bench). Both are open and listed.
   * - DR-10
     - serious
     - STEER read the beat sign while the helper was still up to 2.5 % off, where the two beats lie less than a clk_cal cycle apart, so a wrong step could make the window unreachable.
     - Steer by the frequency count until within 0.3 %, and only then by N_b and its sign.
     - cocotb dr10_steer_from_plus_2p5_percent_sync_delay, _minus_2p5_, _plus_0p6_ and _minus_0p6_, each with a random synchroniser delay.
   * - DR-11
     - serious (estimate)
     - Closed-loop replay of 20 seeds on the transistor line and the rest of the benches would take CI past two hours on two cores.
     - Replay runs open loop from the model's trims. The loop runs at 50 steps a cycle, and faults aim at short benches.
     - make test prints each bench's CPU time from the sign-off report. The loop takes about 8 CPU minutes at tt (loop bench, 5 ps step). The replay bench is not built yet.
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
