// ckdiv domain: the spread, the MASH and the modulus p[3:0], plus the running
// sum of the moduli that REF reads through a toggle handshake. During
// calibration p is held at the integer modulus (4 in BAND).

module modulus #(
    parameter logic [3:0] HOLD_MODULUS = 4'd4
) (
    input  logic        ckdiv,
    input  logic        rst_n,
    input  logic [3:0]  ratio_int,
    input  logic [23:0] ratio_frac,
    input  logic [15:0] spread_step,
    input  logic [15:0] spread_half,
    input  logic        word_loaded,
    input  logic        hold,
    input  logic        spread_on,
    input  logic        dither,
    input  logic        sample_request,
    output logic        sample_acknowledge,
    output logic [11:0] sample_sum,
    output logic [3:0]  p
);

    logic        hold_sync;
    logic        spread_sync;
    logic        dither_sync;
    logic        request_sync;
    logic        sample;
    logic        sample_clk;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [23:0] offset;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [27:0] ratio;
    logic [3:0]  mash_p;
    logic [3:0]  p_previous;
    logic [3:0]  p_before;
    logic [11:0] sum;

    // single bits from REF
    sync2 #(.RESET_VALUE(1'b1)) hold_synchroniser (
        .clk(ckdiv), .rst_n(rst_n), .d(hold), .q(hold_sync)
    );
    sync2 spread_synchroniser (
        .clk(ckdiv), .rst_n(rst_n), .d(spread_on), .q(spread_sync)
    );
    sync2 dither_synchroniser (
        .clk(ckdiv), .rst_n(rst_n), .d(dither), .q(dither_sync)
    );
    sync2 request_synchroniser (
        .clk(ckdiv), .rst_n(rst_n), .d(sample_request), .q(request_sync)
    );

    // spread and modulator
    spread profile (
        .ckdiv(ckdiv),
        .rst_n(rst_n),
        .enable(spread_sync & ~hold_sync),
        .restart(word_loaded),
        .base({ratio_int, ratio_frac}),
        .step(spread_step),
        .half(spread_half),
        .ratio(ratio)
    );

    // the spread's depth, for tests to read
    assign offset = 24'({ratio_int, ratio_frac} - ratio);

    mash modulator (
        .ckdiv(ckdiv),
        .rst_n(rst_n),
        .ratio_int(ratio[27:24]),
        .ratio_frac(ratio[23:0]),
        .dither(dither_sync),
        .p(mash_p)
    );

    assign p = hold_sync ? HOLD_MODULUS : mash_p;

    // Moduli as the divider loaded them: a word is loaded one output cycle
    // after it is presented, so the period ending at this edge used the word
    // before the one now on p. The sum restarts at every sample, so each
    // sample is the ring count since the one before.
    always_ff @(posedge ckdiv or negedge rst_n) begin
        if (!rst_n) begin
            p_previous <= HOLD_MODULUS;
            p_before   <= HOLD_MODULUS;
            sum        <= '0;
        end else begin
            p_previous <= p;
            p_before   <= p_previous;
            sum        <= (sample ? '0 : sum) + {8'd0, p_before};
        end
    end

    // Answer a sample request with the sum as it stood at the edge that first
    // saw the request, two edges back, which is why the sum adds p_before.
    // REF launches the request on its falling edge, so in lock that is the
    // ckdiv edge beside the next REF rising edge.
    assign sample = request_sync != sample_acknowledge;

    clock_gate sample_gate (.clk(ckdiv), .enable(sample), .gated_clk(sample_clk));

    always_ff @(posedge sample_clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_acknowledge <= 1'b0;
            sample_sum         <= '0;
        end else begin
            sample_acknowledge <= request_sync;
            sample_sum         <= sum;
        end
    end

endmodule
