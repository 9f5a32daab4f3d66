// Word from REF to ckdiv, one field at a time, with a toggle request and a
// toggle acknowledge. REF keeps the field in flight still until it is taken.

module word_cross #(
    parameter int WIDTH = 8,
    parameter int FIELDS = 1,
    parameter logic [FIELDS*WIDTH-1:0] FIELD_MASKS = '1,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] word,
    input  logic [2:0]       field,
    input  logic             launch,
    output logic             busy,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] word_dst,
    output logic             loaded
);

    logic             request;
    logic             request_dst;
    logic             request_seen;
    logic             acknowledge_src;
    logic             capture;
    logic             dst_gated_clk;
    logic [WIDTH-1:0] mask;

    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n)  request <= 1'b0;
        else if (launch) request <= ~request;
    end

    assign busy = request != acknowledge_src;

    sync2 request_sync (
        .clk(dst_clk),
        .rst_n(dst_rst_n),
        .d(request),
        .q(request_dst)
    );

    // Destination copy, clocked only when a field arrives. The request seen is
    // also the acknowledge.
    assign capture = request_dst != request_seen;
    assign mask    = FIELD_MASKS[32'(field) * WIDTH +: WIDTH];

    clock_gate destination_gate (.clk(dst_clk), .enable(capture), .gated_clk(dst_gated_clk));

    always_ff @(posedge dst_gated_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            request_seen <= 1'b0;
            word_dst     <= RESET_VALUE;
        end else begin
            request_seen <= request_dst;
            word_dst     <= (word_dst & ~mask) | (word & mask);
        end
    end

    // a pulse after each field arrives
    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) loaded <= 1'b0;
        else            loaded <= capture;
    end

    sync2 acknowledge_sync (
        .clk(src_clk),
        .rst_n(src_rst_n),
        .d(request_seen),
        .q(acknowledge_src)
    );

endmodule
