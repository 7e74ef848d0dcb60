// Start-up and phase-spacing calibration controller of the BRUME line.
// From reset it closes the DLL from minimum delay, checks for lock at D = T in
// a band whose vctrl sits inside vwin, and steers the helper 800 to 1,200 ppm
// above the reference, first by a binary search on the frequency count and
// then by the beat period. It then trims each stage until every far-tap
// spacing is one eighth of the beat period, and watches lock, order, vwin and
// the reference for as long as the lock flag is set.

module brume_ctrl #(
    parameter int TRIM_BITS      = 5,
    parameter int M_BINARY       = 64,
    parameter int M_FINE         = 128,
    parameter int BANG_PASSES    = 8,
    parameter int POWERUP_CYCLES = 65536,
    parameter int NB_MIN         = 833,
    parameter int NB_MAX         = 1667,
    parameter int NB_STEER       = 1250,
    parameter int FREQ_NOMINAL   = 2048,
    parameter int FREQ_TOLERANCE = 6,
    parameter int RETURN_TOLERANCE = 10,
    parameter int FINE_LIMIT     = 96,
    parameter int BEAT_TIMEOUT   = 512,
    parameter int LOSS_CYCLES    = 12,
    parameter int PRE_CYCLES     = 32,
    parameter int SETTLE_CYCLES  = 256,
    parameter int LOCK_THRESHOLD = 56,
    parameter int HARMONIC_TRIES = 12,
    parameter int TRACK_PERIOD   = 4096
) (
    input  logic        clk_cal,
    input  logic        rst_n,
    input  logic        beat_a,
    input  logic        beat_b,
    input  logic [11:0] count,
    input  logic        ovf,
    input  logic        lock,
    input  logic        late,
    input  logic [1:0]  order,
    input  logic        vwin_hi,
    input  logic        vwin_lo,
    input  logic        refdiv,
    input  logic        cal_req,
    output logic [1:0]  band,
    output logic [8*TRIM_BITS-1:0] trim,
    output logic [3:0]  hband,
    output logic [8:0]  hcode,
    output logic [2:0]  sel,
    output logic        swap,
    output logic        window,
    output logic        clr,
    output logic        pre,
    output logic        pd_en,
    output logic        gate_en,
    output logic        locked,
    output logic        calibrated,
    output logic        lost,
    output logic        err,
    output logic        trim_railed
);

    // A higher trim code lengthens its stage's delay, as the line's
    // characterisation gives it (trim_sign +1). A higher hcode or hband gives
    // a faster helper.
    localparam logic TRIM_UP_IS_FASTER  = 1'b0;
    localparam logic HBAND_UP_IS_FASTER = 1'b1;

    localparam int FREQ_CYCLES = 256;
    localparam int READ_DELAY  = 4;
    localparam int BEAT_SETTLE = 32;
    localparam int SAMPLES     = 64;
    localparam int FLAG_LEVEL  = 32;
    localparam int STEER_MIN    = NB_MIN + NB_MIN / 24;
    localparam int STEER_MAX    = NB_STEER - NB_STEER / 12;
    localparam int M_FINE_LOG   = $clog2(M_FINE);
    localparam int M_BINARY_LOG = $clog2(M_BINARY);
    localparam int LSB_STEP     = 8;

    // Trim codes, and the binary search from mid-scale in steps of codes/4,
    // codes/8 and so on down to 4 codes.
    localparam int TRIM_CODES    = 1 << TRIM_BITS;
    localparam int TRIM_MID      = TRIM_CODES / 2;
    localparam int TRIM_MAX      = TRIM_CODES - 1;
    localparam int BINARY_PASSES = TRIM_BITS - 3;
    localparam int FIRST_STEP    = TRIM_CODES / 4;
    localparam int SUM_BITS      = TRIM_BITS + 3;
    localparam int TOTAL_BITS    = TRIM_BITS + 2;
    localparam int FIRST_MEAN    = BANG_PASSES - 4;
    localparam int POWERUP_BITS  = $clog2(POWERUP_CYCLES);

    // Reset asserts at once and is released on clk_cal, so every flop leaves
    // reset in the same cycle.
    logic reset_n;

    brume_reset_sync sync_reset (.clk(clk_cal), .rst_n, .q(reset_n));

    // input synchronisers
    logic beat_a_s, beat_b_s, refdiv_s, lock_s, late_s, hi_s, lo_s, cal_req_s;
    logic [1:0] order_s;

    brume_sync sync_beat_a (.clk(clk_cal), .rst_n(reset_n), .d(beat_a),   .q(beat_a_s));
    brume_sync sync_beat_b (.clk(clk_cal), .rst_n(reset_n), .d(beat_b),   .q(beat_b_s));
    brume_sync sync_refdiv (.clk(clk_cal), .rst_n(reset_n), .d(refdiv),   .q(refdiv_s));
    brume_sync sync_lock   (.clk(clk_cal), .rst_n(reset_n), .d(lock),     .q(lock_s));
    brume_sync sync_late   (.clk(clk_cal), .rst_n(reset_n), .d(late),     .q(late_s));
    brume_sync sync_order1 (.clk(clk_cal), .rst_n(reset_n), .d(order[1]), .q(order_s[1]));
    brume_sync sync_order0 (.clk(clk_cal), .rst_n(reset_n), .d(order[0]), .q(order_s[0]));
    brume_sync sync_hi     (.clk(clk_cal), .rst_n(reset_n), .d(vwin_hi),  .q(hi_s));
    brume_sync sync_lo     (.clk(clk_cal), .rst_n(reset_n), .d(vwin_lo),  .q(lo_s));
    brume_sync sync_cal    (.clk(clk_cal), .rst_n(reset_n), .d(cal_req),  .q(cal_req_s));

    // beat filters
    logic rise_a, rise_b;

    brume_debounce filter_a (.clk(clk_cal), .rst_n(reset_n), .d(beat_a_s), .rise(rise_a));
    brume_debounce filter_b (.clk(clk_cal), .rst_n(reset_n), .d(beat_b_s), .rise(rise_b));

    // Phase k rides on sampler B unless swap exchanges the paths.
    logic rise_k, rise_k1;
    assign rise_k  = swap ? rise_a : rise_b;
    assign rise_k1 = swap ? rise_b : rise_a;

    // reference monitor
    logic       refdiv_last;
    logic [3:0] idle;
    logic       ref_missing, ref_toggle;

    always_ff @(posedge clk_cal or negedge reset_n)
        if (!reset_n) begin
            refdiv_last <= 1'b0;
            idle        <= '0;
        end else begin
            refdiv_last <= refdiv_s;
            if (refdiv_s != refdiv_last) idle <= '0;
            else if (idle != 4'hf)       idle <= idle + 4'd1;
        end

    assign ref_missing = idle >= 4'(LOSS_CYCLES);
    assign ref_toggle  = refdiv_s != refdiv_last;

    // sequencer registers

    typedef enum logic [3:0] {
        S_PRE, S_SETTLE, S_CHECK, S_STEER_FREQ, S_STEER_BEAT, S_CAL_SET, S_CAL_MEASURE,
        S_CAL_DECIDE, S_CAL_MEAN, S_CAL_NEXT, S_LOCKED, S_TRACK, S_LOST,
        S_RETURN, S_ERROR, S_WAIT
    } state_t;

    (* fsm_encoding = "none" *) state_t state;
    logic   issued;

    // codes
    logic [TRIM_BITS-1:0] trim_code [8];
    logic [1:0] band_r;
    logic [3:0] hband_r;
    logic [8:0] hcode_r;

    // harmonic and band search
    logic [11:0] wait_count;
    logic [5:0]  lock_count, hi_count, lo_count;
    logic [5:0]  sample;
    logic [3:0]  tries;
    logic [1:0]  previous_band;
    logic [6:0]  previous_level;
    logic        previous_valid, accept_band, search_both, need_steer;
    logic        vwin_ignored, monitor_failed;
    logic [6:0]  last_hi, last_lo;
    logic [POWERUP_BITS-1:0] powerup;
    logic        powered;

    // steering
    logic [8:0]  step;
    logic        searching, hband_moved, hband_faster;
    logic [6:0]  fine_steps;
    logic [11:0] freq_stored;
    logic        freq_valid;

    // calibration
    logic [2:0]  spacing;
    logic        second_half, bang;
    logic [2:0]  pass, rounds;
    logic [1:0]  mean_move;
    logic signed [11:0] error_store [8];
    logic signed [14:0] error_sum;
    logic [7:0]  travelling;
    logic [1:0]  last_move [8];
    logic [TOTAL_BITS-1:0] trim_total [8];
    logic [TRIM_BITS-1:0]  trim_start [8];
    logic        recal;
    logic [1:0]  cal_band;
    logic [1:0]  move_decided;
    logic        decide_apply;
    logic [10:0] band_limit;
    logic [1:0]  lsb_stage;
    logic [TRIM_BITS-1:0] trim_held;
    logic signed [14:0] lsb_low;
    logic signed [15:0] lsb_change;
    logic        fine_windows;

    // The LSB measurement takes as many windows as a bang-bang pass.
    assign fine_windows = bang || lsb_stage != 2'd0;

    logic        locked_r, calibrated_r, lost_r, err_r, gate_r, pd_r, pre_r;
    logic [7:0]  railed;
    logic        cal_req_last, cal_pending;

    // ------------------------------------------------------------------
    // Measurement engine

    typedef enum logic [1:0] {OP_FREQ, OP_BEAT, OP_SPACING} op_t;
    typedef enum logic [2:0] {
        E_IDLE, E_SETTLE, E_FREQ, E_ARM, E_BEAT, E_GAP, E_READ, E_NEXT
    } engine_t;

    (* fsm_encoding = "none" *) engine_t     engine;
    op_t         op;
    logic        meas_start, meas_abort, meas_done;
    logic [6:0]  windows_wanted, windows_done;
    logic [9:0]  timer;
    logic [2:0]  hold;
    logic [9:0]  lag;
    logic        lag_seen, timed_out, beat_above;
    logic [11:0] result_count;
    logic        result_ovf;
    logic signed [14:0] acc_error;
    logic        clear_error;

    logic        timeout_hit;
    logic [14:0] acc_operand;

    assign timeout_hit = timer >= 10'(BEAT_TIMEOUT);

    always_ff @(posedge clk_cal or negedge reset_n)
        if (!reset_n) begin
            engine       <= E_IDLE;
            window       <= 1'b0;
            clr          <= 1'b1;
            meas_done    <= 1'b0;
            timer        <= '0;
            hold         <= '0;
            lag          <= '0;
            lag_seen     <= 1'b0;
            timed_out    <= 1'b0;
            beat_above   <= 1'b0;
            windows_done <= '0;
            result_count <= '0;
            result_ovf   <= 1'b0;
            acc_error    <= '0;
            acc_operand  <= '0;
        end else begin
            meas_done <= 1'b0;
            if (timer != 10'h3ff) timer <= timer + 10'd1;

            // S comes in on the read and N goes out on the next beat, through
            // one adder. The operand is registered a cycle ahead, so ~timer
            // then holds N - 1 and the add needs no carry in.
            if (engine == E_READ && hold != 3'(READ_DELAY))
                acc_operand <= {3'b0, ovf ? 12'hfff : count};
            else
                acc_operand <= ~{5'b0, timer};

            // A beat holds one reference cycle less than 8 N clk_cal cycles,
            // so each window owes 1/8 count, M/8 in all.
            if (clear_error) acc_error <= fine_windows ? 15'(M_FINE / 8) : 15'(M_BINARY / 8);

            if (meas_abort) begin
                engine <= E_IDLE;
                window <= 1'b0;
                clr    <= 1'b1;
            end else begin
                case (engine)
                    E_IDLE:
                        if (meas_start) begin
                            engine       <= E_SETTLE;
                            clr          <= 1'b0;
                            timer        <= '0;
                            timed_out    <= 1'b0;
                            lag_seen     <= 1'b0;
                            windows_done <= '0;
                        end

                    // mux and samplers settle after sel or swap moved
                    E_SETTLE:
                        if (op == OP_FREQ) begin
                            engine <= E_FREQ;
                            window <= 1'b1;
                            timer  <= '0;
                        end else if (timer >= 10'(BEAT_SETTLE)) begin
                            engine <= E_ARM;
                            timer  <= '0;
                        end

                    E_FREQ:
                        if (timer == 10'(FREQ_CYCLES - 1)) begin
                            engine <= E_READ;
                            window <= 1'b0;
                            hold   <= '0;
                        end

                    E_ARM:
                        if (rise_k) begin
                            engine <= E_GAP;
                            if (op == OP_BEAT) engine <= E_BEAT;
                            window <= 1'b1;
                            timer  <= '0;
                        end else if (timeout_hit) begin
                            engine    <= E_READ;
                            timed_out <= 1'b1;
                            hold      <= '0;
                        end

                    // one beat period, and which phase came first
                    E_BEAT: begin
                        if (rise_k1 && !lag_seen) begin
                            lag      <= timer;
                            lag_seen <= 1'b1;
                        end
                        if (rise_k || timeout_hit) begin
                            engine     <= E_READ;
                            window     <= 1'b0;
                            timed_out  <= !rise_k;
                            beat_above <= lag_seen && lag < {1'b0, timer[9:1]};
                            hold       <= '0;
                        end
                    end

                    // spacing window, from phase k's beat to phase k-1's
                    E_GAP:
                        if (rise_k1 || timeout_hit) begin
                            engine    <= E_READ;
                            window    <= 1'b0;
                            timed_out <= !rise_k1;
                            hold      <= '0;
                        end

                    // A spacing count is added a cycle after it is taken, so
                    // that the counter's port only reaches a register.
                    E_READ: begin
                        hold <= hold + 3'd1;
                        if (hold == 3'(READ_DELAY - 1)) begin
                            result_count <= count;
                            result_ovf   <= ovf;
                            clr          <= 1'b1;
                            if (op != OP_SPACING || timed_out) begin
                                engine    <= E_IDLE;
                                meas_done <= 1'b1;
                            end
                        end else if (hold == 3'(READ_DELAY)) begin
                            engine    <= E_NEXT;
                            acc_error <= acc_error + acc_operand;
                        end
                    end

                    // counter cleared, wait for phase k's next beat
                    E_NEXT: begin
                        clr <= 1'b0;
                        if (rise_k) begin
                            acc_error    <= acc_error + acc_operand;
                            windows_done <= windows_done + 7'd1;
                            timer        <= '0;
                            if (windows_done + 7'd1 == windows_wanted) begin
                                engine    <= E_IDLE;
                                clr       <= 1'b1;
                                meas_done <= 1'b1;
                            end else begin
                                engine <= E_GAP;
                                window <= 1'b1;
                            end
                        end else if (timeout_hit) begin
                            engine    <= E_IDLE;
                            clr       <= 1'b1;
                            timed_out <= 1'b1;
                            meas_done <= 1'b1;
                        end
                    end

                    default: engine <= E_IDLE;
                endcase
            end
        end

    // ------------------------------------------------------------------
    // Sequencer

    // decisions

    logic               freq_slow, freq_close, freq_returned;
    logic [8:0]         search_code;
    logic signed [12:0] freq_change;
    logic               beat_long, beat_short;
    logic signed [11:0] error_new;
    logic signed [12:0] error_scaled;
    logic               spacing_long, spacing_short;
    logic [TRIM_BITS-1:0] step_size, trim_now, trim_next;
    logic [1:0]         move, trim_move, mean_wanted;
    logic [SUM_BITS-1:0] trim_sum;
    logic               mean_wait, sum_pending;
    logic               lock_good, flag_hi, flag_lo, held_hi, held_lo, monitor_bad, trim_at_rail;
    logic               return_hi, return_lo;
    logic [6:0]         hi_total, lo_total, flag_level;
    logic [1:0]         band_toward_middle;
    logic               bounced, band_flagged;

    // finished spacing error, saturated to the store width
    logic               error_fits;
    assign error_fits = acc_error[14:11] == 4'b0000 || acc_error[14:11] == 4'b1111;
    assign error_new  = error_fits ? acc_error[11:0] : acc_error[14] ? -12'sh800 : 12'sh7ff;

    localparam logic [1:0] MOVE_NONE   = 2'b00;
    localparam logic [1:0] MOVE_FASTER = 2'b01;
    localparam logic [1:0] MOVE_SLOWER = 2'b10;
    localparam logic [1:0] CODE_UP     = TRIM_UP_IS_FASTER ? MOVE_FASTER : MOVE_SLOWER;
    localparam logic [1:0] CODE_DOWN   = TRIM_UP_IS_FASTER ? MOVE_SLOWER : MOVE_FASTER;

    always_comb begin
        // Fewer counts than nominal means the helper is above the reference.
        freq_slow     = result_ovf || result_count > 12'(FREQ_NOMINAL);
        freq_close    = !result_ovf && result_count >= 12'(FREQ_NOMINAL - FREQ_TOLERANCE)
                        && result_count <= 12'(FREQ_NOMINAL + FREQ_TOLERANCE);
        // the trial bit stays set while the helper is still too slow
        search_code   = freq_slow ? hcode_r : hcode_r & ~step;
        freq_change   = $signed({1'b0, result_count}) - $signed({1'b0, freq_stored});
        freq_returned = freq_change <= $signed(13'(RETURN_TOLERANCE))
                        && freq_change >= -$signed(13'(RETURN_TOLERANCE));

        // Overflow, a missing beat or the helper below all read as too long.
        // One count holds the helper's jitter over a whole beat, 2 to 3 % rms,
        // so steering stops 4 % above 833 and 8 % below 1,250, while tracking
        // in LOCKED moves the helper only once it is outside 833 to 1,667.
        if (state == S_TRACK) begin
            beat_long  = timed_out || result_ovf || !beat_above || result_count > 12'(NB_MAX);
            beat_short = result_count < 12'(NB_MIN);
        end else begin
            beat_long  = timed_out || result_ovf || !beat_above || result_count > 12'(STEER_MAX);
            beat_short = result_count < 12'(STEER_MIN);
        end

        // The mean of the eight errors comes off before the compare.
        error_scaled  = 13'(error_store[0]) - 13'(error_sum >>> 3);
        spacing_long  = error_scaled > $signed(13'(band_limit));
        spacing_short = error_scaled < -$signed(13'(band_limit));

        mean_wanted = trim_sum >= SUM_BITS'(8 * TRIM_MID + 5) ? CODE_DOWN :
                      trim_sum <= SUM_BITS'(8 * TRIM_MID - 5) ? CODE_UP : MOVE_NONE;

        // A long spacing means that stage k is slow and its delay must come down.
        move = spacing_long ? MOVE_FASTER : spacing_short ? MOVE_SLOWER : MOVE_NONE;

        // shared trim adder for the decisions and the mean move
        if (state == S_CAL_MEAN) begin
            step_size = TRIM_BITS'(1);
            trim_move = (spacing == 3'd0) ? mean_wanted : mean_move;
        end else begin
            step_size = bang ? TRIM_BITS'(1) : TRIM_BITS'(FIRST_STEP >> pass);
            trim_move = move_decided;
        end
        trim_now  = trim_code[spacing];
        trim_next = trim_now;
        if (trim_move == CODE_UP)
            trim_next = (trim_now > TRIM_BITS'(TRIM_MAX) - step_size) ? TRIM_BITS'(TRIM_MAX) : trim_now + step_size;
        else if (trim_move == CODE_DOWN)
            trim_next = (trim_now < step_size) ? '0 : trim_now - step_size;
        // The mean hold leaves a trim at its rail, so that the next push
        // outward finds it there and reports it.
        if (state == S_CAL_MEAN && (trim_now == '0 || trim_now == TRIM_BITS'(TRIM_MAX)))
            trim_next = trim_now;

        // Include the sample now at the inputs, without an adder in the way.
        lock_good  = (lock_count >= 6'(LOCK_THRESHOLD) || lock_count == 6'(LOCK_THRESHOLD - 1) && lock_s)
                     && order_s == 2'b10;
        flag_hi    = hi_count >= 6'(FLAG_LEVEL) || hi_count == 6'(FLAG_LEVEL - 1) && hi_s;
        flag_lo    = lo_count >= 6'(FLAG_LEVEL) || lo_count == 6'(FLAG_LEVEL - 1) && lo_s;
        // whole 64-sample counts, so that 63 and 64 flagged samples differ
        hi_total   = {1'b0, hi_count} + 7'(hi_s);
        lo_total   = {1'b0, lo_count} + 7'(lo_s);
        flag_level = flag_hi ? hi_total : lo_total;

        // Once locked, vwin must persist like lock, and only in a band that
        // was accepted without a flag.
        held_hi     = hi_count >= 6'(LOCK_THRESHOLD) || hi_count == 6'(LOCK_THRESHOLD - 1) && hi_s;
        held_lo     = lo_count >= 6'(LOCK_THRESHOLD) || lo_count == 6'(LOCK_THRESHOLD - 1) && lo_s;
        monitor_bad = !lock_good || !vwin_ignored && (held_hi || held_lo);

        trim_at_rail = trim_move == CODE_UP && trim_now == TRIM_BITS'(TRIM_MAX)
                       || trim_move == CODE_DOWN && trim_now == '0;

        // vwin_hi means the band is too slow for this reference
        band_toward_middle = flag_hi ? band_r - 2'd1 : band_r + 2'd1;
        bounced      = previous_valid && previous_band == band_toward_middle;
        return_hi    = last_hi >= 7'(FLAG_LEVEL) && band_r != 2'd0;
        return_lo    = last_lo >= 7'(FLAG_LEVEL) && band_r != 2'd3;
        band_flagged = !accept_band
                       && (flag_hi && band_r != 2'd0 || flag_lo && band_r != 2'd3)
                       && !(bounced && flag_level <= previous_level);
    end

    // A helper band move that turns back, or runs off the end, means the
    // window lies in no band's reach.
    function automatic logic hband_stuck(input logic faster);
        return (hband_moved && faster != hband_faster)
               || ((faster == HBAND_UP_IS_FASTER) ? hband_r == 4'd15 : hband_r == 4'd0);
    endfunction

    function automatic logic [3:0] hband_next(input logic faster);
        return (faster == HBAND_UP_IS_FASTER) ? hband_r + 4'd1 : hband_r - 4'd1;
    endfunction

    // A failed monitor window acts on the next ref/64 toggle, so that a
    // reference loss, which also upsets lock, always reaches LOST first.
    logic relock_now;
    assign relock_now = monitor_failed && ref_toggle && !ref_missing && state != S_ERROR;

    // engine control
    always_comb begin
        case (state)
            S_STEER_BEAT, S_TRACK: op = OP_BEAT;
            S_CAL_MEASURE:         op = OP_SPACING;
            default:               op = OP_FREQ;
        endcase
        windows_wanted = fine_windows ? 7'(M_FINE / 2) : 7'(M_BINARY / 2);
        meas_start  = !issued && (state == S_STEER_FREQ || state == S_RETURN || state == S_STEER_BEAT
                                  || state == S_TRACK || state == S_CAL_MEASURE);
        clear_error = !issued && state == S_CAL_MEASURE && !second_half;
        meas_abort  = ref_missing && !lost_r || relock_now;
    end

    // common entries
    // gates open from the first good lock check on
    task automatic enter_locked();
        state      <= S_LOCKED;
        locked_r   <= 1'b1;
        gate_r     <= 1'b1;
        wait_count <= '0;
    endtask

    // A first count within 0.3 % skips the search, so a re-steer from LOCKED
    // keeps its codes.
    task automatic enter_steer();
        state       <= S_STEER_FREQ;
        gate_r      <= 1'b1;
        searching   <= 1'b0;
        hband_moved <= 1'b0;
    endtask

    task automatic move_hband(input logic faster);
        if (hband_stuck(faster)) state <= S_ERROR;
        else begin
            hband_r      <= hband_next(faster);
            hband_moved  <= 1'b1;
            hband_faster <= faster;
            hcode_r      <= 9'd256;
            step         <= 9'd256;
            searching    <= 1'b1;
            state        <= S_STEER_FREQ;
        end
    endtask

    // A CAL that restarts before the LSB measurement has put trim 1 back
    // keeps the code held from the first start.
    task automatic enter_cal();
        state       <= S_CAL_SET;
        lsb_stage   <= 2'd1;
        if (lsb_stage == 2'd0) trim_held <= trim_code[0];
        spacing     <= '0;
        second_half <= 1'b0;
        pass        <= '0;
        bang        <= 1'b0;
        travelling  <= '0;
        railed      <= '0;
        cal_pending <= 1'b0;
        error_sum   <= '0;
        recal       <= 1'b0;
        for (int k = 0; k < 8; k++) last_move[k] <= MOVE_NONE;
    endtask

    // A CAL requested in LOCKED runs bang-bang passes only, from the trims it
    // holds, with the lock flag and calibrated kept.
    task automatic enter_recal();
        state       <= S_CAL_MEASURE;
        spacing     <= '0;
        second_half <= 1'b0;
        pass        <= '0;
        bang        <= 1'b1;
        travelling  <= '0;
        railed      <= '0;
        cal_pending <= 1'b0;
        error_sum   <= '0;
        recal       <= 1'b1;
        for (int k = 0; k < 8; k++) last_move[k] <= MOVE_NONE;
    endtask

    task automatic enter_pre();
        state      <= S_PRE;
        gate_r     <= 1'b0;
        wait_count <= '0;
    endtask

    // Equal band of half a measured LSB, registered off the decision path.
    // Trim 1 moved by 2 LSB_STEP codes changes its error by 7/8 LSB a code,
    // so the band is 4/7 of the change a code, 1/28 of the whole, taken as
    // 1/32 + 1/256. Binary passes scale it down to their M.
    logic [15:0] lsb_size;
    logic [10:0] band_fine;

    assign lsb_size  = lsb_change[15] ? 16'(-lsb_change) : 16'(lsb_change);
    assign band_fine = 11'(lsb_size >> 5) + 11'(lsb_size >> 8);

    always_ff @(posedge clk_cal or negedge reset_n)
        if (!reset_n) band_limit <= '0;
        else          band_limit <= bang ? band_fine : band_fine >> (M_FINE_LOG - M_BINARY_LOG);

    // trims through the shared adder
    logic trim_write;
    assign trim_write = (state == S_CAL_DECIDE && decide_apply || state == S_CAL_MEAN && !mean_wait)
                        && !ref_missing;

    // A requested CAL cut short by a loss or a relock goes back to the trims
    // it started from.
    logic loss_now, restore;
    assign loss_now = ref_missing && !lost_r && state != S_ERROR;
    assign restore  = recal && (loss_now || relock_now);

    // The last four bang-bang passes add up each trim, starting from 2 so that
    // the final shift by two rounds the mean.
    logic [TOTAL_BITS-1:0] totals [8];
    logic                  cal_finish;

    always_comb
        for (int k = 0; k < 8; k++)
            totals[k] = (pass == 3'(FIRST_MEAN) ? TOTAL_BITS'(2) : trim_total[k]) + TOTAL_BITS'(trim_code[k]);

    assign cal_finish = state == S_CAL_NEXT && bang && pass == 3'(BANG_PASSES - 1);

    always_ff @(posedge clk_cal or negedge reset_n)
        if (!reset_n)
            for (int k = 0; k < 8; k++) trim_start[k] <= TRIM_BITS'(TRIM_MID);
        else if (state == S_LOCKED && cal_pending && !ref_missing && !relock_now)
            for (int k = 0; k < 8; k++) trim_start[k] <= trim_code[k];

    // The trim sum is registered, so it lags a write by one cycle and the mean
    // hold waits a cycle before each decision.
    always_ff @(posedge clk_cal or negedge reset_n)
        if (!reset_n) trim_sum <= SUM_BITS'(8 * TRIM_MID);
        else          trim_sum <= SUM_BITS'(trim_code[0]) + SUM_BITS'(trim_code[1]) + SUM_BITS'(trim_code[2])
                                + SUM_BITS'(trim_code[3]) + SUM_BITS'(trim_code[4]) + SUM_BITS'(trim_code[5])
                                + SUM_BITS'(trim_code[6]) + SUM_BITS'(trim_code[7]);

    always_ff @(posedge clk_cal or negedge reset_n)
        if (!reset_n)
            for (int k = 0; k < 8; k++) trim_code[k] <= TRIM_BITS'(TRIM_MID);
        else if (restore)
            for (int k = 0; k < 8; k++) trim_code[k] <= trim_start[k];
        else if (state == S_CAL_SET && !ref_missing)
            case (lsb_stage)
                2'd1:    trim_code[0] <= TRIM_BITS'(TRIM_MID - LSB_STEP);
                2'd2:    trim_code[0] <= TRIM_BITS'(TRIM_MID + LSB_STEP);
                default: trim_code[0] <= trim_held;
            endcase
        else if (trim_write)
            trim_code[spacing] <= trim_next;
        else if (cal_finish && !ref_missing)
            // a stage still travelling keeps its code
            for (int k = 0; k < 8; k++)
                if (!travelling[k]) trim_code[k] <= totals[k][TOTAL_BITS-1:2];

    // Errors shift in as each spacing finishes and rotate past the decision.
    logic error_shift;
    assign error_shift = state == S_CAL_DECIDE && decide_apply
                         || state == S_CAL_MEASURE && issued && meas_done && !timed_out && second_half
                            && lsb_stage == 2'd0;

    always_ff @(posedge clk_cal or negedge reset_n)
        if (!reset_n)
            for (int k = 0; k < 8; k++) error_store[k] <= '0;
        else if (error_shift && !ref_missing) begin
            for (int k = 0; k < 7; k++) error_store[k] <= error_store[k + 1];
            error_store[7] <= (state == S_CAL_DECIDE) ? error_store[0] : error_new;
        end

    // clk_cal cycles since reset release, for the helper's bias filters
    always_ff @(posedge clk_cal or negedge reset_n)
        if (!reset_n)     powerup <= '0;
        else if (!powered) powerup <= powerup + 1'b1;

    assign powered = &powerup;

    // lock, order and vwin monitor, 64 samples a window
    logic monitor_on;
    assign monitor_on = state == S_CHECK || locked_r;

    // vwin is also counted in windows of 64 samples whenever the loop is
    // closed, through STEER and CAL too, because CAL moves vctrl after BAND
    // has judged the band. The counts of the last whole window hold once a
    // loss drops pd_en, so a return knows whether its held band was flagged.
    logic [5:0] vwin_sample, vwin_hi_count, vwin_lo_count;

    always_ff @(posedge clk_cal or negedge reset_n)
        if (!reset_n) begin
            vwin_sample   <= '0;
            vwin_hi_count <= '0;
            vwin_lo_count <= '0;
            last_hi       <= '0;
            last_lo       <= '0;
        end else if (!pd_r || vwin_sample == 6'(SAMPLES - 1)) begin
            vwin_sample   <= '0;
            vwin_hi_count <= '0;
            vwin_lo_count <= '0;
            if (pd_r) begin
                last_hi <= {1'b0, vwin_hi_count} + 7'(hi_s);
                last_lo <= {1'b0, vwin_lo_count} + 7'(lo_s);
            end
        end else begin
            vwin_sample   <= vwin_sample + 6'd1;
            vwin_hi_count <= vwin_hi_count + 6'(hi_s);
            vwin_lo_count <= vwin_lo_count + 6'(lo_s);
        end

    always_ff @(posedge clk_cal or negedge reset_n)
        if (!reset_n) begin
            sample     <= '0;
            lock_count <= '0;
            hi_count   <= '0;
            lo_count   <= '0;
        end else if (!monitor_on || sample == 6'(SAMPLES - 1)) begin
            sample     <= '0;
            lock_count <= '0;
            hi_count   <= '0;
            lo_count   <= '0;
        end else begin
            sample     <= sample + 6'd1;
            lock_count <= lock_count + 6'(lock_s);
            hi_count   <= hi_count + 6'(hi_s);
            lo_count   <= lo_count + 6'(lo_s);
        end

    always_ff @(posedge clk_cal or negedge reset_n)
        if (!reset_n) begin
            state          <= S_PRE;
            issued         <= 1'b0;
            for (int k = 0; k < 8; k++) last_move[k] <= MOVE_NONE;
            move_decided   <= MOVE_NONE;
            decide_apply   <= 1'b0;
            mean_wait      <= 1'b0;
            sum_pending    <= 1'b0;
            lsb_stage      <= 2'd0;
            trim_held      <= TRIM_BITS'(TRIM_MID);
            lsb_low        <= '0;
            lsb_change     <= '0;
            band_r         <= 2'd0;
            hband_r        <= 4'd8;
            hcode_r        <= 9'd256;
            wait_count     <= '0;
            tries          <= '0;
            previous_band  <= '0;
            previous_level <= '0;
            previous_valid <= 1'b0;
            accept_band    <= 1'b0;
            search_both    <= 1'b0;
            need_steer     <= 1'b1;
            vwin_ignored   <= 1'b0;
            monitor_failed <= 1'b0;
            step           <= 9'd256;
            searching      <= 1'b0;
            hband_moved    <= 1'b0;
            hband_faster   <= 1'b0;
            fine_steps     <= '0;
            freq_stored    <= '0;
            freq_valid     <= 1'b0;
            spacing        <= '0;
            second_half    <= 1'b0;
            bang           <= 1'b0;
            pass           <= '0;
            rounds         <= '0;
            mean_move      <= MOVE_NONE;
            error_sum      <= '0;
            travelling     <= '0;
            for (int k = 0; k < 8; k++) trim_total[k] <= '0;
            recal          <= 1'b0;
            cal_band       <= '0;
            locked_r       <= 1'b0;
            calibrated_r   <= 1'b0;
            lost_r         <= 1'b0;
            err_r          <= 1'b0;
            gate_r         <= 1'b0;
            pd_r           <= 1'b0;
            pre_r          <= 1'b1;
            railed         <= '0;
            cal_req_last   <= 1'b0;
            cal_pending    <= 1'b0;
        end else begin
            cal_req_last <= cal_req_s;

            // lock, order and vwin watched while the lock flag is set
            if (locked_r && sample == 6'(SAMPLES - 1) && monitor_bad) monitor_failed <= 1'b1;

            // Each spacing's error joins the sum a cycle after it is stored. A
            // railed stage's error stays out of the mean, because the others
            // would read short by its residue for ever and never settle.
            sum_pending <= 1'b0;
            if (sum_pending && !railed[spacing - 3'd1]) error_sum <= error_sum + 15'(error_store[7]);
            if (wait_count != 12'hfff) wait_count <= wait_count + 12'd1;

            if (restore) begin
                recal       <= 1'b0;
                cal_pending <= 1'b1;
            end

            if (loss_now) begin
                // loss of reference, from any state
                state          <= S_LOST;
                lost_r         <= 1'b1;
                locked_r       <= 1'b0;
                gate_r         <= 1'b0;
                pd_r           <= 1'b0;
                pre_r          <= 1'b0;
                issued         <= 1'b0;
                monitor_failed <= 1'b0;
            end else if (relock_now) begin
                // relock from minimum delay, trims and helper held
                locked_r       <= 1'b0;
                monitor_failed <= 1'b0;
                issued         <= 1'b0;
                need_steer     <= 1'b0;
                search_both    <= 1'b1;
                tries          <= '0;
                accept_band    <= 1'b0;
                previous_valid <= 1'b0;
                enter_pre();
            end else begin
                case (state)
                    // vctrl to the minimum-delay end
                    S_PRE: begin
                        pre_r <= 1'b1;
                        pd_r  <= 1'b0;
                        if (wait_count >= 12'(PRE_CYCLES - 1)) begin
                            state      <= S_SETTLE;
                            pre_r      <= 1'b0;
                            pd_r       <= 1'b1;
                            wait_count <= '0;
                        end
                    end

                    S_SETTLE:
                        if (wait_count >= 12'(SETTLE_CYCLES - 1)) begin
                            state <= S_CHECK;
                        end

                    // harmonic and band checks on 64 samples
                    S_CHECK: begin
                        if (sample == 6'(SAMPLES - 1)) begin
                            if (!lock_good) begin
                                // From reset only a slower band can help. On a
                                // relock late gives the way, and either end
                                // turns the search around. A line that reads
                                // D = 2T is early on the second edge, so there
                                // order overrides late and asks for a faster band.
                                need_steer <= need_steer || search_both;
                                tries      <= tries + 4'd1;
                                enter_pre();
                                if (tries == 4'(HARMONIC_TRIES - 1))
                                    state <= S_ERROR;
                                else if (previous_valid) begin
                                    // The neighbour toward the middle doesn't
                                    // lock, so the flagged band stays.
                                    band_r         <= previous_band;
                                    accept_band    <= 1'b1;
                                    previous_valid <= 1'b0;
                                end else if (!search_both) begin
                                    if (band_r == 2'd3) state <= S_ERROR;
                                    else band_r <= band_r + 2'd1;
                                end else if (late_s || order_s == 2'b01)
                                    band_r <= (band_r == 2'd0) ? 2'd1 : band_r - 2'd1;
                                else
                                    band_r <= (band_r == 2'd3) ? 2'd2 : band_r + 2'd1;
                            end else if (band_flagged) begin
                                tries <= tries + 4'd1;
                                enter_pre();
                                if (tries == 4'(HARMONIC_TRIES - 1)) begin
                                    state <= S_ERROR;
                                end else if (bounced) begin
                                    // Both neighbours are flagged. Go back to the
                                    // one with fewer flagged samples and keep it.
                                    band_r         <= previous_band;
                                    accept_band    <= 1'b1;
                                    previous_valid <= 1'b0;
                                end else begin
                                    previous_band  <= band_r;
                                    previous_level <= flag_level;
                                    previous_valid <= 1'b1;
                                    band_r         <= band_toward_middle;
                                end
                            end else begin
                                accept_band    <= 1'b0;
                                previous_valid <= 1'b0;
                                vwin_ignored   <= flag_hi || flag_lo;
                                tries          <= '0;
                                // the trims belong to the band they were calibrated in
                                if (calibrated_r && band_r != cal_band) cal_pending <= 1'b1;
                                if (calibrated_r && !need_steer) enter_locked();
                                else if (search_both || powered) enter_steer();
                                else state <= S_WAIT;
                            end
                        end
                    end

                    // After a power-on reset STEER waits for the helper's bias
                    // filters. Relocks and returns never come here.
                    S_WAIT:
                        if (powered) enter_steer();

                    // helper by frequency count, binary search on hcode
                    S_STEER_FREQ:
                        if (!issued) issued <= 1'b1;
                        else if (meas_done) begin
                            issued      <= 1'b0;
                            freq_stored <= result_count;
                            freq_valid  <= !result_ovf;
                            if (freq_close) begin
                                state      <= S_STEER_BEAT;
                                fine_steps <= '0;
                            end else if (!searching) begin
                                searching <= 1'b1;
                                hcode_r   <= 9'd256;
                                step      <= 9'd256;
                            end else if (step == 9'd1) begin
                                // The last bit is decided without another count.
                                // Only a search that ends at either end of the
                                // code range moves the helper band.
                                if (search_code == 9'd0 || search_code == 9'd511) begin
                                    move_hband(search_code != 9'd0);
                                end else begin
                                    hcode_r    <= search_code;
                                    state      <= S_STEER_BEAT;
                                    fine_steps <= '0;
                                end
                            end else begin
                                hcode_r <= search_code | (step >> 1);
                                step    <= step >> 1;
                            end
                        end

                    // helper by beat period and sign, one code a step
                    S_STEER_BEAT:
                        if (!issued) issued <= 1'b1;
                        else if (meas_done) begin
                            issued     <= 1'b0;
                            fine_steps <= fine_steps + 7'd1;
                            if (!beat_long && !beat_short) begin
                                if (calibrated_r) enter_locked();
                                else enter_cal();
                            end else if (fine_steps == 7'(FINE_LIMIT - 1)) begin
                                state <= S_ERROR;
                            end else if (beat_long && hcode_r == 9'd511 || !beat_long && hcode_r == 9'd0) begin
                                // A fine code at its end outside the window searches
                                // the neighbouring band, which may reach the window
                                // from its far side.
                                move_hband(beat_long);
                            end else begin
                                hcode_r <= beat_long ? hcode_r + 9'd1 : hcode_r - 9'd1;
                            end
                        end

                    // trim 1 to the next LSB code, or back to its own
                    S_CAL_SET: begin
                        state <= S_CAL_MEASURE;
                        if (lsb_stage == 2'd3) lsb_stage <= 2'd0;
                    end

                    // M windows on spacing k, half in each swap order
                    S_CAL_MEASURE:
                        if (!issued) issued <= 1'b1;
                        else if (meas_done) begin
                            issued <= 1'b0;
                            if (timed_out) begin
                                // The helper left its window, or the reference
                                // moved. A count within 0.3 % goes straight to
                                // the beat stage.
                                enter_steer();
                                if (recal) begin
                                    recal       <= 1'b0;
                                    cal_pending <= 1'b1;
                                end
                            end else if (!second_half) begin
                                second_half <= 1'b1;
                            end else if (lsb_stage != 2'd0) begin
                                // trim 1 at the low code, then at the high code
                                second_half <= 1'b0;
                                state       <= S_CAL_SET;
                                lsb_stage   <= lsb_stage + 2'd1;
                                // unsaturated, because a pulled helper biases both alike
                                if (lsb_stage == 2'd1) lsb_low <= acc_error;
                                else lsb_change <= 16'(acc_error) - 16'(lsb_low);
                            end else begin
                                second_half <= 1'b0;
                                sum_pending <= 1'b1;
                                spacing     <= spacing + 3'd1;
                                if (spacing == 3'd7) begin
                                    state        <= S_CAL_DECIDE;
                                    decide_apply <= 1'b0;
                                end
                            end
                        end

                    // Each stage takes two cycles, compare against the mean of
                    // all eight, then move, to keep the compare and the trim
                    // adder out of one cycle.
                    S_CAL_DECIDE:
                        if (!decide_apply) begin
                            if (!sum_pending) begin
                                move_decided <= move;
                                decide_apply <= 1'b1;
                            end
                        end else begin
                            decide_apply       <= 1'b0;
                            last_move[spacing] <= move_decided;
                            // A stage still travelling moved the same way in
                            // each of the last four passes. A railed trim that
                            // holds has not moved.
                            if (bang && pass == 3'(FIRST_MEAN))
                                travelling[spacing] <= move_decided != MOVE_NONE && !trim_at_rail;
                            else if (bang && pass > 3'(FIRST_MEAN))
                                travelling[spacing] <= travelling[spacing] && move_decided != MOVE_NONE
                                                       && !trim_at_rail && move_decided == last_move[spacing];
                            // a trim pushed past its rail holds and is reported
                            if (bang && trim_at_rail) railed[spacing] <= 1'b1;
                            spacing <= spacing + 3'd1;
                            if (spacing == 3'd7) begin
                                state     <= S_CAL_MEAN;
                                rounds    <= '0;
                                mean_wait <= 1'b1;
                            end
                        end

                    // hold the mean trim at 16 by moving every trim together
                    S_CAL_MEAN:
                        if (mean_wait) mean_wait <= 1'b0;
                        else begin
                            spacing <= spacing + 3'd1;
                            if (spacing == 3'd7) mean_wait <= 1'b1;
                            if (spacing == 3'd0) begin
                                mean_move <= mean_wanted;
                                rounds    <= rounds + 3'd1;
                                if (mean_wanted == MOVE_NONE || rounds == 3'd7) begin
                                    state   <= S_CAL_NEXT;
                                    spacing <= '0;
                                end
                            end
                        end

                    S_CAL_NEXT: begin
                        error_sum <= '0;
                        spacing   <= '0;
                        state     <= S_CAL_MEASURE;
                        if (!bang) begin
                            pass <= pass + 3'd1;
                            if (pass == 3'(BINARY_PASSES - 1)) begin
                                bang <= 1'b1;
                                pass <= '0;
                            end
                        end else if (pass == 3'(BANG_PASSES - 1)) begin
                            // A stage still travelling locks on the codes it
                            // has and asks for more passes under the lock
                            // flag. It ends on its best code or at a rail,
                            // where trim_railed reports it, so it needs no err.
                            if (travelling != '0) begin
                                if (!recal) begin
                                    calibrated_r <= 1'b1;
                                    cal_band     <= band_r;
                                end
                                cal_pending <= 1'b1;
                                recal       <= 1'b0;
                                enter_locked();
                            end else begin
                                calibrated_r <= 1'b1;
                                cal_band     <= band_r;
                                recal        <= 1'b0;
                                enter_locked();
                            end
                        end else begin
                            pass <= pass + 3'd1;
                            if (pass >= 3'(FIRST_MEAN))
                                for (int k = 0; k < 8; k++) trim_total[k] <= totals[k];
                        end
                    end

                    // requested CAL, and the helper now and then
                    S_LOCKED: begin
                        if (cal_pending) begin
                            enter_recal();
                        end else if (wait_count == 12'(TRACK_PERIOD - 1)) begin
                            state <= S_TRACK;
                        end
                    end

                    S_TRACK:
                        if (!issued) issued <= 1'b1;
                        else if (meas_done) begin
                            issued <= 1'b0;
                            if (!beat_long && !beat_short) enter_locked();
                            else enter_steer();
                        end

                    // wait for the reference to come back
                    S_LOST:
                        if (ref_missing) wait_count <= '0;
                        else if (wait_count >= 12'(4 * LOSS_CYCLES)) begin
                            state  <= S_RETURN;
                            lost_r <= 1'b0;
                        end

                    // frequency check after the return
                    S_RETURN:
                        if (!issued) issued <= 1'b1;
                        else if (meas_done) begin
                            issued         <= 1'b0;
                            tries          <= '0;
                            accept_band    <= 1'b0;
                            previous_valid <= 1'b0;
                            search_both    <= 1'b1;
                            need_steer     <= !(freq_valid && !result_ovf && freq_returned);
                            // A held band that was flagged tries the band
                            // toward the middle first.
                            if (return_hi || return_lo) begin
                                band_r         <= return_hi ? band_r - 2'd1 : band_r + 2'd1;
                                previous_band  <= band_r;
                                previous_level <= return_hi ? last_hi : last_lo;
                                previous_valid <= 1'b1;
                            end
                            enter_pre();
                        end

                    S_ERROR: begin
                        err_r    <= 1'b1;
                        locked_r <= 1'b0;
                        gate_r   <= 1'b0;
                    end

                    default: state <= S_ERROR;
                endcase
            end

            // A request is kept until a CAL starts, whatever state it came in.
            if (cal_req_s && !cal_req_last) cal_pending <= 1'b1;
        end

    // outputs
    always_comb begin
        for (int k = 0; k < 8; k++) trim[TRIM_BITS*k +: TRIM_BITS] = trim_code[k];
        band       = band_r;
        hband      = hband_r;
        hcode      = hcode_r;
        sel        = (state == S_CAL_MEASURE) ? spacing : 3'd0;
        swap       = (state == S_CAL_MEASURE) && second_half;
        pre        = pre_r;
        pd_en      = pd_r;
        gate_en    = gate_r;
        locked     = locked_r;
        calibrated = calibrated_r;
        lost       = lost_r;
        err        = err_r;
        trim_railed = |railed;
    end

endmodule

// reset release synchroniser
module brume_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic q
);
    logic meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {q, meta} <= 2'b00;
        else        {q, meta} <= {meta, 1'b1};
endmodule

// two-flop synchroniser
module brume_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
    logic meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {q, meta} <= 2'b00;
        else        {q, meta} <= {meta, d};
endmodule

// Beat filter. A new level is taken after DEBOUNCE equal samples and then held
// for BLANK cycles, so that jitter at the crossing gives no second edge.
module brume_debounce #(
    parameter int DEBOUNCE = 3,
    parameter int BLANK    = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic rise
);
    logic       q;
    logic [1:0] agree;
    logic [4:0] blank;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            q     <= 1'b0;
            rise  <= 1'b0;
            agree <= '0;
            blank <= '0;
        end else begin
            rise <= 1'b0;
            if (blank != 0) begin
                blank <= blank - 5'd1;
                agree <= '0;
            end else if (d == q) begin
                agree <= '0;
            end else if (agree == 2'(DEBOUNCE - 1)) begin
                q     <= d;
                rise  <= d;
                agree <= '0;
                blank <= 5'(BLANK);
            end else begin
                agree <= agree + 2'd1;
            end
        end
endmodule
