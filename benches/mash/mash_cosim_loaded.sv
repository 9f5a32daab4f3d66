// Loaded MASH for ngspice's d_cosim under Icarus: input [ckdiv], output [p3 p2 p1 p0]
`timescale 1ps / 1ps

module mash_cosim_loaded (
    input  logic       in,
    output logic [3:0] p
);

    mash_loaded modulator (
        .ckdiv(in),
        .p(p)
    );

endmodule
