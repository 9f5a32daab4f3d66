// Edge counter on a source clock, read in the destination domain through Gray
// code as the count between two samples

module gray_count #(
    parameter int WIDTH = 9
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    input  logic             sample_first,
    input  logic             sample_second,
    output logic [WIDTH-1:0] delta
);

    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] next;
    logic [WIDTH-1:0] gray_dst;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] last;

    // The count is kept in Gray code alone, so the register that leaves the
    // domain is also the counter
    always_comb begin
        binary[WIDTH-1] = gray[WIDTH-1];
        for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--) begin
            binary[bit_index] = binary[bit_index+1] ^ gray[bit_index];
        end
    end

    assign next = binary + 1'b1;

    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) gray <= '0;
        else            gray <= next ^ (next >> 1);
    end

    // destination side
    sample_sync #(.WIDTH(WIDTH)) gray_sync (
        .clk(dst_clk),
        .rst_n(dst_rst_n),
        .first(sample_first),
        .second(sample_second),
        .d(gray),
        .q(gray_dst)
    );

    always_comb begin
        count[WIDTH-1] = gray_dst[WIDTH-1];
        for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--) begin
            count[bit_index] = count[bit_index+1] ^ gray_dst[bit_index];
        end
    end

    // the last sample moves on as the new one arrives
    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n)         last <= '0;
        else if (sample_second) last <= count;
    end

    assign delta = count - last;

endmodule
