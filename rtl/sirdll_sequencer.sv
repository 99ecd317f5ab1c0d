// Start-up sequencer and band search of the DLL controller.
module sirdll_sequencer (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       auto_relock,
    input  logic       restart,          // one cycle, from the control register
    input  logic       override_enable,
    input  logic [2:0] override_band,
    input  logic       mhi,              // mean past the long-delay edge
    input  logic       mcen,             // mean above the centring threshold
    input  logic       mlo,              // mean past the short-delay edge
    input  logic       node_out,         // vc1 or vc2 outside 0.4 to 1.4 V
    input  logic       rng,              // 0: shortest half longer than the high time
    input  logic       lock,
    input  logic       lost,
    output logic [2:0] band,
    output logic       pre,
    output logic       arm,
    output logic       searching,
    output logic       tracking,         // search finished, lock may rise
    output logic       count_clear,
    output logic       out_of_band_low,
    output logic       out_of_band_high
);

    localparam int unsigned READ_CYCLES  = 6;
    localparam int unsigned STUCK_CYCLES = 16;

    typedef enum logic [2:0] {
        IDLE,
        PRESET,
        RANGE,
        SEARCH,
        TRACK,
        PARK
    } state_t;

    state_t     state;
    logic [2:0] timer;
    logic       last_high;    // the read before this step had the mean past the long-delay edge
    logic       centred;      // the last read found the mean inside the window, under the centring threshold
    logic       read_now;
    logic [2:0] last_band;
    logic [4:0] stuck;        // consecutive samples with a node out of range after the search

    assign read_now    = (state == SEARCH) && (timer == 3'(READ_CYCLES - 1));
    assign searching   = (state == PRESET) || (state == RANGE) || (state == SEARCH);
    assign tracking    = (state == TRACK);
    assign pre         = !arm;

    // The counter restarts whenever the band moves or the loop is not running.
    assign count_clear = !arm || (band != last_band);

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) last_band <= 3'd0;
        else        last_band <= band;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) begin
            state            <= PRESET;
            band             <= 3'd0;
            arm              <= 1'b0;
            timer            <= '0;
            stuck            <= '0;
            last_high        <= 1'b0;
            centred          <= 1'b0;
            out_of_band_low  <= 1'b0;
            out_of_band_high <= 1'b0;
        end else if (!enable || restart) begin
            if (enable) state <= PRESET;
            else        state <= IDLE;
            band             <= 3'd0;
            arm              <= 1'b0;
            timer            <= '0;
            stuck            <= '0;
            last_high        <= 1'b0;
            centred          <= 1'b0;
            out_of_band_low  <= 1'b0;
            out_of_band_high <= 1'b0;
        end else begin
            case (state)

            // PRESETS CLOSED, BAND 0
            IDLE:
                state <= PRESET;

            PRESET:
                state <= RANGE;

            // RANGE CHECK
            // An armed loop would settle at 2T for a clock above every band,
            // so a low sample leaves the detectors disarmed for good.
            RANGE:
                if (!rng) begin
                    out_of_band_high <= 1'b1;
                    state            <= PARK;
                end else begin
                    arm   <= 1'b1;
                    timer <= '0;
                    state <= SEARCH;
                end

            // BAND SEARCH
            SEARCH:
                if (!read_now) begin
                    timer <= timer + 3'd1;
                end else begin
                    timer   <= '0;
                    centred <= 1'b0;
                    if (override_enable) begin
                        if (mlo && (band != 3'd0 || override_band != 3'd0)) begin
                            // The override band is longer than the clock needs. Go back to the
                            // last band that held the mean and stop, so the line stays at one period.
                            if (band != 3'd0)
                                band <= band - 3'd1;
                            out_of_band_high <= 1'b1;
                            state            <= PARK;
                        end else if (band < override_band) begin
                            band <= band + 3'd1;
                        end else if (mlo && node_out) begin
                            out_of_band_high <= 1'b1;
                            state            <= PARK;
                        end else begin
                            state <= TRACK;
                        end
                    end else if (mhi && band == 3'd7) begin
                        out_of_band_low <= 1'b1;
                        state           <= PARK;
                    end else if ((mhi || mcen) && band != 3'd7) begin
                        band      <= band + 3'd1;
                        last_high <= mhi;
                    end else if (mlo && band != 3'd0) begin
                        // Overshoot. A mean below the long-delay edge before the step was
                        // nearer the centre than one past the short-delay edge now.
                        if (!last_high)
                            band <= band - 3'd1;
                        state <= TRACK;
                    end else if (mlo && node_out) begin
                        out_of_band_high <= 1'b1;
                        state            <= PARK;
                    end else if (!centred) begin
                        // A read can come while the loop still settles from the last step, and a
                        // lock point just above the centring threshold would then end the search
                        // one band low. The search ends on the second centred read in a row.
                        centred <= 1'b1;
                    end else begin
                        state <= TRACK;
                    end
                end

            // LOCK AND LOSS
            // A loop held in band 0 or 7 with a node railed can leave the mean inside the
            // window, which no read flags. A node out of range for STUCK_CYCLES samples
            // after the search then raises the flag of that end.
            TRACK:
                if (lost && auto_relock) begin
                    band  <= 3'd0;
                    arm   <= 1'b0;
                    stuck <= '0;
                    state <= PRESET;
                end else if (lock || !node_out) begin
                    stuck <= '0;
                end else if (stuck != 5'(STUCK_CYCLES - 1)) begin
                    stuck <= stuck + 5'd1;
                end else if (band == 3'd0) begin
                    out_of_band_high <= 1'b1;
                    state            <= PARK;
                end else if (band == 3'd7) begin
                    out_of_band_low <= 1'b1;
                    state           <= PARK;
                end

            // OUT OF BAND, LOCK HELD LOW
            PARK: ;

            default:
                state <= PRESET;

            endcase
        end

endmodule
