// Two-flop synchroniser that samples only on request, for a Gray-coded word
// read at the window boundaries. The second flop takes the first one a whole
// cycle after it sampled.

module sample_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             first,
    input  logic             second,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            if (first)  meta <= d;
            if (second) q    <= meta;
        end
    end

endmodule
