// MASH state after a number of ckdiv cycles from reset, for the loop decks
`timescale 1ps / 1ps

module mash_state;

    logic       ckdiv = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] p;
    int         cycles;
    int         words = 6;
    logic [3:0] previous;

    mash modulator (
        .ckdiv(ckdiv),
        .rst_n(rst_n),
        .ratio_int(4'd5),
        .ratio_frac(24'h555555),
        .dither(1'b0),
        .p(p)
    );

    task automatic clock;
        #5000 ckdiv = 1'b1;
        #5000 ckdiv = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) begin
            $display("mash_state: give +cycles=K with K at least 1");
            $fatal(1);
        end
        void'($value$plusargs("words=%d", words));
        #1000 rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        repeat (cycles - 1) clock();
        previous = p;
        clock();

        // the state as the loop decks' MASH takes it
        $display("mash_plusargs = +acc1=%0d +acc2=%0d +carry1=%0d +carry1_last=%0d +carry2=%0d +carry2_last=%0d +int0=%0d +int1=%0d +lfsr=%0d +p=%0d",
                 modulator.acc1, modulator.acc2, modulator.carry1, modulator.carry1_last,
                 modulator.carry2, modulator.carry2_last, modulator.int_delayed[0],
                 modulator.int_delayed[1], modulator.lfsr, modulator.p);

        // the word before the last edge, then the word after it and those that follow
        $write("mash_words = %0d", previous);
        repeat (words - 1) begin
            $write(" %0d", p);
            clock();
        end
        $write("\n");
        $finish;
    end

endmodule
