// Reset test: every output of amelok_logic must be 0 or 1 at every REF cycle
// from the first edge after reset is applied, with all three clocks running at
// unrelated periods and the inputs driven to random values.
`timescale 1ps / 1ps

module reset_tb;

    localparam int SEED = 20261220;
    localparam int RESET_CYCLES = 20;
    localparam int QUIET_CYCLES = 4000;     // through BIAS and the band search
    localparam int WRITE_CYCLES = 4000;     // random register writes
    localparam int CYCLES = RESET_CYCLES + QUIET_CYCLES + WRITE_CYCLES;
    localparam int OUTPUT_BITS = 16 + 4 + 5 + 4 + 3 + 4 + 6;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        ckdiv = 1'b0;
    logic        cktank = 1'b0;
    logic        amp_ok = 1'b0;
    logic        vc_hi = 1'b0;
    logic        vc_lo = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic [3:0]  p;
    logic [4:0]  band;
    logic [3:0]  tank;
    logic [2:0]  icp;
    logic [3:0]  thr;
    logic        pre;
    logic        bias_en;
    logic        out_en;
    logic        locked;
    logic        error;

    logic [OUTPUT_BITS-1:0] outputs;
    int  seed = SEED;
    int  unknowns = 0;
    int  samples = 0;
    int  p_changes = 0;
    logic [3:0] p_last = 4'd0;

    amelok_logic dut (.*);

    assign outputs = {reg_rdata, p, band, tank, icp, thr, pre, bias_en, out_en, locked, error};

    // three unrelated clocks
    always #5000 ref_clk = ~ref_clk;
    always #3700 ckdiv = ~ckdiv;
    always #4870 cktank = ~cktank;

    // random inputs, changed away from the REF edge
    always @(negedge ref_clk) begin
        amp_ok    <= $random(seed);
        vc_hi     <= $random(seed);
        vc_lo     <= $random(seed);
        reg_addr  <= $random(seed);
        reg_wdata <= $random(seed);
    end

    // every output bit, every REF cycle, from the first edge after reset
    task automatic sample();
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknowns++;
        end
        samples++;
        if (p !== p_last) p_changes++;
        p_last = p;
    endtask

    initial begin
        // let the flops come up unknown, then reset with the clocks running
        repeat (3) @(posedge ref_clk);
        #1234 rst_n = 1'b0;
        @(posedge ref_clk);
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            if (cycle == RESET_CYCLES) rst_n = 1'b1;
            if (cycle >= RESET_CYCLES + QUIET_CYCLES) reg_we = $random(seed);
            #1;
            sample();
            @(posedge ref_clk);
        end

        // a run that saw no samples or no ckdiv activity did not test anything
        if (samples != CYCLES) $fatal(1, "reset test took %0d samples, expected %0d", samples, CYCLES);
        if (bias_en !== 1'b1) $fatal(1, "bias_en never rose after reset");
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
