// Held word from REF to ckdiv with a toggle request and a toggle acknowledge

module word_cross #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] word,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] word_dst
);

    logic [WIDTH-1:0] held;
    logic             request;
    logic             request_dst;
    logic             request_seen;
    logic             acknowledge;
    logic             acknowledge_src;

    // The held word changes only while no request is open, so the destination
    // never captures it in motion. A stopped ckdiv simply leaves it pending.
    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            held    <= RESET_VALUE;
            request <= 1'b0;
        end else if (request == acknowledge_src && word != held) begin
            held    <= word;
            request <= ~request;
        end
    end

    sync2 request_sync (
        .clk(dst_clk),
        .rst_n(dst_rst_n),
        .d(request),
        .q(request_dst)
    );

    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            request_seen <= 1'b0;
            acknowledge  <= 1'b0;
            word_dst     <= RESET_VALUE;
        end else begin
            request_seen <= request_dst;
            acknowledge  <= request_dst;
            if (request_dst != request_seen) word_dst <= held;
        end
    end

    sync2 acknowledge_sync (
        .clk(src_clk),
        .rst_n(src_rst_n),
        .d(acknowledge),
        .q(acknowledge_src)
    );

endmodule
