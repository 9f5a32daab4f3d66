// Behavioural divider for the settling run and the behavioural loop deck.
// A counter on the oscillator clock takes its modulus from the product MASH,
// which it clocks with its own output, as the transistor divider does. The
// MASH starts inside its limit cycle from the plusargs that mash_loaded reads,
// and the counter starts at zero with ckdiv low. The output vector is
// {ckdiv, modulus} for d_cosim, which takes one input and one output vector.
`timescale 1ps / 1ps

module divider_model (
    input  logic       clk,
    output logic [4:0] out
);

    logic       ckdiv;
    logic [3:0] count = '0;
    logic [3:0] modulus;

    assign out = {ckdiv, modulus};

    initial ckdiv = 1'b0;

    mash_loaded modulator (
        .ckdiv(ckdiv),
        .p(modulus)
    );

    // ckdiv rises at the start of each output cycle and falls two clocks later
    always_ff @(posedge clk) begin
        if (count >= modulus - 4'd1) begin
            count <= '0;
            ckdiv <= 1'b1;
        end else begin
            count <= count + 4'd1;
            if (count == 4'd1) ckdiv <= 1'b0;
        end
    end

endmodule
