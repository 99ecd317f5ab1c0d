// Lock and loss-of-lock counters on the lock sampler and the per-node range flags.
module sirdll_lock_counter (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       clear,       // band change or start-up, count afresh
    input  logic       enable,      // search finished, lock may rise
    input  logic       good,        // in window with both nodes in range
    input  logic [4:0] lock_count,  // 0 reads as 32
    input  logic [2:0] loss_count,  // 0 reads as 8
    output logic       lock,
    output logic       lost         // one cycle, as lock falls
);

    logic [5:0] good_run;
    logic [3:0] miss_run;
    logic [5:0] lock_target;
    logic [3:0] loss_target;

    assign lock_target = (lock_count == 5'd0) ? 6'd32 : {1'b0, lock_count};
    assign loss_target = (loss_count == 3'd0) ? 4'd8 : {1'b0, loss_count};

    // Good samples are counted during the search too, cleared at every band step,
    // so the samples after the last step count towards lock.
    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) begin
            good_run <= '0;
            miss_run <= '0;
            lock     <= 1'b0;
            lost     <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (clear) begin
                good_run <= '0;
                miss_run <= '0;
                lock     <= 1'b0;
            end else if (!lock) begin
                miss_run <= '0;
                if (!good)
                    good_run <= '0;
                else if (good_run != 6'd63)
                    good_run <= good_run + 6'd1;
                if (enable && good && (good_run + 6'd1 >= lock_target))
                    lock <= 1'b1;
            end else begin
                if (good) begin
                    miss_run <= '0;
                end else if (miss_run + 4'd1 >= loss_target) begin
                    lock     <= 1'b0;
                    lost     <= 1'b1;
                    good_run <= '0;
                    miss_run <= '0;
                end else begin
                    miss_run <= miss_run + 4'd1;
                end
            end
        end

endmodule
