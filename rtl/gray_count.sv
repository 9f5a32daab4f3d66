// Edge counter on a source clock, read in the destination domain through Gray code

module gray_count #(
    parameter int WIDTH = 12
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] next;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_dst;

    // source side: only the Gray register leaves the domain
    assign next = binary + 1'b1;

    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= next;
            gray   <= next ^ (next >> 1);
        end
    end

    // destination side
    sync2 #(.WIDTH(WIDTH)) gray_sync (
        .clk(dst_clk),
        .rst_n(dst_rst_n),
        .d(gray),
        .q(gray_dst)
    );

    always_comb begin
        count[WIDTH-1] = gray_dst[WIDTH-1];
        for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--) begin
            count[bit_index] = count[bit_index+1] ^ gray_dst[bit_index];
        end
    end

endmodule
