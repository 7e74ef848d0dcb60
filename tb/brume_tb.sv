// Packs brume_ctrl's ports into two buses so the bench touches one handle each way.
module brume_tb #(
    parameter int M_BINARY   = 64,
    parameter int M_FINE     = 128,
    parameter int PASS_LIMIT = 8
) (
    input  logic        clk_cal,
    input  logic        rst_n,
    input  logic [22:0] plant_in,
    output logic [68:0] plant_out
);
    logic [1:0]  band;
    logic [39:0] trim;
    logic [3:0]  hband;
    logic [8:0]  hcode;
    logic [2:0]  sel;
    logic        swap, window, clr, pre, pd_en, gate_en, locked, calibrated, lost, err, trim_railed;

    // inputs, MSB first: beat_a beat_b count ovf lock late order vwin_hi vwin_lo refdiv cal_req
    brume_ctrl #(.M_BINARY(M_BINARY), .M_FINE(M_FINE), .PASS_LIMIT(PASS_LIMIT)) ctrl (
        .clk_cal, .rst_n,
        .beat_a  (plant_in[22]),
        .beat_b  (plant_in[21]),
        .count   (plant_in[20:9]),
        .ovf     (plant_in[8]),
        .lock    (plant_in[7]),
        .late    (plant_in[6]),
        .order   (plant_in[5:4]),
        .vwin_hi (plant_in[3]),
        .vwin_lo (plant_in[2]),
        .refdiv  (plant_in[1]),
        .cal_req (plant_in[0]),
        .band, .trim, .hband, .hcode, .sel, .swap, .window, .clr, .pre, .pd_en, .gate_en,
        .locked, .calibrated, .lost, .err, .trim_railed
    );

    assign plant_out = {band, trim, hband, hcode, sel, swap, window, clr, pre, pd_en, gate_en,
                        locked, calibrated, lost, err, trim_railed};
endmodule
