`timescale 1ps/1ps
module reset_tb;

    localparam int LANES = 8;

    logic wclk_tx = 1'b0;
    logic ref_clk_b = 1'b0;
    logic wclk_rx = 1'b0;
    logic rst_n = 1'b0;

    // three unrelated word clocks near 781.25 MHz
    always #640 wclk_tx = ~wclk_tx;
    always #643 ref_clk_b = ~ref_clk_b;
    always #637 wclk_rx = ~wclk_rx;

    logic [LANES*64-1:0]   tx_word;
    logic [LANES-1:0]      zero;
    logic [LANES-1:0]      tx_en;
    logic                  clk_en;
    logic                  bias_en;
    logic [LANES*4-1:0]    tap1;
    logic [LANES*3-1:0]    tap2;
    logic                  a_sb_ack;
    logic                  a_wake_req;
    logic [31:0]           a_reg_rdata;

    logic [LANES*12*6-1:0] trim;
    logic [LANES*12*7-1:0] thr;
    logic [LANES*7-1:0]    dly;
    logic [LANES*4*5-1:0]  ptrim;
    logic [LANES-1:0]      rx_en;
    logic                  clkpath_en;
    logic                  bias_en_b;
    logic                  b_sb_req;
    logic [1:0]            b_sb_cmd;
    logic                  b_link_up;
    logic [3:0]            state;
    logic                  fail;
    logic [3:0]            fail_cause;
    logic [LANES-1:0]      lane_fail;
    logic [31:0]           b_reg_rdata;

    // every input held at a known value, the dies apart
    die_a #(.LANES(LANES)) u_die_a (
        .wclk_tx(wclk_tx), .rst_n(rst_n),
        .tx_word(tx_word), .zero(zero), .tx_en(tx_en), .clk_en(clk_en), .bias_en(bias_en),
        .tap1(tap1), .tap2(tap2),
        .sb_req(1'b0), .sb_cmd(2'd0), .sb_ack(a_sb_ack), .wake_req(a_wake_req), .link_up(1'b0),
        .reg_addr(8'h00), .reg_wdata(32'h0), .reg_we(1'b0), .reg_rdata(a_reg_rdata)
    );

    die_b #(.LANES(LANES)) u_die_b (
        .ref_clk_b(ref_clk_b), .wclk_rx(wclk_rx), .rst_n(rst_n),
        .rx_word({LANES*64{1'b0}}), .trim(trim), .thr(thr), .dly(dly), .ptrim(ptrim), .rx_en(rx_en),
        .clkpath_en(clkpath_en), .bias_en_b(bias_en_b),
        .sb_req(b_sb_req), .sb_cmd(b_sb_cmd), .sb_ack(1'b0), .wake_req(1'b0), .link_up(b_link_up),
        .sleep(1'b0), .start(1'b0), .state(state), .fail(fail), .fail_cause(fail_cause),
        .lane_fail(lane_fail),
        .reg_addr(8'h00), .reg_wdata(32'h0), .reg_we(1'b0), .reg_rdata(b_reg_rdata)
    );

    int unknown = 0;
    int checked = 0;

    task automatic check(input string when, input string name, input logic [1023:0] value, input int width);
        for (int i = 0; i < width; i++) begin
            checked++;
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                unknown++;
                $display("unknown %s %s[%0d] %b", when, name, i, value[i]);
            end
        end
    endtask

    task automatic check_all(input string when);
        check(when, "die_a.tx_word", tx_word, $bits(tx_word));
        check(when, "die_a.zero", zero, $bits(zero));
        check(when, "die_a.tx_en", tx_en, $bits(tx_en));
        check(when, "die_a.clk_en", clk_en, 1);
        check(when, "die_a.bias_en", bias_en, 1);
        check(when, "die_a.tap1", tap1, $bits(tap1));
        check(when, "die_a.tap2", tap2, $bits(tap2));
        check(when, "die_a.sb_ack", a_sb_ack, 1);
        check(when, "die_a.wake_req", a_wake_req, 1);
        check(when, "die_a.reg_rdata", a_reg_rdata, 32);
        check(when, "die_b.trim", trim, $bits(trim));
        check(when, "die_b.thr", thr, $bits(thr));
        check(when, "die_b.dly", dly, $bits(dly));
        check(when, "die_b.ptrim", ptrim, $bits(ptrim));
        check(when, "die_b.rx_en", rx_en, $bits(rx_en));
        check(when, "die_b.clkpath_en", clkpath_en, 1);
        check(when, "die_b.bias_en_b", bias_en_b, 1);
        check(when, "die_b.sb_req", b_sb_req, 1);
        check(when, "die_b.sb_cmd", b_sb_cmd, 2);
        check(when, "die_b.link_up", b_link_up, 1);
        check(when, "die_b.state", state, 4);
        check(when, "die_b.fail", fail, 1);
        check(when, "die_b.fail_cause", fail_cause, 4);
        check(when, "die_b.lane_fail", lane_fail, $bits(lane_fail));
        check(when, "die_b.reg_rdata", b_reg_rdata, 32);
    endtask

    // outputs are read in reset with the clocks running, and again after
    // the release, before any input moves
    initial begin
        repeat (8) @(posedge ref_clk_b);
        #100 check_all("in_reset");
        rst_n = 1'b1;
        repeat (16) @(posedge ref_clk_b);
        #100 check_all("after_release");
        $display("reset_report unknown_outputs %0d checked %0d", unknown, checked);
        $finish;
    end

endmodule
