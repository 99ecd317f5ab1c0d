// Register block of the DLL controller on the clk_div register port.
module sirdll_registers (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    // CONTROL
    output logic       enable,
    output logic       auto_relock,
    output logic       override_enable,
    output logic       restart,
    output logic       wide_force,
    output logic       wide_select,
    output logic [2:0] override_band,
    output logic [4:0] lock_count,
    output logic [2:0] loss_count,

    // STATUS
    input  logic [2:0] band,
    input  logic       lock,
    input  logic       searching,
    input  logic       out_of_band_low,
    input  logic       out_of_band_high,
    input  logic       armed,
    input  logic       wide,
    input  logic       clock_missed,     // one cycle per controller reset by clkmon
    input  logic       lost
);

    localparam logic [3:0] ADDR_CONTROL   = 4'h0;
    localparam logic [3:0] ADDR_BAND      = 4'h1;
    localparam logic [3:0] ADDR_STATUS    = 4'h2;
    localparam logic [3:0] ADDR_THRESHOLD = 4'h3;

    logic clock_missing;
    logic lock_lost;
    logic write_control;
    logic write_status;

    assign write_control = reg_we && (reg_addr == ADDR_CONTROL);
    assign write_status  = reg_we && (reg_addr == ADDR_STATUS);

    // WRITABLE FIELDS
    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) begin
            enable          <= 1'b1;
            auto_relock     <= 1'b1;
            override_enable <= 1'b0;
            restart         <= 1'b0;
            wide_force      <= 1'b0;
            wide_select     <= 1'b0;
            override_band   <= 3'd0;
            lock_count      <= 5'd16;
            loss_count      <= 3'd4;
        end else begin
            restart <= write_control && reg_wdata[3];
            if (write_control) begin
                enable          <= reg_wdata[0];
                auto_relock     <= reg_wdata[1];
                override_enable <= reg_wdata[2];
                wide_force      <= reg_wdata[4];
                wide_select     <= reg_wdata[5];
            end
            if (reg_we && reg_addr == ADDR_BAND)
                override_band <= reg_wdata[2:0];
            if (reg_we && reg_addr == ADDR_THRESHOLD) begin
                lock_count <= reg_wdata[4:0];
                loss_count <= reg_wdata[7:5];
            end
        end

    // STICKY STATUS, WRITE 1 TO CLEAR
    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) begin
            clock_missing <= 1'b0;
            lock_lost     <= 1'b0;
        end else begin
            if (clock_missed)
                clock_missing <= 1'b1;
            else if (write_status && reg_wdata[4])
                clock_missing <= 1'b0;
            if (lost)
                lock_lost <= 1'b1;
            else if (write_status && reg_wdata[5])
                lock_lost <= 1'b0;
        end

    // READ
    always_comb
        case (reg_addr)
            ADDR_CONTROL:   reg_rdata = {2'b00, wide_select, wide_force, 1'b0,
                                         override_enable, auto_relock, enable};
            ADDR_BAND:      reg_rdata = {1'b0, band, 1'b0, override_band};
            ADDR_STATUS:    reg_rdata = {wide, armed, lock_lost, clock_missing,
                                         out_of_band_high, out_of_band_low, searching, lock};
            ADDR_THRESHOLD: reg_rdata = {loss_count, lock_count};
            default:        reg_rdata = 8'h00;
        endcase

endmodule
