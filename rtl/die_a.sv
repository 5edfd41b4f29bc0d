module die_a #(
    parameter int LANES = 8
) (
    input  logic                  wclk_tx,
    input  logic                  rst_n,

    output logic [LANES*64-1:0]   tx_word,
    output logic [LANES-1:0]      zero,
    output logic [LANES-1:0]      tx_en,
    output logic                  clk_en,
    output logic                  bias_en,
    output logic [LANES*4-1:0]    tap1,
    output logic [LANES*3-1:0]    tap2,

    input  logic                  sb_req,
    input  logic [1:0]            sb_cmd,
    output logic                  sb_ack,
    output logic                  wake_req,
    input  logic                  link_up,

    input  logic [7:0]            reg_addr,
    input  logic [31:0]           reg_wdata,
    input  logic                  reg_we,
    output logic [31:0]           reg_rdata
);

    localparam logic [1:0] CMD_ZERO    = 2'd0;
    localparam logic [1:0] CMD_PRBS    = 2'd1;
    localparam logic [1:0] CMD_RESTART = 2'd2;
    localparam logic [1:0] CMD_IDLE    = 2'd3;

    // power levels: 1 bias, 3 forwarded clock, 4 + l driver of lane l
    localparam logic [3:0] FULL = 4'(LANES + 3);
    localparam logic [3:0] CLOCK_LEVEL = 4'd3;

    logic       rst_local_n;
    logic       link_up_sync;
    logic       command_valid;
    logic [1:0] command;
    logic       complete;
    logic       pending;
    logic       target_on;
    logic       mode_zero;
    logic       restart_wanted;
    logic       restart;
    logic [3:0] power_level;
    logic [4:0] driver_wait;
    logic [4:0] held;
    logic [1:0] full_for;

    sync u_rst (.clk(wclk_tx), .rst_n(rst_n), .d(1'b1), .q(rst_local_n));
    sync u_link (.clk(wclk_tx), .rst_n(rst_local_n), .d(link_up), .q(link_up_sync));

    sb_acknowledge u_sideband (
        .clk(wclk_tx), .rst_n(rst_local_n),
        .sb_req(sb_req), .sb_cmd(sb_cmd), .sb_ack(sb_ack),
        .command_valid(command_valid), .command(command), .complete(complete)
    );

    // commands
    always_ff @(posedge wclk_tx or negedge rst_local_n) begin
        if (!rst_local_n) begin
            pending        <= 1'b0;
            target_on      <= 1'b0;
            mode_zero      <= 1'b1;
            restart_wanted <= 1'b0;
        end else begin
            if (restart)
                restart_wanted <= 1'b0;
            if (target_on && power_level == FULL - 4'd1)
                restart_wanted <= 1'b1;
            if (command_valid) begin
                pending <= 1'b1;
                case (command)
                    CMD_ZERO: begin
                        target_on <= 1'b1;
                        mode_zero <= 1'b1;
                    end
                    CMD_PRBS: begin
                        target_on <= 1'b1;
                        mode_zero <= 1'b0;
                    end
                    CMD_RESTART: begin
                        target_on      <= 1'b1;
                        mode_zero      <= 1'b0;
                        restart_wanted <= 1'b1;
                    end
                    CMD_IDLE: target_on <= 1'b0;
                endcase
            end else if (complete) begin
                pending <= 1'b0;
            end
        end
    end

    assign complete = pending && (target_on ? (power_level == FULL && !restart_wanted)
                                            : (power_level == 4'd0));

    // one step a word clock keeps each supply step to one lane's current.
    // The drivers wait after the forwarded clock so that die B's RX lanes
    // are up before the restart marker leaves.
    always_ff @(posedge wclk_tx or negedge rst_local_n) begin
        if (!rst_local_n) begin
            power_level <= '0;
            held        <= '0;
        end else if (target_on && power_level != FULL) begin
            if (power_level == CLOCK_LEVEL && held != driver_wait) begin
                held <= held + 5'd1;
            end else begin
                held        <= '0;
                power_level <= power_level + 4'd1;
            end
        end else if (!target_on && power_level != 4'd0) begin
            held        <= '0;
            power_level <= power_level - 4'd1;
        end
    end

    always_ff @(posedge wclk_tx or negedge rst_local_n) begin
        if (!rst_local_n)
            full_for <= '0;
        else if (power_level != FULL)
            full_for <= '0;
        else if (full_for != 2'd3)
            full_for <= full_for + 2'd1;
    end

    always_ff @(posedge wclk_tx or negedge rst_local_n) begin
        if (!rst_local_n) begin
            bias_en <= 1'b0;
            clk_en  <= 1'b0;
            tx_en   <= '0;
            zero    <= '1;
        end else begin
            bias_en <= power_level >= 4'd1;
            clk_en  <= power_level >= 4'd3;
            for (int l = 0; l < LANES; l++)
                tx_en[l] <= power_level >= 4'(4 + l);
            zero <= {LANES{mode_zero}};
        end
    end

    // restart two word clocks after the last driver's enable, so that it
    // carries the marker
    assign restart = restart_wanted && full_for >= 2'd2;

    for (genvar l = 0; l < LANES; l++) begin : g_lane
        prbs_gen #(.SEED(7'((l * 19) % 127 + 1))) u_gen (
            .clk(wclk_tx), .rst_n(rst_local_n), .restart(restart),
            .level(tx_word[64*l +: 64])
        );
    end

    regs_a #(.LANES(LANES)) u_regs (
        .clk(wclk_tx), .rst_n(rst_local_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .link_up(link_up_sync), .mode_zero(mode_zero), .powered(power_level == FULL),
        .power_level(power_level), .wake(wake_req), .driver_wait(driver_wait),
        .tap1(tap1), .tap2(tap2)
    );

endmodule
