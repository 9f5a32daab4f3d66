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
    logic [15:0] reload;
    logic        falling;
    logic [27:0] delta;

    // delta is the offset's step, which the ratio subtracts
    assign delta  = falling ? -{12'd0, step} : {12'd0, step};
    assign reload = (half == '0) ? '0 : half - 16'd1;

    always_ff @(posedge ckdiv or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= '0;
            falling   <= 1'b0;
            ratio     <= {4'd5, 24'h555555};
        end else if (!enable || restart) begin
            remaining <= reload;
            falling   <= 1'b0;
            ratio     <= base;
        end else begin
            // turn at the end of each half period
            if (remaining == '0) begin
                remaining <= reload;
                falling   <= ~falling;
            end else begin
                remaining <= remaining - 16'd1;
            end

            ratio <= ratio - delta;
        end
    end

endmodule
