// Reset synchroniser of the controller core, which clkmon's miss also resets.
module sirdll_reset_sync (
    input  logic clk_div,
    input  logic rst_n,
    input  logic miss,
    output logic core_rst_n,     // rst_n or a clock miss, released on clk_div
    output logic clock_missed    // core held in reset by a miss alone
);

    logic [1:0] reg_sync;
    logic [1:0] core_sync;
    logic       core_async_n;

    // clkmon's miss arrives while clk_div is stopped, so it must clear the
    // core without a clock edge. Release waits for two edges of the returned clock.
    assign core_async_n = rst_n & ~miss;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) reg_sync <= 2'b00;
        else        reg_sync <= {reg_sync[0], 1'b1};

    always_ff @(posedge clk_div or negedge core_async_n)
        if (!core_async_n) core_sync <= 2'b00;
        else               core_sync <= {core_sync[0], 1'b1};

    // reg_sync only times rst_n's own release, so that the two chains differ
    // only after a miss.
    assign core_rst_n   = core_sync[1];
    assign clock_missed = reg_sync[1] & ~core_sync[1];

endmodule
