// Threshold search on the peak detector: four steps of a binary search give
// the highest thr[3:0] at which amp_ok is high. The first step waits longer,
// because a new tank code has to settle through the detector's 50 ns average.

module level_search #(
    parameter int FIRST_WAIT = 13,
    parameter int STEP_WAIT = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       amp_ok,
    output logic [3:0] thr,
    output logic       done,
    output logic [3:0] level
);

    logic       busy;
    logic [3:0] trial_bit;
    logic [3:0] kept;
    logic [4:0] wait_count;
    logic       search_clk;

    // While the search runs, the bit on trial is the lowest one set in thr and
    // the bits found so far are those above it. The level is thr itself once
    // the search is done.
    assign trial_bit = thr & -thr;
    assign kept      = amp_ok ? thr : thr & ~trial_bit;
    assign level     = thr;

    // clocked only while a search runs
    clock_gate search_gate (.clk(clk), .enable(start | busy | done), .gated_clk(search_clk));

    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            thr        <= '0;
            busy       <= 1'b0;
            done       <= 1'b0;
            wait_count <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy       <= 1'b1;
                thr        <= 4'b1000;
                wait_count <= 5'(FIRST_WAIT - 1);
            end else if (busy) begin
                if (wait_count != 0) begin
                    wait_count <= wait_count - 5'd1;
                end else begin
                    // amp_ok high: the swing is above this threshold, keep the bit
                    if (trial_bit == 4'b0001) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        thr  <= kept;
                    end else begin
                        thr        <= kept | (trial_bit >> 1);
                        wait_count <= 5'(STEP_WAIT - 1);
                    end
                end
            end
        end
    end

endmodule
