// Band search with vctrl preset and p held at 4. A binary search over band[4:0]
// finds the highest band whose ring still runs at or above N times REF (a higher
// code is more capacitance, so a slower ring). That band and the next one are
// then counted again, each over a window twice as long so that the nearer of the
// two is kept to half a count.

module band_search #(
    parameter int WINDOW = 64,
    parameter int SETTLE = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        manual,
    input  logic [4:0]  band_override,
    input  logic [27:0] ratio,          // N in units of 2^-24
    input  logic        window_done,
    input  logic [8:0]  div_delta,
    output logic        window_restart,
    output logic        long_window,
    output logic [4:0]  band,
    output logic        done,
    output logic        fail
);

    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        COUNTING,
        DECIDE
    } step_t;

    localparam int SHIFT = 16 - $clog2(WINDOW);

    step_t       step;
    logic [2:0]  wait_count;
    logic [2:0]  trial;             // 4..0 binary search bits, 5 lower band, 6 upper band
    logic [4:0]  kept;
    logic [8:0]  lower_count;
    logic [23:0] target;
    logic [23:0] measured;
    logic [23:0] lower_measured;
    logic [23:0] lower_distance;
    logic [23:0] upper_distance;
    logic        search_clk;

    // Ring cycles in a window, both in units of 2^-8 of a cycle (4 a ckdiv edge).
    // The last two bands are counted over a window twice as long, so their target doubles.
    assign long_window    = trial >= 3'd5;
    assign kept           = measured >= target ? band : band & ~(5'd1 << trial);
    assign target         = long_window ? 24'(ratio >> (SHIFT - 1)) : 24'(ratio >> SHIFT);
    assign measured       = {5'd0, div_delta, 10'd0};
    assign lower_measured = {5'd0, lower_count, 10'd0};
    assign lower_distance = lower_measured >= target ? lower_measured - target : target - lower_measured;
    assign upper_distance = measured >= target ? measured - target : target - measured;

    // clocked only while a search runs
    clock_gate search_gate (
        .clk(clk),
        .enable(start | manual | step != IDLE | done | window_restart),
        .gated_clk(search_clk)
    );

    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            step           <= IDLE;
            wait_count     <= '0;
            trial          <= '0;
            lower_count    <= '0;
            band           <= 5'd16;
            done           <= 1'b0;
            fail           <= 1'b0;
            window_restart <= 1'b0;
        end else begin
            done           <= 1'b0;
            window_restart <= 1'b0;

            // a start during a search (restart, manual mode left) begins afresh,
            // and manual mode drives the band from its override
            if (manual) begin
                step <= IDLE;
                band <= band_override;
            end else if (start) begin
                step       <= SETTLING;
                trial      <= 3'd4;
                band       <= 5'b10000;
                fail       <= 1'b0;
                wait_count <= 3'(SETTLE);
            end else begin
                case (step)
                    IDLE: ;

                    // each new band settles briefly
                    SETTLING: begin
                        if (wait_count != 0) begin
                            wait_count <= wait_count - 3'd1;
                        end else begin
                            window_restart <= 1'b1;
                            step           <= COUNTING;
                        end
                    end

                    COUNTING: begin
                        if (window_done) step <= DECIDE;
                    end

                    DECIDE: begin
                        step       <= SETTLING;
                        wait_count <= 3'(SETTLE);
                        if (trial <= 3'd4) begin
                            // ring at or above target: this bit stays and the ring gets slower
                            if (trial == 3'd0) begin
                                trial <= 3'd5;
                                band  <= kept;
                            end else begin
                                trial <= trial - 3'd1;
                                band  <= kept | (5'd1 << (trial - 3'd1));
                            end
                        end else if (trial == 3'd5) begin
                            lower_count <= div_delta;
                            if (band == 5'd31) begin
                                step <= IDLE;
                                done <= 1'b1;
                                fail <= div_delta == 9'd0;
                            end else begin
                                trial <= 3'd6;
                                band  <= band + 5'd1;
                            end
                        end else begin
                            // nearer of the two, and a ring that does not run is a failure
                            step <= IDLE;
                            done <= 1'b1;
                            if (upper_distance < lower_distance) begin
                                fail <= div_delta == 9'd0;
                            end else begin
                                band <= band - 5'd1;
                                fail <= lower_count == 9'd0;
                            end
                        end
                    end

                    default: step <= IDLE;
                endcase
            end
        end
    end

endmodule
