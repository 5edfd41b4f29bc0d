module trim_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       start,
    input  logic       step,
    input  logic       decision,
    output logic [5:0] code,
    output logic       done,
    output logic       fail
);

    logic busy;
    logic first;
    logic raise;

    // a higher code raises the threshold, so the code moves away from the
    // first decision until the decision toggles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            busy  <= 1'b0;
            done  <= 1'b0;
            fail  <= 1'b0;
            first <= 1'b0;
            raise <= 1'b0;
        end else if (clear) begin
            code  <= '0;
            busy  <= 1'b0;
            done  <= 1'b0;
            fail  <= 1'b0;
            first <= 1'b0;
        end else if (start) begin
            code  <= '0;
            busy  <= 1'b1;
            done  <= 1'b0;
            fail  <= 1'b0;
            first <= 1'b1;
        end else if (busy && step) begin
            if (first) begin
                first <= 1'b0;
                raise <= decision;
                code  <= decision ? code + 6'd1 : code - 6'd1;
            end else if (decision != raise) begin
                busy <= 1'b0;
                done <= 1'b1;
            end else if (raise ? (code == 6'sd31) : (code == -6'sd32)) begin
                busy <= 1'b0;
                fail <= 1'b1;
            end else begin
                code <= raise ? code + 6'd1 : code - 6'd1;
            end
        end
    end

endmodule
