// Self-checking testbench for the MASH 1-1 modulator
`timescale 1ns / 1ps

module mash_tb;

    localparam int CYCLES = 3 * 2 ** 16;
    localparam int TRACE = 4096;
    localparam real PERIOD = 7.5;
    localparam real TOLERANCE = 2.0;
    localparam logic [3:0] RESET_MODULUS = 4'd5;

    logic        ckdiv = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  ratio_int = 4'd5;
    logic [23:0] ratio_frac = 24'h555555;
    logic        dither = 1'b0;
    logic [3:0]  p;

    int passed = 0;
    int failed = 0;
    int off_edge = 0;
    realtime last_rise = 0.0;

    logic [3:0] trace [TRACE];
    logic [3:0] undithered [TRACE];

    mash #(.RESET_MODULUS(RESET_MODULUS)) dut (.*);

    always #(PERIOD / 2.0) ckdiv = ~ckdiv;

    // p must move only in the time step of a rising edge
    always @(posedge ckdiv) last_rise = $realtime;

    always @(p) begin
        if (rst_n && $realtime != last_rise) begin
            off_edge++;
        end
    end

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    task automatic run(input string name, input logic [3:0] integer_part,
                       input logic [23:0] fraction, input logic dither_on);
        longint sum = 0;
        int     lowest = 15;
        int     highest = 0;
        real    ratio;
        real    error;

        ratio = integer_part + real'(fraction) / 2.0 ** 24;

        // reset, released away from the rising edge
        @(negedge ckdiv);
        rst_n = 1'b0;
        ratio_int = integer_part;
        ratio_frac = fraction;
        dither = dither_on;
        repeat (2) @(negedge ckdiv);
        rst_n = 1'b1;

        // count the moduli
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge ckdiv);
            sum += p;
            if (p < lowest) lowest = p;
            if (p > highest) highest = p;
            if (cycle < TRACE) trace[cycle] = p;
        end

        error = real'(sum) - ratio * CYCLES;
        check({name, " mean"}, error <= TOLERANCE && error >= -TOLERANCE,
              $sformatf("mean %.6f against %.6f, sum off by %.4f over %0d cycles",
                        real'(sum) / CYCLES, ratio, error, CYCLES));
        check({name, " range"}, lowest >= 4 && highest <= 7,
              $sformatf("moduli %0d to %0d", lowest, highest));
    endtask

    initial begin
        int differ;

        // reset value
        repeat (2) @(negedge ckdiv);
        check("reset", p === RESET_MODULUS, $sformatf("p = %0d in reset", p));

        // ratios
        run("16/3", 4'd5, 24'h555555, 1'b0);
        for (int cycle = 0; cycle < TRACE; cycle++) undithered[cycle] = trace[cycle];

        run("5.307", 4'd5, 24'h4e978d, 1'b0);

        run("16/3 dither", 4'd5, 24'h555555, 1'b1);
        differ = 0;
        for (int cycle = 0; cycle < TRACE; cycle++) begin
            if (trace[cycle] !== undithered[cycle]) differ++;
        end
        check("dither effect", differ > 0,
              $sformatf("%0d of the first %0d moduli differ from the undithered run", differ, TRACE));

        check("edge", off_edge == 0,
              $sformatf("%0d changes of p away from a rising edge", off_edge));

        if (failed > 0) begin
            $fatal(1, "%0d case(s) failed", failed);
        end
        $finish(0);
    end

    // The summary goes in a final block so that it stays the last line, even after $fatal.
    final $display("%0d passed, %0d failed", passed, failed);

endmodule
