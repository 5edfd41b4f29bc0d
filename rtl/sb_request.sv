module sb_request (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       send,
    input  logic [1:0] command,
    output logic       ready,
    output logic       acked,
    output logic       sb_req,
    output logic [1:0] sb_cmd,
    input  logic       sb_ack
);

    typedef enum logic [1:0] {
        IDLE,
        SETUP,
        WAIT_HIGH,
        WAIT_LOW
    } phase_t;

    phase_t phase;
    logic   ack_sync;

    sync u_ack (.clk(clk), .rst_n(rst_n), .d(sb_ack), .q(ack_sync));

    assign ready = (phase == IDLE);

    // the command settles one clock before the request rises and holds
    // until the acknowledge has fallen
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= IDLE;
            sb_req <= 1'b0;
            sb_cmd <= 2'd0;
            acked  <= 1'b0;
        end else begin
            acked <= 1'b0;
            case (phase)
                IDLE: begin
                    if (send) begin
                        sb_cmd <= command;
                        phase  <= SETUP;
                    end
                end
                SETUP: begin
                    sb_req <= 1'b1;
                    phase  <= WAIT_HIGH;
                end
                WAIT_HIGH: begin
                    if (ack_sync) begin
                        sb_req <= 1'b0;
                        acked  <= 1'b1;
                        phase  <= WAIT_LOW;
                    end
                end
                default: begin
                    if (!ack_sync)
                        phase <= IDLE;
                end
            endcase
        end
    end

endmodule
