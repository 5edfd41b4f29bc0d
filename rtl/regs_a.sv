module regs_a #(
    parameter int LANES = 8
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [7:0]         reg_addr,
    // the bus is 32 bits wide and every register here is narrower
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]        reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic               reg_we,
    output logic [31:0]        reg_rdata,

    input  logic               link_up,
    input  logic               mode_zero,
    input  logic               powered,
    input  logic [3:0]         power_level,
    output logic               wake,
    output logic [4:0]         driver_wait,
    output logic [LANES*4-1:0] tap1,
    output logic [LANES*3-1:0] tap2
);

    localparam logic [7:0] STATUS  = 8'h00;
    localparam logic [7:0] CONTROL = 8'h01;
    localparam logic [7:0] DRIVER_WAIT = 8'h02;
    localparam logic [7:0] TAPS    = 8'h10;

    // wake stays requested until die B reports the link up
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake        <= 1'b0;
            driver_wait <= 5'd6;
            tap1        <= '0;
            tap2        <= '0;
        end else begin
            if (reg_we && reg_addr == CONTROL && reg_wdata[0])
                wake <= 1'b1;
            else if (link_up)
                wake <= 1'b0;
            if (reg_we && reg_addr == DRIVER_WAIT)
                driver_wait <= reg_wdata[4:0];
            for (int l = 0; l < LANES; l++) begin
                if (reg_we && reg_addr == TAPS + 8'(l)) begin
                    tap1[4*l +: 4] <= reg_wdata[3:0];
                    tap2[3*l +: 3] <= reg_wdata[6:4];
                end
            end
        end
    end

    always_comb begin
        reg_rdata = '0;
        if (reg_addr == STATUS)
            reg_rdata = {20'b0, power_level, 3'b0, wake, link_up, powered, 1'b0, !mode_zero};
        else if (reg_addr == CONTROL)
            reg_rdata = {31'b0, wake};
        else if (reg_addr == DRIVER_WAIT)
            reg_rdata = {27'b0, driver_wait};
        for (int l = 0; l < LANES; l++)
            if (reg_addr == TAPS + 8'(l))
                reg_rdata = {25'b0, tap2[3*l +: 3], tap1[4*l +: 4]};
    end

endmodule
