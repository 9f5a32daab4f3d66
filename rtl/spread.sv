// Triangular spread profile on ckdiv: the ratio falls by step for half cycles
// and rises back to its base for as many. A new base, step or half restarts
// the profile from the base, so every sweep ends exactly where it began.

module spread (
    input  logic        ckdiv,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [27:0] base,
    input  logic [15:0] step,
    input  logic [15:0] half,
    output logic [27:0] ratio
);

    logic [15:0] remaining;
    logic        turn;
    logic        falling;
    logic [27:0] operand;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [28:0] moved;     // bit 0 only passes the carry in on
    /* verilator lint_on UNUSEDSIGNAL */

    // The ratio falls by step while the offset rises and climbs back while it
    // falls. Subtracting is adding the complement with a carry in, which enters
    // as bit 0 so that one adder does either.
    assign operand = falling ? {12'd0, step} : ~{12'd0, step};
    assign moved   = {ratio, 1'b1} + {operand, ~falling};

    // Half periods are counted down from half to one, so the reload needs no
    // decrement, and a half of 0 or 1 turns every cycle
    assign turn    = remaining[15:1] == '0;

    always_ff @(posedge ckdiv or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= '0;
            falling   <= 1'b0;
            ratio     <= {4'd5, 24'h555555};
        end else if (!enable || restart) begin
            remaining <= half;
            falling   <= 1'b0;
            ratio     <= base;
        end else begin
            // turn at the end of each half period
            if (turn) begin
                remaining <= half;
                falling   <= ~falling;
            end else begin
                remaining <= remaining - 16'd1;
            end

            ratio <= moved[28:1];
        end
    end

endmodule
