module framing #(
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        arm,
    input  logic [63:0] word,
    output logic        found,
    output logic        locked,
    output logic [4:0]  rotation,
    output logic [63:0] framed
);

    function automatic logic [70:0] extend(input logic [6:0] history);
        logic [70:0] run;
        run = {64'b0, history};
        for (int j = 0; j < 64; j++)
            run[7 + j] = run[j] ^ run[j + 1];
        return run;
    endfunction

    function automatic logic [63:0] to_word(input logic [70:0] run);
        logic [63:0] result;
        for (int s = 0; s < 32; s++) begin
            result[2*s + 1] = run[7 + 2*s];
            result[2*s]     = run[8 + 2*s];
        end
        return result;
    endfunction

    // the last 16 symbols of the restart marker, then the first 16 of the
    // first word from the seed: this pattern occurs once, at the restart
    localparam logic [70:0] FIRST_RUN = extend(SEED);
    localparam logic [63:0] FIRST_WORD = to_word(FIRST_RUN);
    localparam logic [6:0]  SECOND_HISTORY = FIRST_RUN[70:64];
    localparam logic [63:0] PATTERN = {FIRST_WORD[31:0], 32'b0};

    // the marker symbols are matched on their msb bits alone. A long run at -3
    // settles nearer the lower slicer than any PRBS symbol does, so its lsb
    // bits can fail where the data are error-free.
    localparam logic [63:0] MARKER_BITS = {32'hffff_ffff, {16{2'b10}}};

    logic [63:0]  previous;
    logic [63:0]  older;
    logic [127:0] window;
    logic [191:0] history;
    logic         match;
    logic [4:0]   match_offset;
    logic [63:0]  aligned;
    logic [6:0]   expected_history;
    logic [70:0]  expected_run;
    logic [3:0]   good_words;

    assign window = {word, previous};
    assign history = {word, previous, older};

    // the 8 bits before the marker must hold a one, as PRBS always does, so
    // that zeros from an RX lane that was off never pass for the marker
    always_comb begin
        match = 1'b0;
        match_offset = '0;
        for (int r = 31; r >= 0; r--) begin
            if ((window[2*r +: 64] & MARKER_BITS) == PATTERN && history[2*r + 24 +: 8] != 8'd0) begin
                match = 1'b1;
                match_offset = 5'(r);
            end
        end
    end

    assign aligned = window[2*rotation +: 64];
    assign expected_run = extend(expected_history);

    // the first word starts 16 symbols after the match; when that is still
    // inside the older word, the next aligned word is the second one
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous         <= '0;
            older            <= '0;
            found            <= 1'b0;
            locked           <= 1'b0;
            rotation         <= '0;
            framed           <= '0;
            expected_history <= SEED;
            good_words       <= '0;
        end else begin
            previous <= word;
            older    <= previous;

            if (!arm) begin
                found      <= 1'b0;
                locked     <= 1'b0;
                good_words <= '0;
            end else if (!found || (match && !locked)) begin
                // a lane not yet locked takes every marker, so that a restart for
                // another lane finds it checking the restarted pattern
                if (match) begin
                    found            <= 1'b1;
                    rotation         <= match_offset + 5'd16;
                    expected_history <= (match_offset < 5'd16) ? SECOND_HISTORY : SEED;
                    good_words       <= '0;
                end
            end else begin
                framed           <= aligned;
                expected_history <= expected_run[70:64];
                if (aligned != to_word(expected_run))
                    good_words <= '0;
                else if (good_words != 4'd8)
                    good_words <= good_words + 4'd1;
                if (good_words == 4'd8)
                    locked <= 1'b1;
            end
        end
    end

endmodule
