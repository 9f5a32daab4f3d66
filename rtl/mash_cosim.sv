// MASH wrapper for ngspice's d_cosim under Icarus
`timescale 1ps / 1ps

// d_cosim maps the first node of each vector to the MSB, so the deck lists
// the input as [clk rst_n] and the output as [p3 p2 p1 p0].
module mash_cosim #(
    parameter logic [3:0]  RATIO_INT = 4'd5,
    parameter logic [23:0] RATIO_FRAC = 24'h555555,
    parameter logic        DITHER = 1'b0
) (
    input  logic [1:0] in,
    output logic [3:0] p
);

    mash modulator (
        .ckdiv(in[1]),
        .rst_n(in[0]),
        .ratio_int(RATIO_INT),
        .ratio_frac(RATIO_FRAC),
        .dither(DITHER),
        .p(p)
    );

endmodule
