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
    logic        falling_next;
    logic [24:0] delta;
    logic [24:0] moved;

    // The step's sign is registered a cycle ahead, so each update is one adder.
    // Bit 24 of the sum flags both a rise past the top and a fall below zero.
    assign falling_next = enable & ((remaining == '0) ? ~falling : falling);
    assign moved        = {1'b0, offset} + delta;

    always_ff @(posedge ckdiv or negedge rst_n) begin
        if (!rst_n) delta <= '0;
        else        delta <= falling_next ? -{9'd0, step} : {9'd0, step};
    end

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
            offset <= moved[24] ? {24{~falling}} : moved[23:0];
        end
    end

endmodule
