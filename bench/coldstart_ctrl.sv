// Controller with its pins gathered into one output and one input vector for d_cosim.
`timescale 1ps/1ps
module coldstart_ctrl (
    // The output vector comes first because ivlng watches ports in order, and an output
    // set while the inputs are first driven at time 0 is otherwise never reported.
    output logic [9:0]  pins_out,
    input  logic [12:0] pins_in
);

    logic       clk_div;
    logic       rst_n;
    logic       miss;
    logic       mhi;
    logic       mcen;
    logic       mlo;
    logic       v1hi;
    logic       v1lo;
    logic       v2hi;
    logic       v2lo;
    logic       early;
    logic       late;
    logic       rng;
    logic [2:0] band;
    logic       pre;
    logic       arm;
    logic       wide;
    logic       lock;
    logic       out_of_band_low;
    logic       out_of_band_high;

    // PIN ORDER
    // ivlng hands the first node of a d_cosim port list to the vector's most significant bit.
    assign {clk_div, rst_n, miss, mhi, mcen, mlo, v1hi, v1lo, v2hi, v2lo, early, late, rng} = pins_in;
    assign pins_out = {band, pre, arm, wide, lock, out_of_band_low, out_of_band_high, rst_n};

    sirdll_ctrl controller (
        .clk_div          (clk_div),
        .rst_n            (rst_n),
        .miss             (miss),
        .mhi              (mhi),
        .mcen             (mcen),
        .mlo              (mlo),
        .v1hi             (v1hi),
        .v1lo             (v1lo),
        .v2hi             (v2hi),
        .v2lo             (v2lo),
        .early            (early),
        .late             (late),
        .rng              (rng),
        .band             (band),
        .pre              (pre),
        .arm              (arm),
        .lock             (lock),
        .out_of_band_low  (out_of_band_low),
        .out_of_band_high (out_of_band_high),
        .wide             (wide),
        .reg_addr         (4'h0),
        .reg_wdata        (8'h00),
        .reg_we           (1'b0),
        .reg_rdata        ()
    );

endmodule
