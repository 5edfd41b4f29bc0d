module measure #(
    parameter int LANES = 8
) (
    input  logic                  ref_clk,
    input  logic                  ref_rst_n,
    input  logic                  rx_clk,
    input  logic                  rx_rst_n,

    input  logic                  start,
    input  logic                  msb_only,
    input  logic [1:0]            phase_select,
    input  logic [3:0]            words,
    input  logic [3:0]            settle,
    input  logic                  count_enable,
    output logic                  done,
    output logic                  rx_alive,

    output logic [LANES*12-1:0]   errors,
    output logic [LANES*4*8-1:0]  phase_errors,
    output logic [LANES*4*8-1:0]  msb_ones,
    output logic [LANES*4*8-1:0]  lsb_ones,
    output logic [LANES*16-1:0]   errored_words,

    input  logic [LANES*64-1:0]   rx_word
);

    function automatic logic [15:0] gray_to_binary(input logic [15:0] gray);
        logic [15:0] binary;
        binary[15] = gray[15];
        for (int b = 14; b >= 0; b--)
            binary[b] = binary[b + 1] ^ gray[b];
        return binary;
    endfunction

    function automatic logic [3:0] ones_of_phase(input logic [63:0] word, input int phase, input logic msb);
        logic [3:0] count;
        count = '0;
        for (int i = 0; i < 8; i++)
            count = count + {3'b0, word[2*(4*i + phase) + (msb ? 1 : 0)]};
        return count;
    endfunction

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT,
        HOLD
    } collect_t;

    collect_t   collect;
    logic [1:0] heartbeat;
    logic       request_sync;
    logic       msb_only_sync;
    logic [1:0] phase_select_sync;
    logic       count_enable_sync;
    logic [3:0] words_sync;
    logic [3:0] settle_sync;
    logic [3:0] remaining;

    logic [1:0] heartbeat_divider;

    // control side on ref_clk, where a start during a release waits for it

    typedef enum logic [1:0] {
        READY,
        REQUEST,
        RELEASE
    } control_t;

    control_t   control;
    logic       queued;
    logic       request;
    logic       acknowledge;
    logic       ack_sync;
    logic [1:0] heartbeat_sync;
    logic [1:0] heartbeat_seen;
    logic [4:0] alive_count;

    sync u_ack (.clk(ref_clk), .rst_n(ref_rst_n), .d(acknowledge), .q(ack_sync));

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            control <= READY;
            queued  <= 1'b0;
            request <= 1'b0;
            done    <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start)
                queued <= 1'b1;
            case (control)
                READY: begin
                    if (start || queued) begin
                        queued  <= 1'b0;
                        request <= 1'b1;
                        control <= REQUEST;
                    end
                end
                REQUEST: begin
                    if (ack_sync) begin
                        request <= 1'b0;
                        done    <= 1'b1;
                        control <= RELEASE;
                    end
                end
                default: begin
                    if (!ack_sync)
                        control <= READY;
                end
            endcase
        end
    end

    // the RX word clock counts as running while its heartbeat keeps moving
    sync #(.WIDTH(2)) u_heartbeat (.clk(ref_clk), .rst_n(ref_rst_n), .d(heartbeat), .q(heartbeat_sync));

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            heartbeat_seen <= '0;
            alive_count    <= '0;
        end else begin
            heartbeat_seen <= heartbeat_sync;
            if (heartbeat_sync != heartbeat_seen)
                alive_count <= 5'd31;
            else if (alive_count != 5'd0)
                alive_count <= alive_count - 5'd1;
        end
    end

    assign rx_alive = (alive_count != 5'd0);

    // word side, wclk_rx

    sync u_request (.clk(rx_clk), .rst_n(rx_rst_n), .d(request), .q(request_sync));
    sync #(.WIDTH(3)) u_mode (
        .clk(rx_clk), .rst_n(rx_rst_n), .d({msb_only, phase_select}), .q({msb_only_sync, phase_select_sync})
    );
    sync u_count_enable (.clk(rx_clk), .rst_n(rx_rst_n), .d(count_enable), .q(count_enable_sync));
    sync #(.WIDTH(8)) u_length (.clk(rx_clk), .rst_n(rx_rst_n), .d({words, settle}), .q({words_sync, settle_sync}));

    // heartbeat in Gray code, one step every four word clocks
    always_ff @(posedge rx_clk or negedge rx_rst_n) begin
        if (!rx_rst_n) begin
            heartbeat_divider <= '0;
            heartbeat         <= '0;
        end else begin
            heartbeat_divider <= heartbeat_divider + 2'd1;
            if (heartbeat_divider == 2'd3)
                heartbeat <= {heartbeat[0], ~heartbeat[1]};
        end
    end

    always_ff @(posedge rx_clk or negedge rx_rst_n) begin
        if (!rx_rst_n) begin
            collect     <= IDLE;
            acknowledge <= 1'b0;
            remaining   <= '0;
        end else begin
            case (collect)
                IDLE: begin
                    if (request_sync) begin
                        remaining <= settle_sync;
                        collect   <= SETTLE;
                    end
                end
                SETTLE: begin
                    if (remaining == 4'd0) begin
                        remaining <= words_sync;
                        collect   <= COUNT;
                    end else begin
                        remaining <= remaining - 4'd1;
                    end
                end
                COUNT: begin
                    if (remaining <= 4'd1) begin
                        acknowledge <= 1'b1;
                        collect     <= HOLD;
                    end else begin
                        remaining <= remaining - 4'd1;
                    end
                end
                default: begin
                    if (!request_sync) begin
                        acknowledge <= 1'b0;
                        collect     <= IDLE;
                    end
                end
            endcase
        end
    end

    // per lane counts, held from the acknowledge until the next request
    for (genvar l = 0; l < LANES; l++) begin : g_lane
        logic [6:0]  word_errors;
        logic [19:0] word_phase_errors;
        logic [63:0] word;
        logic [15:0] errored_binary;
        logic [15:0] errored_gray;

        assign word = rx_word[64*l +: 64];

        prbs_check u_check (
            .clk(rx_clk), .rst_n(rx_rst_n), .word(word), .msb_only(msb_only_sync),
            .phase_select(phase_select_sync), .errors(word_errors), .phase_errors(word_phase_errors)
        );

        always_ff @(posedge rx_clk or negedge rx_rst_n) begin
            if (!rx_rst_n) begin
                errors[12*l +: 12] <= '0;
                for (int p = 0; p < 4; p++) begin
                    phase_errors[8*(4*l + p) +: 8]     <= '0;
                    msb_ones[8*(4*l + p) +: 8]         <= '0;
                    lsb_ones[8*(4*l + p) +: 8]         <= '0;
                end
            end else if (collect == SETTLE) begin
                errors[12*l +: 12] <= '0;
                for (int p = 0; p < 4; p++) begin
                    phase_errors[8*(4*l + p) +: 8]     <= '0;
                    msb_ones[8*(4*l + p) +: 8]         <= '0;
                    lsb_ones[8*(4*l + p) +: 8]         <= '0;
                end
            end else if (collect == COUNT) begin
                errors[12*l +: 12] <= errors[12*l +: 12] + {5'b0, word_errors};
                for (int p = 0; p < 4; p++) begin
                    phase_errors[8*(4*l + p) +: 8] <= phase_errors[8*(4*l + p) +: 8]
                                                      + {3'b0, word_phase_errors[5*p +: 5]};
                    msb_ones[8*(4*l + p) +: 8] <= msb_ones[8*(4*l + p) +: 8]
                                                  + {4'b0, ones_of_phase(word, p, 1'b1)};
                    lsb_ones[8*(4*l + p) +: 8] <= lsb_ones[8*(4*l + p) +: 8]
                                                  + {4'b0, ones_of_phase(word, p, 1'b0)};
                end
            end
        end

        // words with errors in operation, counted in Gray code for the crossing
        always_ff @(posedge rx_clk or negedge rx_rst_n) begin
            if (!rx_rst_n) begin
                errored_binary <= '0;
                errored_gray   <= '0;
            end else begin
                if (count_enable_sync && word_errors != 7'd0 && errored_binary != 16'hffff)
                    errored_binary <= errored_binary + 16'd1;
                errored_gray <= errored_binary ^ (errored_binary >> 1);
            end
        end

        logic [15:0] gray_sync;
        sync #(.WIDTH(16)) u_errored (.clk(ref_clk), .rst_n(ref_rst_n), .d(errored_gray), .q(gray_sync));

        assign errored_words[16*l +: 16] = gray_to_binary(gray_sync);
    end

endmodule
