// brume_ctrl with its ports packed into two buses, and a feed of inputs worked out ahead
module brume_tb #(
    parameter int M_BINARY   = 64,
    parameter int M_FINE     = 128,
    parameter int BANG_PASSES = 8,
    parameter int POWERUP_CYCLES = 65536,
    parameter int FEED_ROWS  = 32,
    parameter int ROW_WORDS  = 32,
    parameter int TRIM_BITS  = 5
) (
    input  logic        rst_n,
    input  logic [22:0] plant_in,
    output logic [8*TRIM_BITS+28:0] plant_out
);
    // The clock is made here because cocotb's own clock costs Icarus about as
    // much CPU a cycle as brume_ctrl itself.
    logic clk_cal = 1'b0;
    always #1 clk_cal = ~clk_cal;

    // inputs worked out ahead while the controller waits, written with queued by the bench
    logic [23*ROW_WORDS-1:0] feed [FEED_ROWS];
    logic [31:0] queued = '0, played = '0;
    logic        playing = 1'b0;
    logic [22:0] fed;
    logic [22:0] applied;
    assign applied = playing ? fed : plant_in;

    // outputs and state must hold while the fed inputs play
    logic [8*TRIM_BITS+28:0] held_out;
    logic [3:0]  held_state;
    logic        moved = 1'b0;
    logic [31:0] moved_at = '0;

    always_ff @(posedge clk_cal) begin
        playing <= played != queued;
        if (played != queued) begin
            fed    <= feed[played / ROW_WORDS % FEED_ROWS][played % ROW_WORDS * 23 +: 23];
            played <= played + 1;
        end
        if (!playing && played != queued) begin
            held_out   <= plant_out;
            held_state <= ctrl.state;
        end
        if (!rst_n) begin
            moved <= 1'b0;
        end else if (playing && !moved && (plant_out != held_out || ctrl.state != held_state)) begin
            moved    <= 1'b1;
            moved_at <= played;
        end
    end

    logic [1:0]  band;
    logic [8*TRIM_BITS-1:0] trim;
    logic [3:0]  hband;
    logic [8:0]  hcode;
    logic [2:0]  sel;
    logic        swap, window, clr, pre, pd_en, gate_en, locked, calibrated, lost, err, trim_railed;

    // inputs, MSB first: beat_a beat_b count ovf lock late order vwin_hi vwin_lo refdiv cal_req
    brume_ctrl #(.M_BINARY(M_BINARY), .M_FINE(M_FINE), .BANG_PASSES(BANG_PASSES),
                 .POWERUP_CYCLES(POWERUP_CYCLES), .TRIM_BITS(TRIM_BITS)) ctrl (
        .clk_cal, .rst_n,
        .beat_a  (applied[22]),
        .beat_b  (applied[21]),
        .count   (applied[20:9]),
        .ovf     (applied[8]),
        .lock    (applied[7]),
        .late    (applied[6]),
        .order   (applied[5:4]),
        .vwin_hi (applied[3]),
        .vwin_lo (applied[2]),
        .refdiv  (applied[1]),
        .cal_req (applied[0]),
        .band, .trim, .hband, .hcode, .sel, .swap, .window, .clr, .pre, .pd_en, .gate_en,
        .locked, .calibrated, .lost, .err, .trim_railed
    );

    assign plant_out = {band, trim, hband, hcode, sel, swap, window, clr, pre, pd_en, gate_en,
                        locked, calibrated, lost, err, trim_railed};
endmodule
