module sb_acknowledge (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sb_req,
    input  logic [1:0] sb_cmd,
    output logic       sb_ack,
    output logic       command_valid,
    output logic [1:0] command,
    input  logic       complete
);

    typedef enum logic [1:0] {
        IDLE,
        CAPTURE,
        BUSY,
        HOLD
    } phase_t;

    phase_t     phase;
    logic       req_sync;
    logic [1:0] cmd_sync;

    sync u_req (.clk(clk), .rst_n(rst_n), .d(sb_req), .q(req_sync));
    sync #(.WIDTH(2)) u_cmd (.clk(clk), .rst_n(rst_n), .d(sb_cmd), .q(cmd_sync));

    // the command is taken one clock after the request is seen, so its own
    // synchroniser has settled
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            sb_ack        <= 1'b0;
            command_valid <= 1'b0;
            command       <= 2'd0;
        end else begin
            command_valid <= 1'b0;
            case (phase)
                IDLE: begin
                    if (req_sync)
                        phase <= CAPTURE;
                end
                CAPTURE: begin
                    command       <= cmd_sync;
                    command_valid <= 1'b1;
                    phase         <= BUSY;
                end
                BUSY: begin
                    if (complete && !command_valid) begin
                        sb_ack <= 1'b1;
                        phase  <= HOLD;
                    end
                end
                default: begin
                    if (!req_sync) begin
                        sb_ack <= 1'b0;
                        phase  <= IDLE;
                    end
                end
            endcase
        end
    end

endmodule
