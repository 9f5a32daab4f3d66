// The loaded MASH against the product MASH run from reset
`timescale 1ps / 1ps

module mash_loaded_tb;

    logic       ckdiv = 1'b0;
    logic       rst_n = 1'b1;
    logic       high_clock = 1'b1;
    logic       low_clock = 1'b0;
    logic [3:0] p_reset;
    logic [3:0] p_high;
    logic [3:0] p_low;
    int         cycles;
    int         compare = 30;
    int         misses = 0;

    mash reference (
        .ckdiv(ckdiv),
        .rst_n(rst_n),
        .ratio_int(4'd5),
        .ratio_frac(24'h555555),
        .dither(1'b0),
        .p(p_reset)
    );

    // ckdiv may start high or low in a deck, and neither start may count as an edge
    mash_loaded starts_high (
        .ckdiv(high_clock),
        .p(p_high)
    );

    mash_loaded starts_low (
        .ckdiv(low_clock),
        .p(p_low)
    );

    task automatic clock;
        #5000 ckdiv = 1'b1;
        #5000 ckdiv = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "give +cycles=K");
        #1000 rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        repeat (cycles) clock();
        #2500 high_clock = 1'b0;
        repeat (compare) begin
            if (p_high !== p_reset) misses++;
            if (p_low !== p_reset) misses++;
            fork
                clock();
                begin #5000 high_clock = 1'b1; #5000 high_clock = 1'b0; end
                begin #5000 low_clock = 1'b1; #5000 low_clock = 1'b0; end
            join
        end
        $display("mash_loaded_misses = %0d", misses);
        $finish;
    end

endmodule
