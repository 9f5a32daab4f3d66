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
    logic [24:0] delta;
    logic [24:0] moved;

    // Bit 24 of the sum flags both a rise past the top and a fall below zero
    assign delta  = falling ? -{9'd0, step} : {9'd0, step};
    assign moved  = {1'b0, offset} + delta;
    assign reload = (half == '0) ? '0 : half - 16'd1;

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
