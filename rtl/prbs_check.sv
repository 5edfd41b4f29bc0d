module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] word,
    input  logic        msb_only,
    output logic [6:0]  errors,
    output logic [15:0] lsb_phase_errors
);

    // every stream checked here is PRBS7 again: the msb bits are the serial
    // sequence decimated by 2, and the lsb bits of one phase decimated by 8
    logic [6:0]  serial_history;
    logic [6:0]  msb_history;
    logic [6:0]  phase_history [4];

    logic [70:0] serial_run;
    logic [38:0] msb_run;
    logic [14:0] phase_run [4];
    logic [6:0]  serial_count;
    logic [6:0]  msb_count;
    logic [3:0]  phase_count [4];

    always_comb begin
        serial_run = {64'b0, serial_history};
        msb_run    = {32'b0, msb_history};
        for (int s = 0; s < 32; s++) begin
            serial_run[7 + 2*s] = word[2*s + 1];
            serial_run[8 + 2*s] = word[2*s];
            msb_run[7 + s]      = word[2*s + 1];
        end
        for (int p = 0; p < 4; p++) begin
            phase_run[p] = {8'b0, phase_history[p]};
            for (int i = 0; i < 8; i++)
                phase_run[p][7 + i] = word[2*(4*i + p)];
        end

        serial_count = '0;
        for (int j = 0; j < 64; j++)
            serial_count = serial_count + {6'b0, serial_run[7 + j] ^ serial_run[j] ^ serial_run[j + 1]};
        msb_count = '0;
        for (int s = 0; s < 32; s++)
            msb_count = msb_count + {6'b0, msb_run[7 + s] ^ msb_run[s] ^ msb_run[s + 1]};
        for (int p = 0; p < 4; p++) begin
            phase_count[p] = '0;
            for (int i = 0; i < 8; i++)
                phase_count[p] = phase_count[p] + {3'b0, phase_run[p][7 + i] ^ phase_run[p][i] ^ phase_run[p][i + 1]};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            serial_history   <= '0;
            msb_history      <= '0;
            for (int p = 0; p < 4; p++)
                phase_history[p] <= '0;
            errors           <= '0;
            lsb_phase_errors <= '0;
        end else begin
            serial_history <= serial_run[70:64];
            msb_history    <= msb_run[38:32];
            for (int p = 0; p < 4; p++) begin
                phase_history[p]            <= phase_run[p][14:8];
                lsb_phase_errors[4*p +: 4]  <= phase_count[p];
            end
            errors <= msb_only ? msb_count : serial_count;
        end
    end

endmodule
