// Controller of the sirdll delay-locked loop, clocked by clk_div.
module sirdll_ctrl (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       miss,
    input  logic       mhi,
    input  logic       mcen,
    input  logic       mlo,
    input  logic       v1hi,
    input  logic       v1lo,
    input  logic       v2hi,
    input  logic       v2lo,
    input  logic       early,
    input  logic       late,
    input  logic       rng,
    output logic [2:0] band,
    output logic       pre,
    output logic       arm,
    output logic       lock,
    output logic       out_of_band_low,
    output logic       out_of_band_high,
    output logic       wide,              // acquisition pump current
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata
);

    logic       core_rst_n;
    logic       clock_missed;
    logic       enable;
    logic       auto_relock;
    logic       override_enable;
    logic       restart;
    logic       wide_force;
    logic       wide_select;
    logic [2:0] override_band;
    logic [4:0] lock_count;
    logic [2:0] loss_count;
    logic       searching;
    logic       tracking;
    logic       count_clear;
    logic       lost;
    logic       node_out;
    logic       good;

    assign node_out = v1hi | v1lo | v2hi | v2lo;
    assign good     = !early && !late && !node_out;
    assign wide     = wide_force ? wide_select : !lock;

    sirdll_reset_sync reset_sync (
        .clk_div    (clk_div),
        .rst_n      (rst_n),
        .miss       (miss),
        .core_rst_n   (core_rst_n),
        .clock_missed (clock_missed)
    );

    sirdll_sequencer sequencer (
        .clk_div          (clk_div),
        .rst_n            (core_rst_n),
        .enable           (enable),
        .auto_relock      (auto_relock),
        .restart          (restart),
        .override_enable  (override_enable),
        .override_band    (override_band),
        .mhi              (mhi),
        .mcen             (mcen),
        .mlo              (mlo),
        .node_out         (node_out),
        .rng              (rng),
        .lock             (lock),
        .lost             (lost),
        .band             (band),
        .pre              (pre),
        .arm              (arm),
        .searching        (searching),
        .tracking         (tracking),
        .count_clear      (count_clear),
        .out_of_band_low  (out_of_band_low),
        .out_of_band_high (out_of_band_high)
    );

    sirdll_lock_counter lock_counter (
        .clk_div    (clk_div),
        .rst_n      (core_rst_n),
        .clear      (count_clear),
        .enable     (tracking),
        .good       (good),
        .lock_count (lock_count),
        .loss_count (loss_count),
        .lock       (lock),
        .lost       (lost)
    );

    sirdll_registers registers (
        .clk_div          (clk_div),
        .rst_n            (rst_n),
        .reg_addr         (reg_addr),
        .reg_wdata        (reg_wdata),
        .reg_we           (reg_we),
        .reg_rdata        (reg_rdata),
        .enable           (enable),
        .auto_relock      (auto_relock),
        .override_enable  (override_enable),
        .restart          (restart),
        .wide_force       (wide_force),
        .wide_select      (wide_select),
        .override_band    (override_band),
        .lock_count       (lock_count),
        .loss_count       (loss_count),
        .band             (band),
        .lock             (lock),
        .searching        (searching),
        .out_of_band_low  (out_of_band_low),
        .out_of_band_high (out_of_band_high),
        .armed            (arm),
        .wide             (wide),
        .clock_missed     (clock_missed),
        .lost             (lost)
    );

endmodule
