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
    logic             acknowledge_src;
    logic             load;
    logic             capture;
    logic             src_gated_clk;
    logic             dst_gated_clk;

    // The held word changes only while no request is open, so the destination
    // never captures it in motion. A stopped ckdiv simply leaves it pending.
    // The bus may write the source word at any time, which is why REF keeps
    // this second copy.
    assign load = request == acknowledge_src && word != held;

    clock_gate source_gate (.clk(src_clk), .enable(load), .gated_clk(src_gated_clk));

    always_ff @(posedge src_gated_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            held    <= RESET_VALUE;
            request <= 1'b0;
        end else begin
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

    // destination copy, clocked only when a new word arrives, and the request
    // seen is also the acknowledge
    assign capture = request_dst != request_seen;

    clock_gate destination_gate (.clk(dst_clk), .enable(capture), .gated_clk(dst_gated_clk));

    always_ff @(posedge dst_gated_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            request_seen <= 1'b0;
            word_dst     <= RESET_VALUE;
        end else begin
            request_seen <= request_dst;
            word_dst     <= held;
        end
    end

    sync2 acknowledge_sync (
        .clk(src_clk),
        .rst_n(src_rst_n),
        .d(request_seen),
        .q(acknowledge_src)
    );

endmodule
