module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] word,
    input  logic        msb_only,
    input  logic [1:0]  phase_select,
    output logic [6:0]  errors,
    output logic [19:0] phase_errors
);

    // every stream checked here is PRBS7 again: the msb bits are the serial
    // sequence decimated by 2, and the msb or lsb bits of one phase decimated by 8.
    // Symbol s of the word is decided by phase s mod 4.
    logic [6:0]  serial_history;
    logic [6:0]  msb_history;
    logic [6:0]  phase_history [4][2];

    logic [70:0] serial_run;
    logic [38:0] msb_run;
    logic [14:0] phase_run [4][2];
    logic [6:0]  serial_count;
    logic [6:0]  msb_count;
    logic [3:0]  phase_count [4][2];

    always_comb begin
        serial_run = {64'b0, serial_history};
        msb_run    = {32'b0, msb_history};
        for (int s = 0; s < 32; s++) begin
            serial_run[7 + 2*s] = word[2*s + 1];
            serial_run[8 + 2*s] = word[2*s];
            msb_run[7 + s]      = word[2*s + 1];
        end
        for (int p = 0; p < 4; p++)
            for (int b = 0; b < 2; b++) begin
                phase_run[p][b] = {8'b0, phase_history[p][b]};
                for (int i = 0; i < 8; i++)
                    phase_run[p][b][7 + i] = word[2*(4*i + p) + b];
            end

        serial_count = '0;
        for (int j = 0; j < 64; j++)
            serial_count = serial_count + {6'b0, serial_run[7 + j] ^ serial_run[j] ^ serial_run[j + 1]};
        msb_count = '0;
        for (int s = 0; s < 32; s++)
            msb_count = msb_count + {6'b0, msb_run[7 + s] ^ msb_run[s] ^ msb_run[s + 1]};
        for (int p = 0; p < 4; p++)
            for (int b = 0; b < 2; b++) begin
                phase_count[p][b] = '0;
                for (int i = 0; i < 8; i++)
                    phase_count[p][b] = phase_count[p][b]
                                        + {3'b0, phase_run[p][b][7 + i] ^ phase_run[p][b][i] ^ phase_run[p][b][i + 1]};
            end
    end

    // phase_select picks the bits of each phase's count: [1] msb, [0] lsb
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            serial_history <= '0;
            msb_history    <= '0;
            for (int p = 0; p < 4; p++)
                for (int b = 0; b < 2; b++)
                    phase_history[p][b] <= '0;
            errors         <= '0;
            phase_errors   <= '0;
        end else begin
            serial_history <= serial_run[70:64];
            msb_history    <= msb_run[38:32];
            for (int p = 0; p < 4; p++) begin
                for (int b = 0; b < 2; b++)
                    phase_history[p][b] <= phase_run[p][b][14:8];
                phase_errors[5*p +: 5] <= (phase_select[1] ? {1'b0, phase_count[p][1]} : 5'd0)
                                        + (phase_select[0] ? {1'b0, phase_count[p][0]} : 5'd0);
            end
            errors <= msb_only ? msb_count : serial_count;
        end
    end

endmodule
