// Moduli of the MASH at 16/3 from reset, one a line, for the model's bit-exact check
`timescale 1ns / 1ps

module mash_words;

    logic       ckdiv = 1'b0;
    logic       rst_n = 1'b1;
    logic       dither = 1'b0;
    logic [3:0] p;
    int         count;

    mash modulator (
        .ckdiv(ckdiv),
        .rst_n(rst_n),
        .ratio_int(4'd5),
        .ratio_frac(24'h555555),
        .dither(dither),
        .p(p)
    );

    initial begin
        int dither_on;
        if (!$value$plusargs("count=%d", count) || count < 1
            || !$value$plusargs("dither=%d", dither_on)) begin
            $display("mash_words: give +count=K and +dither=0 or 1");
            $fatal(1);
        end
        dither = dither_on != 0;
        #10 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        repeat (count) begin
            #5 ckdiv = 1'b1;
            #5 ckdiv = 1'b0;
            $display("%0d", p);
        end
        $finish(0);
    end

endmodule
