// Triangular spread profile on ckdiv: the offset of N rises by step for half
// cycles, falls back to zero for as many, and subtracts from the ratio.

module spread (
    input  logic        ckdiv,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] step,
    input  logic [15:0] half,
    output logic [23:0] offset
);

    logic [15:0] remaining;
    logic [15:0] reload;
    logic        falling;
    logic [24:0] raised;
    logic [24:0] lowered;

    // the subtraction's borrow is the comparison, so each way is one adder
    assign raised  = {1'b0, offset} + {9'd0, step};
    assign lowered = {1'b0, offset} - {9'd0, step};

    // Half periods are counted down to zero, since a zero test and a decrement in
    // parallel fit the fastest ckdiv where an increment and a comparison do not.
    // A new half takes effect at the next turn.
    always_ff @(posedge ckdiv or negedge rst_n) begin
        if (!rst_n) reload <= '0;
        else        reload <= (half == '0) ? '0 : half - 16'd1;
    end

    always_ff @(posedge ckdiv or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= '0;
            falling   <= 1'b0;
            offset    <= '0;
        end else if (!enable) begin
            remaining <= reload;
            falling   <= 1'b0;
            offset    <= '0;
        end else begin
            // turn at the end of each half period
            if (remaining == '0) begin
                remaining <= reload;
                falling   <= ~falling;
            end else begin
                remaining <= remaining - 16'd1;
            end

            // saturate at both ends so that a step changed mid-sweep cannot wrap
            if (falling) begin
                offset <= lowered[24] ? '0 : lowered[23:0];
            end else begin
                offset <= raised[24] ? '1 : raised[23:0];
            end
        end
    end

endmodule
