# brume_ctrl

brume_ctrl is the controller of the BRUME line. It runs on clk_cal (the helper divided by 8, 400 to 600 MHz) and takes the line from reset to a calibrated lock: it closes the DLL from minimum delay, checks that the lock is at D = T in a band whose vctrl sits inside vwin, steers the helper 800 to 1,200 ppm above the reference and then trims every stage until each far-tap spacing is one eighth of the beat period. While the lock flag is set it watches lock, order and vwin, and it watches the reference and the helper throughout. It relocks when one of them goes wrong.

The RTL is rtl/brume_ctrl.sv. It holds a reset release synchroniser, a two-flop synchroniser module, a beat filter and the controller itself, which is split into a measurement engine (it owns `window` and `clr`) and a sequencer that starts the engine and reads its results.

## Start-up

vpre is the preset level for vctrl while pre is high; it is driven at 0.9·vdd, the minimum-delay end of the control range. The design intends a divider on vdd at BRUME's top level, which is not built yet, and the benches drive vpre from an ideal source. After reset `pre` holds vctrl at vpre, band 0 (fastest) is selected, every trim is 16, the helper sits at band 8, code 256, and the gates and pd_en are off. The sequencer then runs the states below. Each lock check looks at 64 consecutive samples of the synchronised lock, vwin_hi and vwin_lo inputs and the order bits.

| Step | What happens | Leaves on |
| --- | --- | --- |
| HARMONIC | `pre` for 32 cycles, then pd_en for 256 cycles of settling, then 64 samples. The lock is good with at least 56 lock samples and order = 1,0 at the last sample | good lock, or the next slower band and `pre` again |
| BAND | The same 64 samples. vwin_hi or vwin_lo on 32 or more of them flags the band, and we step toward the middle (vwin_hi means the band is too slow, so band − 1) | no flag, a band at the end of the range, a flagged band whose neighbour toward the middle doesn't lock, or the better of two flagged neighbours |
| WAIT | After a power-on reset only, STEER waits until 2^16 clk_cal cycles have passed since reset release | POWERUP_CYCLES reached |
| STEER | Gates open. Binary search on hcode over the band's whole range by the frequency count, then one code a step by N_b and its sign | N_b within 867 to 1,146 with the helper above |
| CAL | LSB measurement on trim 1, binary-search passes at M_BINARY (steps of 8 and 4 codes at five bits), then eight bang-bang passes at M_FINE, each trim ending on the rounded mean of its last four codes | eight passes done; a stage that moved the same way in each of the last four locks on its codes and requests more passes |
| LOCKED | locked, calibrated and gate_en high | relock, re-steer, cal_req, loss |

The helper's bias filters need about 45 µs (tt) to 66 µs (ss) after power-up to bring it within 50 ppm (estimate from their time constants), so STEER must not start before they have settled. HARMONIC and BAND take a few µs and run during the wait, which therefore lengthens the start-up only by the difference. At 400 MHz the wait is 164 µs. Relocks, re-steers and returns after a loss never wait, even when the loss came before the wait was over.

In the logic bench run recorded under Verification, the whole start-up at 4 GHz (seed 1) took 1,157,252 clk_cal cycles on the placeholder (2.31 ms of plant time) and 1,455,419 on the characterised tt set, almost all of it in CAL. In r4_10_steer_waits_after_power_up BAND accepted its band 353 cycles after reset release and STEER started at cycle 65,538.

## Measurements

All counts come from the 12-bit reference counter, which counts ph0 cycles while `window` is high. The engine opens and closes the window on clk_cal edges, reads `count` and `ovf` 4 cycles after the window falls, and then pulses `clr`. While idle it holds `clr` high. The read goes straight into a register, and a spacing count is added to its error one cycle later, so the counter's port drives no arithmetic.

The frequency count holds the window for 256 clk_cal cycles, which is 2,048 helper cycles, so the count is 2,048(1 − ε) and one count is 488 ppm. Fewer than 2,048 counts means the helper is above the reference.

The beat measurement uses sel = 0 with swap = 0, so sampler B carries tap 1 and sampler A carries tap 0. The window opens on a rise of B's filtered beat and closes on B's next rise, so the count is N_b. On the way, the engine notes how many clk_cal cycles after B's rise A rose. With the helper above the reference the later tap's beat leads, so A follows B by N_b/8 reference cycles. With the helper below, A rises about 7/8 of a beat after B. We call the helper above when A's rise comes in the first half of the beat. A missing rise after 512 clk_cal cycles (4,096 reference cycles) or a counter overflow reads as too long, which always steps the helper up and never counts as inside the window.

A spacing window for trim k uses sel = k − 1. It opens on phase k's beat (sampler B with swap = 0, sampler A with swap = 1) and closes on phase k − 1's beat, so the count is S = N_b·s/T. The clk_cal cycles between successive rises of phase k's beat give N, and N_b = 8N − 1 because a beat holds one more helper cycle than reference cycles. Each swap order gets M/2 windows, and each order starts with 32 cycles of settling after sel or swap moves.

The beat filter takes a new level after 3 equal synchronised samples and then ignores its input for 16 cycles, so jitter at a crossing can't give a second edge. Both beats go through the same filter, so its delay cancels in S.

## Steering

STEER first counts at the code it has. A count within 6 of 2,048 (0.3 %) goes straight to the beat stage, so a re-steer from LOCKED keeps its codes. Otherwise hcode goes to 256 and a binary search runs over all nine bits. Each trial sets one bit, counts, and clears the bit again if the helper is too fast (fewer than 2,048 counts). The search stops as soon as a count is within 6. If it runs through bit 0 without that, the code it ends on goes to the beat stage, except when it ends at 0 or 511. Only then is the target outside this band's reach, and the helper band moves one step (up from 511, down from 0) and the search starts again at 256. A search that finds nothing closer than 0.3 % inside the band therefore never leaves it. We changed this because a jump to another band from the count at mid code sent the helper between two characterised bands at 3.378 to 3.389 GHz and ended in err.

The beat stage moves hcode by one code a step. It steps up on too long (overflow, a missing beat, the helper below, or N_b above 1,146) and down on N_b below 867. Steering stops only inside 867 to 1,146, which is 4 % above 833 and 8 % below 1,250, because one N_b count carries the helper's jitter over a whole beat (2 to 3 % rms with the placeholder's 4 ps over 100 ns). A 4 % margin at the top let one start-up end at a true N_b of 1,266. Ending below 1,250 keeps CAL inside its time budget. After 96 steps we give err. Note that a single reading is only as good as the helper. The characterised tt set carries 41.6 ps over 100 ns, which spreads one reading by about 24 % rms at N_b = 1,000, and at 3.383 GHz a reading of 1,112 at a true N_b of about 4,500 ended STEER at 223 ppm. With the same bands and codes and 4.6 ps the twin steered 20 of 20 seeds into the window.

When the fine code reaches 0 or 511 and the beat is still outside, the neighbouring band (faster from 511, slower from 0) is searched the same way. This covers a band whose edge overlaps the window from the far side. For example at 4 GHz a band starting 1,500 ppm above the reference stops its search near code 8, because 1,500 ppm is within 0.3 %, and the fine code then walks to 0 at N_b = 667. The band below, which reaches 2,100 ppm, holds the window. A band move that would turn back, or run off either end, gives err without the lock flag, because then neither neighbour reaches the window.

For example, from a first offset of 190 ppm (N_b = 5,263) the frequency count reads within 6 of 2,048. The first beat measurement times out, the next ones read too long, and the helper moves up one code each time until it is inside.

## Calibration

For each trim k the engine gathers M windows and accumulates

E_k = ΣS − ΣN + M/8 = (8·ΣS − ΣN_b)/8.

When all eight are in, we take the mean of the eight E_k off each of them (helper pulling biases all eight alike, and true spacings sum to T) and compare with the equal band of half a trim LSB,

|E_k − mean| ≤ B.

Inside the band the code holds. Outside, a long spacing means stage k is slow and its delay must come down. The line's characterisation gives a higher trim code more delay (trim_sign = +1), so a long spacing lowers trim k. This direction is set once, by `TRIM_UP_IS_FASTER`.

The band B is measured at the start of every CAL. Trim 1 is set to 8, spacing 1 is measured with M_FINE windows, then trim 1 goes to 24 for a second measurement and back to its own code. One code moves its own spacing by 7/8 LSB (the loop takes 1/8 back from every stage), so half an LSB is 4/7 of the change a code, that is 1/28 of the change of E_1 over the 16 codes. We take 1/28 as 1/32 + 1/256, which makes B 1.6 % narrow. The two readings are taken from the accumulator before it saturates to the 12-bit store, because a pulled helper biases both of them alike. Binary passes divide B by M_FINE/M_BINARY. The band therefore follows the line's real LSB and the beat period at the start of CAL. A CAL that starts again after a missing beat or a loss measures the band again, and trim 1 still goes back to the code it had before the first start.

The trim width is one parameter (TRIM_BITS, 5 today), and mid-scale, the rails and the binary steps follow from it. The binary search starts at mid-scale and takes steps of codes/4, codes/8 and so on down to 4 codes at M_BINARY = 64 windows, so five bits give steps of 8 and 4 and six bits would give 16, 8 and 4. The model reads the width from the stage characterisation and refuses a set of another width. Smaller binary steps are left out, because at the measured helper noise the earlier steps of 2 and 1 codes were coin flips. Eight bang-bang passes of one code each at M_FINE = 128 windows follow. Their number is fixed, because a stage that already sits on its best code still moves in about half of the passes. A rule that waited for each stage to settle needed 9 to 11 passes at the budgeted noise in the Monte Carlo of the calibrated-loop review.

Each trim ends on the rounded mean of its codes after the last four passes. One accumulator per stage (TRIM_BITS + 2 bits) is loaded with 2 plus the code after pass five and adds the codes after passes six and seven. After pass eight the trim is written with (accumulator + code) / 4, and the 2 makes this division round to nearest. A stage dithering between two codes thus ends on the better of the two, whatever the last single reading said. For example, codes of 14, 15, 14 and 15 give (2 + 58)/4 = 15, and 14, 14, 15 and 14 give 14.

A stage that moved the same way in each of the last four passes is still travelling, and its mean is not its code (register `travelling`). A hold or a reversal in any of those passes clears it. CAL then does not give err. Such a stage keeps its last code while every other stage takes its mean, calibrated is set, and CAL is requested again, so that more bang-bang passes run under the lock flag as after a band-changing relock. A travelling stage ends on its best code or at a rail. A trim at 0 or 31 that is pushed further out holds, which does not count as a move, and sets trim_railed, which stays high until the next CAL starts. A part with a railed stage thus reports it and still calibrates the others. We first gave err for a travelling stage, but at the measured helper noise that ended 7 of 40 tt start-ups (doc/failures/model-cal-travelling-stage-err.md), and the rail already reports a stage that can never arrive.

After every pass all trims move together by one code at a time until their sum is within 124 to 132 (mean 16 ± ½), so they stay away from their rails. This mean hold leaves a trim that sits at a rail where it is, so that the next push finds it there. Neither the mean-error removal nor the mean hold changes with the new rules. The mean hold moves every trim alike, so it changes no spacing and no decision, and the average of the last four codes keeps the common level within a code of mid-scale.

A few steps take an extra cycle to keep long arithmetic out of one clock period. Each E_k joins the sum a cycle after it is stored. Every stage takes two cycles in S_CAL_DECIDE, the compare against the mean and band first and the move through the shared trim adder next. The sum of the eight trims is registered, so the mean hold waits a cycle before each of its decisions. None of this changes a decision, and a pass grows by 10 to 20 cycles.

A beat that goes missing during CAL means that the helper left its window or that the reference moved. STEER then starts again with its frequency count, which goes straight to the beat stage when the helper is still within 0.3 %, and CAL starts again after it.

## LOCKED and relock

The 64-sample monitor runs whenever the lock flag is set, which covers LOCKED and every state that LOCKED starts: TRACK, a re-steer and a requested CAL. A window fails with fewer than 56 lock samples, order other than 1,0 at its last sample, or vwin_hi or vwin_lo on 56 or more samples. vwin counts only when BAND accepted the band without a flag. A band that BAND kept although it was flagged would otherwise relock for ever on its own flag. A failed window is acted on at the next toggle of ref/64. A reference loss upsets lock within a few ns, but ref/64 then never toggles again, so the loss always reaches LOST first and the codes are kept. A relock clears locked, closes the gates and runs `pre`, HARMONIC and BAND with the trims and helper codes held. The band search then goes both ways, with `late` giving the way (late means the line is too slow, so a faster band), and turns around at either end. A held band that is too slow for a new reference pulls the line toward D = 2T, where ph8 reads early against the second reference edge. So order at 0,1 also asks for a faster band, whatever `late` says. Before this rule a loss at 3.2 GHz with a return at 4.8 GHz swapped between bands 2 and 3 until the tries ran out.

Every 4,096 cycles in LOCKED the helper is measured (TRACK). If N_b is outside 833 to 1,667, or the helper is below the reference, STEER runs again and locked stays high.

The trims hold the spacing at the temperature and supply of the CAL that set them; raise cal_req after either changes. The controller has no reading of either, so it recalibrates by itself only after a band change. The trims belong to the band they were calibrated in (register `cal_band`). A relock or return that ends in another band therefore requests CAL. A rising cal_req is latched in the same way, in any state, and the latch clears when the CAL starts. A CAL requested in LOCKED runs under the lock flag, so it skips the LSB measurement and the binary search and runs the eight bang-bang passes from the trims it holds. The equal band from the last complete CAL is used again. calibrated, locked and the gates stay up throughout, and no trim moves by more than one code at a time, apart from the final rounding to the mean. A binary step at M = 64 would move a trim that is already on its code by 8 codes about half the time, which is 2 ps under the lock flag. A stage still travelling after the eight passes does not give err here, because err would drop the lock. The CAL is requested again instead, and the trims go on one code a pass until they settle or rail.

The trims at the start of a requested CAL are kept (`trim_start`). A loss or a monitor relock during it puts them back, drops the CAL and requests it again, so the relock runs on calibrated codes and the CAL restarts once the lock flag is back.

In BAND a flagged band is kept only when no neighbour locks unflagged. We step toward the middle, and when that neighbour doesn't lock we go back and keep the flagged band. When the neighbour is flagged the other way, both are flagged, and we keep the one whose flagged count over the 64 samples is lower, since that vctrl is farther from its rail. The counts are taken over all 64 samples (7 bits), so that a band flagged on 63 samples wins against one flagged on all 64. On a tie the band reached second is kept. The comparators in the model carry no noise, so two bands well inside their flagged zones tie at 64, and then the return rule below matters.

A return after a loss uses the vwin counts of the last whole 64-sample window before it (`last_hi`, `last_lo`). They come from a counter of their own that runs whenever pd_en is high, through STEER, CAL and LOCKED as well as HARMONIC, and stops when a loss drops pd_en, so the counts hold. When the held band had 32 or more flagged samples, the band toward the middle is tried first. If it doesn't lock, the held band follows, as in BAND. The monitor's own counts would not do here, because CAL moves vctrl after BAND has judged the band, and a loss soon after CAL ends leaves no whole window in LOCKED. For example, at ff, 3.2 GHz, seed 9, BAND accepted band 2 unflagged with the trims at 16, CAL then left vctrl at 0.102 V under vwin's 0.110 V, and the reference was lost right after calibrated was set. Tried first, band 2 failed its lock check and band 3 locked a round later, 2.55 µs after the return. With the counts from the last CAL pass the return tries band 3 first and relocks in 1.67 µs (twin on the ff set of this round, model traces).

## Loss of reference

refdiv (ref/64) toggles about every 4 clk_cal cycles. When it has not moved for 12 cycles, we enter LOST from any state except the error state: `window` falls, `clr` rises, gate_en and pd_en drop, every code is held and lost goes high. In the last bench run the flag came 30.2 ns after the last reference edge.

Once refdiv has toggled without a gap for 48 cycles, lost falls and we take a frequency count with the held helper codes. Within 10 counts (0.5 %) of the count stored during the last STEER, we run `pre` and HARMONIC on the held band and trims (or on the band toward the middle first, as above) and go straight back to LOCKED if CAL had finished (1.34 µs in the last bench run at 4 GHz). Otherwise, or if that HARMONIC fails, the bands are searched both ways and BAND and STEER run with trims held. If CAL had not finished, a complete CAL follows before LOCKED. A relock that ends in another band requests CAL as described above.

## Model runs of these rules

The model bench ran the twin of the merge commit 1e15d7c on characterised parameters of the same round (`cd benches && python3 model.py --corner C --params FOLDER`, with FOLDER the params folder of a model bench run at that corner, ff with the stage characteriser of 1e15d7c). These are model figures over all 40 start-ups at each corner.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| calibrated start-ups (of 40) | 40 | 40 | 40 |
| start-ups with a railed trim | 1 | 0 | 19 |
| spacing_error_ps | 1.072 | 1.199 | 1.752 |
| cal_time_ms (3.2 GHz) | 3.324 | 3.643 | 3.539 |
| refloss_flag_ns | 37.77 | 37.48 | 37.76 |
| relock_us | 1.676 | 1.676 | 1.674 |
| relocks that requested CAL | 7 | 3 | 11 |
| relock_spacing_error_ps | 1.15 | 1.143 | no value |

At ff two 3.2 GHz relocks (seeds 1 and 3) requested CAL that had not ended within the bench's 1.6 million cycles, because a stage kept travelling toward a rail that the short ff trim reaches, so relock_spacing_error_ps has no value there. Seed 9 at 3.2 GHz, which needed 2.55 µs before, relocks in under 1.68 µs. With the plan's err for a travelling stage the same tt parameters calibrated 33 of 40 start-ups.

## Ports

| Port | Dir | Width | Function |
| --- | --- | --- | --- |
| clk_cal | in | 1 | helper / 8 |
| rst_n | in | 1 | reset, active low, asserted at once and released on clk_cal through two flops |
| beat_a, beat_b | in | 1 each | retimed sampler outputs, asynchronous |
| count | in | 12 | reference counter, read 4 cycles after `window` falls |
| ovf | in | 1 | sticky counter overflow |
| lock, late | in | 1 each | lock detector, asynchronous |
| order | in | 2 | stage 3 and 5 levels at ph8's rise, 1,0 at D = T |
| vwin_hi, vwin_lo | in | 1 each | vctrl in the outer 15 % of its range |
| refdiv | in | 1 | ref/64, asynchronous |
| cal_req | in | 1 | rising edge, latched, starts a CAL in LOCKED |
| band | out | 2 | line band, 0 fastest |
| trim | out | 8 × TRIM_BITS | trim k in trim[5k−1:5k−5] at five bits, a higher code adds delay |
| hband, hcode | out | 4, 9 | helper band and fine code, higher is faster |
| sel, swap | out | 3, 1 | phase mux, sel = k − 1 for trim k |
| window, clr | out | 1 each | counter gate enable and clear |
| pre, pd_en, gate_en | out | 1 each | vctrl preset, phase detector enable, lane gates |
| locked, calibrated, lost, err | out | 1 each | status |
| trim_railed | out | 1 | a trim was pushed against its rail in this CAL |

Every asynchronous input, including lock, late, order, vwin and cal_req, passes through a two-flop synchroniser. count and ovf are not synchronised, because they are read only after the counter has stood still for 4 cycles.

## Parameters

| Parameter | Default | Meaning |
| --- | --- | --- |
| TRIM_BITS | 5 | trim width, which sets mid-scale, the rails and the binary steps (TRIM_BITS − 3 of them) |
| M_BINARY | 64 | windows per spacing in the binary-search passes |
| M_FINE | 128 | windows per spacing in the bang-bang passes |
| BANG_PASSES | 8 | bang-bang passes, the last four averaged |
| POWERUP_CYCLES | 65,536 | clk_cal cycles from reset release before STEER may start |
| NB_MIN, NB_MAX | 833, 1,667 | beat window in LOCKED (600 to 1,200 ppm) |
| NB_STEER | 1,250 | longest beat STEER leaves with |
| FREQ_NOMINAL | 2,048 | frequency count with the helper on the reference |
| FREQ_TOLERANCE | 6 | counts for "within 0.3 %" |
| RETURN_TOLERANCE | 10 | counts for "within 0.5 %" after a loss |
| FINE_LIMIT | 96 | one-code steering steps before err |
| BEAT_TIMEOUT | 512 | clk_cal cycles before a beat counts as missing |
| LOSS_CYCLES | 12 | refdiv idle cycles that flag a loss |
| PRE_CYCLES, SETTLE_CYCLES | 32, 256 | `pre` time and loop settling before a lock check |
| LOCK_THRESHOLD | 56 | lock samples of 64 for a good lock |
| HARMONIC_TRIES | 12 | band tries in HARMONIC and BAND before err |
| TRACK_PERIOD | 4,096 | cycles between helper checks in LOCKED |

M_BINARY and M_FINE must be powers of two.

## Sequencer states

| State | Architecture state | Notes |
| --- | --- | --- |
| S_PRE | RESET, HARMONIC | the reset state, and every retry |
| S_SETTLE | HARMONIC | pd_en on |
| S_CHECK | HARMONIC, BAND | 64 samples, then band decision |
| S_WAIT | STEER | power-up wait, after reset only |
| S_STEER_FREQ | STEER | frequency count and binary search over hcode |
| S_STEER_BEAT | STEER | N_b and sign, one code a step |
| S_CAL_SET | CAL | trim 1 to 8 or 24 for the LSB measurement, or back to its own code |
| S_CAL_MEASURE | CAL | two engine runs (swap 0 and 1) per spacing |
| S_CAL_DECIDE | CAL | one stage every two cycles |
| S_CAL_MEAN | CAL | mean trim back to 16 |
| S_CAL_NEXT | CAL | pass bookkeeping, the accumulators, the final mean, end or err |
| S_LOCKED, S_TRACK | LOCKED | requested CAL, helper check every 4,096 cycles |
| S_LOST, S_RETURN | LOST | wait for the reference, then the frequency count |
| S_ERROR | | err high, locked low, gates shut |

## Registers

| Register | Bits | Holds |
| --- | --- | --- |
| trim_code[8] | TRIM_BITS each | stage trims, reset to mid-scale |
| band_r, hband_r, hcode_r | 2, 4, 9 | line band, helper band and code |
| acc_error | 15 | E_k being gathered, signed |
| acc_operand | 15 | next count or −N, registered a cycle ahead of the add |
| error_store[8] | 12 each | E_k of the pass, saturated, rotated past the decision |
| error_sum | 15 | sum of the eight E_k |
| lsb_low, lsb_change | 15, 16 | E_1 at trim 8, and its change up to trim 24 |
| trim_held | TRIM_BITS | trim 1's own code during the LSB measurement |
| band_limit | 11 | equal band B for the pass |
| trim_sum | TRIM_BITS + 3 | sum of the eight trims, one cycle late |
| trim_total[8] | TRIM_BITS + 2 each | codes of the last four bang-bang passes, plus 2 |
| travelling | 8 | stages that moved the same way in every one of the last four passes so far |
| trim_start[8] | TRIM_BITS each | trims at the start of a requested CAL |
| recal, cal_band | 1, 2 | a requested CAL is running, and the band of the last finished CAL |
| railed | 8 | stages pushed against their rail and kept out of the mean (trim_railed is their OR) |
| step, searching | 9, 1 | trial bit of the hcode search, and whether it has started |
| last_move[8] | 2 each | previous move of each stage (none, faster, slower) |
| freq_stored | 12 | last STEER frequency count, for the return after a loss |
| lock_count, hi_count, lo_count | 6 each | 64-sample monitor, cleared every 64 samples |
| last_hi, last_lo | 7 each | hi and lo counts of the last whole window, held through a loss |
| previous_band, previous_level | 2, 7 | the flagged band BAND left, and its count |
| powerup | 16 | clk_cal cycles since reset release, saturating |
| monitor_failed | 1 | a failed window waiting for the next ref/64 toggle |
| vwin_ignored | 1 | the band was kept flagged |
| cal_pending | 1 | latched cal_req, or a relock into another band |

## Verification

The cocotb bench in tb/ closes the RTL around the phase-domain plant (model/plant.py), one plant step per clk_cal cycle. tb/brume_tb.sv packs the ports into two buses so that each cycle costs one read and one write, and it makes clk_cal itself, since cocotb's clock costs Icarus about as much as brume_ctrl. Every case has a fixed seed and a cycle bound and starts at 4 GHz unless it says otherwise. `python3 benches/logic.py` runs every case and the reset test and prints `failures`, `cases` (the smaller of the two simulators' counts), `reset_unknown_outputs` and `cpu_s`. `python3 tb/run.py --simulator verilator CASE ...` runs single cases.

The twin (model/controller.py) runs beside the RTL in every case. It is a register-by-register copy of brume_ctrl in Python, including the synchronisers and beat filters, and the model bench runs the same code. Each cycle the bench gives it the inputs it drives into the RTL and compares every output and the sequencer state after the edge. Any difference fails the case on that cycle. The whole start-ups then run the twin a second time on its own, on a fresh plant with the same seed through model.loop with its batched waits, and compare its log of decisions (state, band, helper codes, trims and status on every change) with the RTL's.

Most cycles are spent waiting for a beat edge or a count, which are the waits that model.loop runs in numba. model.loop also runs the windows of a spacing measurement in numba (run_windows), including those of a CAL requested under the lock flag and the LOCKED monitor's counters, and hands the twin's registers back before any edge that ends the measurement, times out, misses the reference or would fail a monitor sample; tests/test_loop_windows.py compares it with cycle-by-cycle runs. There the bench does the same: it runs the plant and the twin's front end ahead for up to 1,024 cycles, writes the inputs into a feed in brume_tb, and lets the simulator play them to the RTL one a cycle without Python. The twin's outputs hold through such a wait, so brume_tb flags any change of the RTL's outputs or state before the last word, and the full comparison runs again at the edge after it. A stop condition that reads the plant, rather than the outputs, runs cycle by cycle (`batch=False`). On every case the fed bench printed the same 105 log lines as the cycle-by-cycle bench it replaced (cycle counts, trims, spacing errors, helper offsets, loss and relock times), so the waits change the cost and nothing else.

Two parameter sets are used. The placeholder (tests/cases/model_params_placeholder.json) is written from the plan's budgets. The characterised tt set (tests/cases/model_params_tt.json) is written by tests/cases/generate_model_params.py, which runs the stage, helper and pump characterisers at tt and packs their three files. It must be regenerated whenever the circuits change. A missing set fails the bench.

Three builds share the cases. Only the first carries the product M and the product power-up wait. The spacing cases run at M = 16 and 64, which is enough to dither the clk_cal-grid quantisation of S even with the plant's noise off, and the other cases only need a calibration to reach the state they look at, so these two builds wait 1,024 cycles after reset. Each case runs on one simulator, to keep the bench inside its CPU budget, and both simulators run cases of every kind.

| Build | M_BINARY, M_FINE, POWERUP_CYCLES | Icarus | Verilator |
| --- | --- | --- | --- |
| product | 64, 128, 65,536 | start-up on the placeholder | start-up on the tt set, two power-up cases |
| spacing | 16, 64, 1,024 | | dr2, dr4, dr5, pulling, noisy helper |
| short | 4, 16, 1,024 | 19 cases | 15 cases |

| Case | Shows |
| --- | --- |
| startup_calibrates_at_product_m | reset to locked and calibrated on the placeholder with noise and mismatch on, helper in its window, far-tap spacing error ≤ 1.5 ps, and the twin alone makes the same decisions |
| startup_calibrates_on_characterised_tt | the same on the characterised tt set |
| r4_10_steer_waits_after_power_up | HARMONIC and BAND end within 1/8 of the wait, and STEER starts 65,536 to 65,544 cycles after reset release (R4-10) |
| r4_10_return_during_the_wait_steers_at_once | a loss and return during the wait: STEER starts without waiting, well before 2^16 cycles (R4-10) |
| r3_8_steer_at_3g383_on_characterised_helper | at 3.383 GHz on the characterised helper, STEER ends with the helper 800 to 1,200 ppm above (R3-8) |
| r3_8_steer_at_3g383_with_helper_jitter_at_its_limit | the same bands and codes with the helper's accumulated jitter at 4.6 ps over 100 ns: STEER ends 800 to 1,200 ppm above (R3-8) |
| r3_19_window_entered_from_the_far_side | band 8 starts 1,500 ppm above 4 GHz and band 7 reaches 2,100 ppm: the fine code rails at 0 in band 8 and STEER ends in band 7 inside the window (R3-19) |
| dr7_steer_from_{0,1,105,190,220}ppm | STEER from these first offsets ends 800 to 1,200 ppm above (DR-7) |
| dr10_steer_from_{plus,minus}_{2p5,0p6}_percent_sync_delay | STEER from ±2.5 % and ±0.6 % with every beat edge delayed by a random 0 or 1 cycle (DR-10) |
| unreachable_helper_gives_err_without_lock | a helper held 5,000 ppm below the reference ends in err, and locked never rises |
| dr2_spacing_between_codes_holds_and_cal_ends | stage 3 half a LSB slow: CAL ends and phase 3 is within 1 LSB (DR-2) |
| dr4_slow_stage_moves_only_its_own_trim | stage 4 1.5 ps slow: trim 4 comes down by more than 1 code, and no other trim moves by more than 1 (DR-4) |
| dr5_sampler_skew_leaves_codes | 2 ps on sampler A's path: no trim moves by more than 1 (DR-5) |
| pulling_biases_all_spacings_alike | 300 ppm of pulling: no trim moves by more than 1 |
| r4_17_noisy_helper_trims_end_on_the_mean_of_four_passes | twice the placeholder's helper jitter: two binary and eight bang-bang passes, every trim ends on the rounded mean of its last four codes, at least one of them away from its last code, and the spacing error is ≤ 1.5 ps (R4-5, R4-17) |
| railed_trim_holds_and_reports | stage 5 6 ps slow: trim 5 ends at 0, trim_railed is set and CAL ends calibrated (R3-20) |
| cal_request_reruns_calibration | cal_req in LOCKED runs bang-bang passes with locked, calibrated and gate_en held, no LSB measurement and no trim moving more than 2 codes at once, and ends in LOCKED |
| r3_10_cal_request_in_track_is_latched | cal_req during TRACK starts the same requested CAL after it (R3-10) |
| r3_10_monitor_in_{track,resteer,requested_cal} | lock held low in TRACK, in a re-steer and in a requested CAL clears locked and gate_en, and the line relocks (R3-10) |
| locked_relocks_when_lock_drops, locked_relocks_when_order_reads_harmonic | lock low, or order at 0,1, in LOCKED: relock on the same band and trims |
| locked_moves_band_when_vwin_flags | the reference moved to 3.75 GHz in LOCKED: relock in another band and the helper re-steered |
| r3_21_flagged_band_kept_is_not_watched | vwin_hi high from reset: band 0 is kept flagged, and the lock flag stays set for 20,000 cycles after CAL (R3-21) |
| r3_21_short_vwin_flag_keeps_lock | vwin_lo high for 40 cycles in LOCKED leaves the lock flag set |
| r3_21_reference_loss_in_locked_keeps_codes | the reference and lock drop together in LOCKED: LOST, never `pre`, codes held, then relock on them (R3-21) |
| loss_during_cal_then_full_cal | loss in CAL flagged within 64 ns, codes held, then STEER and a complete CAL |
| loss_at_same_frequency_relocks_on_held_codes | loss in LOCKED, same-frequency return relocks within 2 µs on the held band and trims |
| loss_returning_at_another_frequency_relocks | loss at 4 GHz, return at 3.6 GHz: relock in another band with the helper back in its window (DR-8) |
| dr8_loss_at_3g2_returning_at_4g8_relocks | calibrated at 3.2 GHz, loss, return at 4.8 GHz: relock in a faster band with the trims held and the helper back in its window (DR-8) |
| r4_12_relock_in_another_band_recalibrates_under_the_lock_flag | the reference moves to 3.75 GHz in LOCKED: the relock into band 1 keeps the trims and calibrated, then requests CAL, which runs as in cal_request_reruns_calibration and leaves cal_band at the new band (R4-12) |
| r4_18_loss_during_requested_cal_restores_its_trims | stage 3 made 1.5 ps slow and CAL requested: a loss once a trim has moved puts back the trims of its start, the relock keeps them and calibrated, the CAL is requested again and then lowers trim 3 (R4-18) |
| r4_13_flagged_band_kept_when_its_neighbour_cannot_lock | 4.8 GHz with vwin_lo forced in bands 0 and 1: band 2 can't lock, so band 1 is kept flagged and the start-up calibrates (R4-13) |
| r4_13_both_neighbours_flagged_keeps_fewer_flagged_samples | band 0 flagged low on 63 of 64 samples, band 1 high on 64: band 0 is kept (R4-13) |
| r4_13_return_tries_the_band_toward_the_middle | band 0 kept flagged low at start-up and still flagged at the loss: the return tries band 1 first, relocks there within 2 µs and requests CAL (R4-13) |

In the DR-4, DR-5 and pulling cases a move is counted from a baseline run of the same plant with nothing added, after the median move of all eight trims is taken off. Holding the mean trim at 16 leaves the common level free by one code, and a common move changes no spacing.

The last run (`python3 benches/logic.py` on commit d453e45, sharing two cores with the flow and a model run) printed `failures = 0`, `listed_misses = 0`, `cases = 20`, `reset_unknown_outputs = 0` and `cpu_s = 565.7`. The run before the new rules printed `cases = 17` and `cpu_s = 298.2`. Most of the growth comes from the eight fixed bang-bang passes and the two power-up cases, and the cases that force vwin by band run cycle by cycle. The twin agreed with the RTL on every cycle of every case.

| Simulator | Cases | Failing | Listed misses | Time |
| --- | --- | --- | --- | --- |
| Icarus 13 | 20 | 0 | 0 | 278 s |
| Verilator 5.046 | 23 | 0 | 0 | 327 s, with three C++ builds |

On the earlier tt set, STEER at 3.383 GHz let go at 223 ppm, because that helper's accumulated jitter (41.6 ps over 100 ns) made a single beat reading mostly noise, and the start-up calibrated but left 3.09 ps. With the present set (11.9 ps over 100 ns at tt) both pass. The case with the same bands at 4.6 ps stays in.

Each build's process also spends about 5 CPU-seconds compiling the fed wait in numba, which is not cached for the reason model.loop gives.

Outside the bench, the twin on the present tt set (seed 1, the model bench's band sweep) reached CAL from reset at every 10 MHz from 3.2 to 4.8 GHz, 161 points in 16 CPU-seconds. In an earlier run with the product constants 10 of 10 twin start-ups at 4 GHz calibrated on the tt set, against 5 of 10 with M = 16 and six passes, and 10 of 10 on the placeholder either way.

The planted fault tests/faults/logic-beat-phases-swapped.patch maps the beat filters to the wrong phases. With it applied to a scratch copy of commit d453e45, `python3 benches/logic.py` printed `failures = 39` of the 43 cases and `cpu_s = 197.1`, every failure on a twin mismatch. The four that passed stop before the first beat is read: unreachable_helper_gives_err_without_lock, r4_13_both_neighbours_flagged_keeps_fewer_flagged_samples and the two power-up cases.

The reset test (tb/test_reset.py) drives brume_ctrl alone in Icarus with every input left undriven, holds rst_n low and then clocks it, and fails on any output bit that is x or z or any output away from its reset value. The runner reads cocotb's results and fails the bench on any failed test, so a wrong reset value can't pass on the report alone. A scratch copy with `pre` reset to 0 failed it.

## Timing and layout

`tclsh flow/flow.tcl` takes brume_ctrl through the stock ORFS flow on ASAP7 into build/flow (or $SIGNOFF_DIR), then times the routed layout in OpenSTA at the slow and fast corners with a 5 % derate, early and late, and counts the routing DRC and antenna violations. BRUME_CORES caps the flow's threads, which default to every core. clk_cal is constrained at 800 MHz (1,250 ps) with 20 ps of uncertainty, well above the 400 to 600 MHz it runs at. Every input and output has 20 % of the period as its outside budget, and flow/constraint.sdc gives the reason for each group.

Synthesis maps to the slow corner, and the flow repairs at both corners with a hold margin of 20 ps and a setup margin of 50 ps. The core is 40 % utilised at a placement density of 0.6.

| Figure | Last flow run | Run before the CAL, power-up and relock rules |
| --- | --- | --- |
| setup_slack_ps, worst of slow and fast | 106.2 | 69.9 |
| hold_slack_ps, worst of slow and fast | 17.7 | 18.0 |
| drc_violations (routing and antenna) | 0 | 0 |
| cells after synthesis | 4,198 | 3,243 |
| flip-flops | 646 | 498 |

The last run is `BRUME_CORES=1 tclsh flow/flow.tcl` on the RTL of commit 1607d06 (the same RTL as the commit that records it), alone on one core of a shared machine. It took 2,285 CPU-seconds and about 46 minutes. The rules added 148 flip-flops: the per-stage accumulators of the last four passes (56), the trims held at the start of a requested CAL (40), the power-up counter (16), the vwin window counter with its latched counts (32), and the flags and band of the requested CAL (4).

The worst setup slack is at the slow corner (+106.2 ps, against +483.6 ps at the fast corner) and the worst hold slack at the fast corner (+17.7 ps, against +58.8 ps at the slow one), on register-to-register paths that the flow padded toward its 20 ps margin. The script prints no path, and we did not trace which path sets the setup slack in this run. In the run before it, the worst setup path ran from the sum of the eight errors through the mean and the three-way compare into move_decided.

The run before the new rules (`tclsh flow/flow.tcl` alone, BRUME_CORES=2, on a shared machine) took 1,393 CPU-seconds and 19 minutes, against 1,652 CPU-seconds for the stock settings run the same way just before, and it printed the same four figures to the last digit. The script stops at the final report instead of the stock target, so no GDS is merged, and config.mk turns off the stage metrics and the IR drop analysis, which no figure reads. The detailed router takes the access points that global routing found (`-no_pin_access`) instead of searching again, which saved about 150 CPU-seconds and left every iteration's violation count as before.

Detailed routing was about 1,000 of those 1,393 CPU-seconds. Its first two iterations cost about 6.5 CPU-minutes each, and a lower placement density did not make them cheaper: at 0.45 the first left 718 violations instead of 960 but took 7.2 CPU-minutes instead of 6.6, and the second took as long again. Global routing takes about 160, most of it in its own access-point search, and each of the other twelve OpenROAD steps spends about 6 CPU-seconds reading both corners' Liberty files. The flow therefore stays well above 10 CPU-minutes until the design itself is smaller.

## Limits of this version

These parts of the behaviour are not built, or are built in a simpler form:

- Where two flagged neighbours compete in BAND, "farthest from its rail" is judged by the number of flagged samples out of 64, since vwin gives only flags. Two bands flagged on every sample tie, and the band reached second is kept.
- A CAL requested in LOCKED reuses the equal band of the last complete CAL, because the LSB measurement would jump trim 1 by 8 codes under the lock flag. After a relock into another band the band's LSB and N_b can differ from those it was measured at.
- A railed stage's error leaves the mean as a zero, not as one of seven, so the other stages see 1/8 of their own mean error and of the pulling bias. That is about 0.04 ps for a 2 ps residue.
- On the characterised tt set of the first-cut circuits (trim step 0.10 ps at the 4 GHz band), 8 of the 10 twin start-ups at 4 GHz above ended with a railed trim and a worst spacing error up to 1.25 ps. The line's trim range, not the rule, sets that.
- The design is almost three times the 1,500-cell aim (see Timing and layout). It holds 646 flip-flops, and most of them drive an inverter straight from their output because the kit's flip-flops have only an inverted output, so the stored state alone takes about half of the aim. The largest parts are the eight stored errors (96 flip-flops) with their mean and compare, the trims with their shared adder and mean hold, the accumulators of the measurement engine, and the monitors and counters of each state. A cut to 1,500 needs less stored state, not a tidier mapping.
