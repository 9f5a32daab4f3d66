// The product MASH started inside its limit cycle from a state given as plusargs
`timescale 1ps / 1ps

module mash_loaded (
    input  logic       ckdiv,
    output logic [3:0] p
);

    logic armed = 1'b0;
    logic clock;
    logic run_n = 1'b1;

    mash modulator (
        .ckdiv(clock),
        .rst_n(run_n),
        .ratio_int(4'd5),
        .ratio_frac(24'h555555),
        .dither(1'b0),
        .p(p)
    );

    // The start-up value of ckdiv can read as a rising edge, so the MASH is
    // clocked only once ckdiv has been seen low, at 1 ps or on a later change.
    initial #1 if (ckdiv === 1'b0) armed = 1'b1;
    always @(ckdiv) if (ckdiv === 1'b0) armed = 1'b1;
    assign clock = ckdiv & armed;

    // state load
    initial begin
        int acc1, acc2, carry1, carry1_last, carry2, carry2_last, int0, int1, lfsr, word;
        if ($value$plusargs("acc1=%d", acc1) && $value$plusargs("acc2=%d", acc2)
            && $value$plusargs("carry1=%d", carry1) && $value$plusargs("carry1_last=%d", carry1_last)
            && $value$plusargs("carry2=%d", carry2) && $value$plusargs("carry2_last=%d", carry2_last)
            && $value$plusargs("int0=%d", int0) && $value$plusargs("int1=%d", int1)
            && $value$plusargs("lfsr=%d", lfsr) && $value$plusargs("p=%d", word)) begin
            modulator.acc1 = acc1[23:0];
            modulator.acc2 = acc2[23:0];
            modulator.carry1 = carry1[0];
            modulator.carry1_last = carry1_last[0];
            modulator.carry2 = carry2[0];
            modulator.carry2_last = carry2_last[0];
            modulator.int_delayed[0] = int0[3:0];
            modulator.int_delayed[1] = int1[3:0];
            modulator.lfsr = lfsr[15:0];
            modulator.p = word[3:0];
        end else begin
            // a modulus of 0 stops the divider, so the deck's checks fail
            $display("mash_loaded: the MASH state is missing from the plusargs");
            modulator.p = 4'd0;
        end
    end

endmodule
