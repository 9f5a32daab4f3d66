// Behavioural divider for the behavioural loop deck, never a sign-off bench.
// A counter on the oscillator clock takes its modulus from the product MASH,
// which it clocks with its own output, as the transistor divider does.
`timescale 1ps / 1ps

module divider_model (
    input  logic clk,
    input  logic rst_n,
    output logic ckdiv
);

    logic [3:0] count;
    logic [3:0] modulus;

    mash modulator (
        .ckdiv(ckdiv),
        .rst_n(rst_n),
        .ratio_int(4'd5),
        .ratio_frac(24'h555555),
        .dither(1'b0),
        .p(modulus)
    );

    // ckdiv rises at the start of each output cycle and falls two clocks later
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            ckdiv <= 1'b0;
        end else if (count >= modulus - 4'd1) begin
            count <= '0;
            ckdiv <= 1'b1;
        end else begin
            count <= count + 4'd1;
            if (count == 4'd1) ckdiv <= 1'b0;
        end
    end

endmodule
