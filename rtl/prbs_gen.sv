module prbs_gen #(
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    output logic [63:0] level
);

    // x[n] = x[n-7] ^ x[n-6], with the history oldest first in bits [6:0]
    // and serial bit j of the next word in bit 7+j
    function automatic logic [70:0] extend(input logic [6:0] history);
        logic [70:0] run;
        run = {64'b0, history};
        for (int j = 0; j < 64; j++)
            run[7 + j] = run[j] ^ run[j + 1];
        return run;
    endfunction

    // serial bits pair msb first into symbols, symbol s at [2s+1:2s]
    function automatic logic [63:0] to_word(input logic [70:0] run);
        logic [63:0] word;
        for (int s = 0; s < 32; s++) begin
            word[2*s + 1] = run[7 + 2*s];
            word[2*s]     = run[8 + 2*s];
        end
        return word;
    endfunction

    logic [6:0]  history;
    logic [63:0] gray;
    logic [70:0] run;

    assign run = extend(history);

    // an all-zero word (32 symbols at -3) marks the restart, because PRBS7
    // never holds more than six zeros in a row
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= SEED;
            gray    <= '0;
        end else if (restart) begin
            history <= SEED;
            gray    <= '0;
        end else begin
            history <= run[70:64];
            gray    <= to_word(run);
        end
    end

    // gray to binary level bits
    always_comb begin
        for (int s = 0; s < 32; s++) begin
            level[2*s + 1] = gray[2*s + 1];
            level[2*s]     = gray[2*s + 1] ^ gray[2*s];
        end
    end

endmodule
