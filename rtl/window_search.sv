module window_search #(
    parameter int WIDTH = 7
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             step,
    input  logic             pass,
    input  logic             last,
    input  logic             ends_bound,
    input  logic [2:0]       min_run,
    input  logic [WIDTH-1:0] position,
    input  logic [WIDTH-1:0] goal,
    output logic [WIDTH-1:0] best,
    output logic             done,
    output logic             fail
);

    logic             first_step;
    logic             in_run;
    logic [WIDTH-1:0] run_start;
    logic             left_bounded;
    logic             have_best;
    logic [WIDTH:0]   best_distance;

    logic             run_left;
    logic [WIDTH-1:0] run_first;
    logic [WIDTH-1:0] run_last;
    logic             closes;
    logic             wide;
    logic             complete;
    logic [WIDTH:0]   centre;
    logic [WIDTH:0]   distance;
    logic             better;

    // a run is complete when failing positions bound it on both sides. The
    // ends of the sweep bound it only where ends_bound says so. A run of fewer
    // than min_run positions is ignored, because at the edge of an eye only a
    // few patterns fail and a short count can miss them all.
    always_comb begin
        run_first = in_run ? run_start : position;
        run_left  = in_run ? left_bounded : (first_step ? ends_bound : 1'b1);
        run_last  = pass ? position : position - 1'b1;
        closes    = (in_run && !pass) || (pass && last);
        wide      = ({1'b0, run_last} - {1'b0, run_first} + (WIDTH + 1)'(1)) >= (WIDTH + 1)'(min_run);
        complete  = closes && run_left && wide && (pass ? ends_bound : 1'b1);
        centre    = ({1'b0, run_first} + {1'b0, run_last}) >> 1;
        distance  = (centre > {1'b0, goal}) ? centre - {1'b0, goal}
                                                 : {1'b0, goal} - centre;
        better    = complete && (!have_best || distance < best_distance);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_step    <= 1'b1;
            in_run        <= 1'b0;
            run_start     <= '0;
            left_bounded  <= 1'b0;
            have_best     <= 1'b0;
            best_distance <= '0;
            best          <= '0;
            done          <= 1'b0;
            fail          <= 1'b0;
        end else if (start) begin
            first_step    <= 1'b1;
            in_run        <= 1'b0;
            have_best     <= 1'b0;
            best_distance <= '0;
            done          <= 1'b0;
            fail          <= 1'b0;
        end else if (step && !done) begin
            first_step   <= 1'b0;
            in_run       <= pass && !last;
            run_start    <= run_first;
            left_bounded <= run_left;
            if (better) begin
                have_best     <= 1'b1;
                best_distance <= distance;
                best          <= centre[WIDTH-1:0];
            end
            if (last) begin
                done <= 1'b1;
                fail <= !(have_best || better);
            end
        end
    end

endmodule
