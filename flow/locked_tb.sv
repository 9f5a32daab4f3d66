// Routed logic from reset to LOCKED with the spread on, dumping its activity in LOCKED
`timescale 1ps / 1ps

module locked_tb;

    localparam real REF_PERIOD = 10000.0;
    localparam real RING_PERIOD = 1875.0;       // 533.3 MHz
    localparam real BAND_STEP = 0.045;
    localparam real BAND_CENTRE = 17.3;
    localparam int  TANK_CENTRE = 6;
    localparam int  LOCK_RANGE = 3;

    // Lock must come within 40 us of reset, and the dump starts 1 us into LOCKED so that
    // the spread's enable has crossed into ckdiv
    localparam int  LOCK_LIMIT_CYCLES = 4000;
    localparam int  SETTLE_CYCLES = 100;
    localparam int  WINDOW_CYCLES = 2000;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        ckdiv = 1'b0;
    logic        cktank = 1'b0;
    logic        amp_ok;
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

    amelok_logic dut (.*);

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    // tank swing in threshold steps, a flat top of three codes and 4 when beating
    function automatic int tank_distance(input logic [3:0] code);
        int distance;
        distance = int'(code) - TANK_CENTRE;
        return distance < 0 ? -distance : distance;
    endfunction

    function automatic int tank_level(input logic [3:0] code);
        int distance;
        distance = tank_distance(code);
        if (distance > LOCK_RANGE) return 4;
        if (distance <= 1) return 11;
        return 12 - distance;
    endfunction

    always @(thr, tank) amp_ok = int'(thr) <= tank_level(tank);

    // ring, divider and tank, one ring cycle at a time
    real tank_phase = 0.0;
    real next_toggle = 8.0;
    longint ring_cycles = 0;

    task automatic ring_cycle(input real period);
        real tank_cycles;
        #(period);
        ring_cycles++;
        if (bias_en === 1'b1) begin
            if (tank_distance(tank) <= LOCK_RANGE) tank_cycles = 3.0;
            else tank_cycles = 3.0 * (1.0 + 0.015 * (TANK_CENTRE - int'(tank)));
            tank_phase += tank_cycles;
            while (tank_phase >= next_toggle) begin
                cktank = ~cktank;
                next_toggle += 8.0;
            end
        end
    endtask

    // Once pre falls the loop holds ckdiv 100 ps after REF, with p ring cycles in its period.
    // Before that the ring runs at its band's own speed.
    initial begin
        int  modulus;
        real period;
        forever begin
            modulus = int'(p);
            if (bias_en !== 1'b1 || $isunknown(p) || modulus < 4) begin
                @(posedge ref_clk);
            end else if (pre === 1'b0) begin
                @(posedge ref_clk);
                #100;
                ckdiv = 1'b1;
                period = (REF_PERIOD - 300.0) / modulus;
                for (int cycle = 0; cycle < modulus; cycle++) begin
                    if (cycle == 2) ckdiv = 1'b0;
                    ring_cycle(period);
                end
            end else begin
                ckdiv = 1'b1;
                period = RING_PERIOD * (1.0 + BAND_STEP * (real'(band) - BAND_CENTRE));
                for (int cycle = 0; cycle < modulus; cycle++) begin
                    if (cycle == 2) ckdiv = 1'b0;
                    ring_cycle(period);
                end
            end
        end
    end

    // locked must stay high through the window
    bit     in_window = 1'b0;
    int     lock_drops = 0;
    longint window_div_edges = 0;

    always @(negedge locked) if (in_window) lock_drops++;
    always @(posedge ckdiv) if (in_window) window_div_edges++;

    initial begin
        string  vcd;
        int     cycles;
        longint ring_start;
        real    locked_at;
        real    window_start;
        real    ratio;
        real    spread_pct;

        if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd=FILE given");

        // The reset falls after time 0 so that every asynchronous reset sees its edge
        #1 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;

        // cold start
        cycles = 0;
        while (locked !== 1'b1 && cycles < LOCK_LIMIT_CYCLES) begin
            @(posedge ref_clk);
            cycles++;
        end
        if (locked !== 1'b1) $fatal(1, "LOCKED not reached within %0d REF cycles", LOCK_LIMIT_CYCLES);
        locked_at = $realtime;

        // LOCKED with the spread on. OpenSTA's VCD reader knows no $dumpon or $dumpoff, so the
        // dump starts here and the run ends with the window.
        repeat (SETTLE_CYCLES) @(posedge ref_clk);
        window_start = $realtime;
        ring_start = ring_cycles;
        in_window = 1'b1;
        $dumpfile(vcd);
        $dumpvars(0, dut);
        repeat (WINDOW_CYCLES) @(posedge ref_clk);
        in_window = 1'b0;

        // The loop holds one ckdiv edge a REF cycle, so the mean modulus over the window
        // is the ratio, and the down-spread must take it below 16/3.
        ratio = real'(ring_cycles - ring_start) / real'(window_div_edges);
        spread_pct = 100.0 * (1.0 - ratio / (16.0 / 3.0));
        $display("locked_us = %.3f", locked_at / 1.0e6);
        $display("window_start_us = %.3f", window_start / 1.0e6);
        $display("window_us = %.3f", ($realtime - window_start) / 1.0e6);
        $display("window_div_edges = %0d", window_div_edges);
        $display("window_lock_drops = %0d", lock_drops);
        $display("window_spread_pct = %.4f", spread_pct);
        $dumpflush;

        if (lock_drops != 0 || locked !== 1'b1) $fatal(1, "locked fell inside the window");
        if (window_div_edges < WINDOW_CYCLES - 2) $fatal(1, "ckdiv stalled inside the window");
        if (spread_pct < 0.1) $fatal(1, "the mean ratio shows no down-spread");
        $finish(0);
    end

endmodule
