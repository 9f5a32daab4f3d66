// Self-checking test of amelok_logic in a behavioural environment: an ideal loop
// that holds ckdiv on REF once pre falls, a ring whose period follows the band,
// and a tank that follows three times the ring only inside a lock range of codes.
`timescale 1ps / 1ps

module logic_tb;

    localparam real REF_PERIOD = 10000.0;
    localparam real RING_PERIOD = 1875.0;       // 533.3 MHz
    localparam real BAND_STEP = 0.045;
    localparam int  TANK_CENTRE = 6;
    localparam int  LOCKED_WINDOW = 256;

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

    // environment knobs
    real band_centre = 17.3;    // the ring's band at 533.3 MHz, so band 17 is the nearer
    int  tank_shift = 0;        // moves the tank's lock range and swing peak
    int  lock_range = 3;        // codes either side that follow three times the ring
    bit  loop_broken = 1'b0;    // the loop never locks

    int passed = 0;
    int failed = 0;

    // N and the spread depth D, both as ratios, read from the registers after reset
    real ratio_n = 0.0;
    real depth_d = 0.0;

    amelok_logic dut (.*);

    // pump code by band, as the charge pump document gives it
    function automatic int table_icp(input int band_code);
        return band_code <= 13 ? 5 : 4;
    endfunction

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    // tank swing as threshold steps: flat top of three codes, 4 when beating
    function automatic int tank_level(input int code);
        int distance;
        distance = code - TANK_CENTRE - tank_shift;
        if (distance < 0) distance = -distance;
        if (distance > lock_range) return 4;
        if (distance <= 1) return 11;
        return 12 - distance;
    endfunction

    function automatic bit tank_follows(input int code);
        int distance;
        distance = code - TANK_CENTRE - tank_shift;
        if (distance < 0) distance = -distance;
        return distance <= lock_range;
    endfunction

    // the knobs are read inside the function, so they are named in the list
    always @(thr, tank, tank_shift, lock_range) amp_ok = int'(thr) <= tank_level(int'(tank));

    // ring, divider and tank, one ring cycle at a time
    real    tank_phase = 0.0;
    real    next_toggle = 8.0;
    longint ring_cycles = 0;

    task automatic ring_cycle(input real period);
        real tank_cycles;
        #(period);
        ring_cycles++;
        if (bias_en === 1'b1) begin
            // a tank with no lock range at all runs 10 % off
            if (lock_range < 0) tank_cycles = 3.3;
            else if (tank_follows(int'(tank))) tank_cycles = 3.0;
            else tank_cycles = 3.0 * (1.0 + 0.015 * (TANK_CENTRE + tank_shift - int'(tank)));
            tank_phase += tank_cycles;
            while (tank_phase >= next_toggle) begin
                cktank = ~cktank;
                next_toggle += 8.0;
            end
        end
    endtask

    initial begin
        int  modulus;
        real period;
        forever begin
            modulus = int'(p);
            if (bias_en !== 1'b1 || modulus < 4) begin
                @(posedge ref_clk);
            end else if (pre === 1'b0 && !loop_broken) begin
                // in lock: ckdiv 100 ps after REF, p ring cycles in each period
                @(posedge ref_clk);
                #100;
                ckdiv = 1'b1;
                period = (REF_PERIOD - 300.0) / modulus;
                for (int cycle = 0; cycle < modulus; cycle++) begin
                    if (cycle == 2) ckdiv = 1'b0;
                    ring_cycle(period);
                end
            end else begin
                // preset or broken loop: the ring runs at its band's own speed
                ckdiv = 1'b1;
                period = RING_PERIOD * (1.0 + BAND_STEP * (real'(band) - band_centre));
                if (loop_broken && pre === 1'b0) period = period * 1.10;
                for (int cycle = 0; cycle < modulus; cycle++) begin
                    if (cycle == 2) ckdiv = 1'b0;
                    ring_cycle(period);
                end
            end
        end
    end

    // spread depth and period, read from the profile on ckdiv
    int     peak_offset = 0;
    longint div_cycles = 0;
    longint sweep_start = -1;
    longint sweep_cycles = -1;
    int     offset_last = 0;

    always @(posedge ckdiv) begin
        int offset;
        offset = int'(dut.divider_modulus.offset);
        div_cycles++;
        if (offset > peak_offset) peak_offset = offset;
        // the sweep runs from one zero of the offset to the next
        if (offset_last == 0 && offset != 0 && sweep_start < 0) sweep_start = div_cycles - 1;
        if (offset_last != 0 && offset == 0 && sweep_start >= 0 && sweep_cycles < 0) begin
            sweep_cycles = div_cycles - sweep_start;
        end
        offset_last = offset;
    end

    // Ring cycles in every window of LOCKED_WINDOW REF cycles while locked is high.
    // A down-spread keeps each count within (N - D) W to N W, and the MASH 1-1
    // moves a window's count by less than two cycles either way.
    int     locked_windows = 0;
    int     windows_outside = 0;
    longint fewest_cycles = 0;
    longint most_cycles = 0;
    int     window_phase = -1;
    longint window_start = 0;

    function automatic bit ring_count_inside(input longint count);
        return real'(count) > (ratio_n - depth_d) * LOCKED_WINDOW - 2.0
            && real'(count) < ratio_n * LOCKED_WINDOW + 2.0;
    endfunction

    always @(posedge ref_clk) begin
        longint count;
        if (locked !== 1'b1) begin
            window_phase = -1;
        end else if (window_phase < 0) begin
            window_phase = 0;
            window_start = ring_cycles;
        end else if (++window_phase == LOCKED_WINDOW) begin
            count = ring_cycles - window_start;
            if (!ring_count_inside(count)) windows_outside++;
            if (locked_windows == 0 || count < fewest_cycles) fewest_cycles = count;
            if (locked_windows == 0 || count > most_cycles) most_cycles = count;
            locked_windows++;
            window_phase = 0;
            window_start = ring_cycles;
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

    task automatic write_register(input logic [4:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we    = 1'b0;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1 data = reg_rdata;
    endtask

    task automatic restart(input int shift, input int range, input bit broken);
        tank_shift  = shift;
        lock_range  = range;
        loop_broken = broken;
        #1 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;
    endtask

    // wait up to a number of REF cycles for a state, return the cycles taken
    task automatic wait_state(input logic [2:0] wanted, input int limit, output int cycles);
        cycles = 0;
        while (dut.state !== wanted && cycles < limit) begin
            @(posedge ref_clk);
            cycles++;
        end
    endtask

    initial begin
        logic [15:0] value;
        logic [15:0] fraction_low;
        logic [15:0] step;
        int cycles;
        int fewest_reported;
        int most_reported;
        int reports_outside;
        int band_misses;
        int icp_misses;
        string band_detail;
        string icp_detail;

        // cold start
        restart(0, 3, 1'b0);
        check("reset outputs", out_en === 1'b0 && locked === 1'b0 && pre === 1'b1,
              $sformatf("out_en %b locked %b pre %b", out_en, locked, pre));
        read_register(5'h01, value);
        ratio_n = real'(value);
        read_register(5'h02, fraction_low);
        read_register(5'h03, value);
        ratio_n += (real'(value) * 65536.0 + real'(fraction_low)) / 2.0 ** 24;
        read_register(5'h04, step);
        read_register(5'h05, value);
        depth_d = real'(step) * real'(value) / 2.0 ** 24;
        wait_state(3'd5, 3000, cycles);
        check("cold start", dut.state === 3'd5 && cycles < 2700,
              $sformatf("LOCKED after %0d REF cycles", cycles));
        @(posedge ref_clk);
        @(posedge ref_clk);
        check("band", band === 5'd17, $sformatf("band %0d, nearer of 17 and 18 is 17", band));
        check("icp", icp === 3'd4, $sformatf("icp %0d for band 17", icp));
        check("tank", tank === 4'(TANK_CENTRE), $sformatf("tank %0d, centre of the flat top %0d",
              tank, TANK_CENTRE));
        check("locked outputs", out_en === 1'b1 && locked === 1'b1 && pre === 1'b0 && error === 1'b0,
              $sformatf("out_en %b locked %b pre %b error %b", out_en, locked, pre, error));

        // Spread on, no loss of lock over 4000 REF cycles. RING_WINDOW is read every
        // cycle once LOCKED's second window has been reported.
        fewest_reported = 65535;
        most_reported = 0;
        reports_outside = 0;
        for (int cycle = 0; cycle < 4000; cycle++) begin
            read_register(5'h0e, value);
            if (cycle >= 2 * LOCKED_WINDOW) begin
                if (!ring_count_inside(longint'(value))) reports_outside++;
                if (int'(value) < fewest_reported) fewest_reported = int'(value);
                if (int'(value) > most_reported) most_reported = int'(value);
            end
        end
        read_register(5'h0a, value);
        check("spread lock", value === 16'd0 && dut.state === 3'd5,
              $sformatf("%0d losses of lock, state %0d", value, dut.state));
        check("spread depth", peak_offset == 282 * 1587,
              $sformatf("peak offset %0d, %.4f %% of 16/3", peak_offset,
                        100.0 * peak_offset / 2.0 ** 24 / (16.0 / 3.0)));
        check("spread rate", sweep_cycles == 2 * 1587,
              $sformatf("%0d ckdiv cycles a sweep, %.2f kHz at 100 MHz", sweep_cycles,
                        1.0e5 / sweep_cycles));
        check("ring count", reports_outside == 0,
              $sformatf("RING_WINDOW %0d to %0d with the spread on, %0d reads outside %.1f to %.1f",
                        fewest_reported, most_reported, reports_outside,
                        (ratio_n - depth_d) * LOCKED_WINDOW - 2.0, ratio_n * LOCKED_WINDOW + 2.0));
        check("ring count low", real'(fewest_reported) < (ratio_n - depth_d / 2.0) * LOCKED_WINDOW,
              $sformatf("lowest RING_WINDOW %0d against %.1f at half the depth", fewest_reported,
                        (ratio_n - depth_d / 2.0) * LOCKED_WINDOW));

        // tank drifts two codes up: the trim follows one code at a time
        tank_shift = 2;
        repeat (11000) @(posedge ref_clk);
        read_register(5'h0b, value);
        check("tracking", tank === 4'(TANK_CENTRE + 1) && value === 16'd3,
              $sformatf("tank %0d after %0d moves, expected %0d after 3", tank, value,
                        TANK_CENTRE + 1));
        read_register(5'h0a, value);
        check("tracking lock", value === 16'd0, $sformatf("%0d losses of lock", value));

        // vctrl at a rail for more than 10 us goes back to the band search
        vc_hi = 1'b1;
        repeat (1010) @(posedge ref_clk);
        vc_hi = 1'b0;
        read_register(5'h0a, value);
        check("rail", dut.state === 3'd1 && value === 16'd1,
              $sformatf("state %0d, %0d losses of lock", dut.state, value));
        wait_state(3'd5, 4000, cycles);
        check("relock", dut.state === 3'd5, $sformatf("LOCKED again after %0d REF cycles", cycles));

        // manual mode
        write_register(5'h06, {4'd0, 3'd2, 4'd9, 5'd3});
        write_register(5'h00, 16'h001b);
        repeat (3) @(posedge ref_clk);
        check("manual", band === 5'd3 && tank === 4'd9 && icp === 3'd2 && pre === 1'b0
              && out_en === 1'b1 && dut.state === 3'd7,
              $sformatf("band %0d tank %0d icp %0d pre %b out_en %b", band, tank, icp, pre, out_en));

        // no tank code follows
        restart(0, -1, 1'b0);
        wait_state(3'd6, 4000, cycles);
        read_register(5'h08, value);
        check("no tank code", dut.state === 3'd6 && value[7:5] === 3'd3 && error === 1'b1
              && out_en === 1'b0 && pre === 1'b1,
              $sformatf("state %0d cause %0d error %b out_en %b pre %b", dut.state, value[7:5],
                        error, out_en, pre));

        // a loop that never locks ends in ERROR after three attempts
        restart(0, 3, 1'b1);
        wait_state(3'd6, 9000, cycles);
        read_register(5'h08, value);
        check("three attempts", dut.state === 3'd6 && value[7:5] === 3'd2 && cycles > 4000,
              $sformatf("state %0d cause %0d after %0d REF cycles", dut.state, value[7:5], cycles));

        // the upper of the last two bands is the nearer here
        band_centre = 17.7;
        restart(0, 3, 1'b0);
        wait_state(3'd5, 3000, cycles);
        repeat (2) @(posedge ref_clk);
        check("upper band", dut.state === 3'd5 && band === 5'd18 && icp === 3'd4,
              $sformatf("band %0d icp %0d, nearer of 17 and 18 is 18", band, icp));

        // Drift down: the first search goes up and comes back, and the next one
        // takes the other side (2 moves, then 3)
        tank_shift = -2;
        repeat (21000) @(posedge ref_clk);
        read_register(5'h0b, value);
        check("tracking down", tank === 4'(TANK_CENTRE - 1) && value === 16'd5,
              $sformatf("tank %0d after %0d moves, expected %0d after 5", tank, value,
                        TANK_CENTRE - 1));
        read_register(5'h0a, value);
        check("tracking down lock", value === 16'd0, $sformatf("%0d losses of lock", value));

        // loss of lock with gating off keeps the output, with gating on drops it
        write_register(5'h00, 16'h0002);
        lock_range = -1;
        repeat (600) @(posedge ref_clk);
        read_register(5'h0a, value);
        check("ungated loss", (dut.state === 3'd2 || dut.state === 3'd3) && out_en === 1'b1
              && value === 16'd1,
              $sformatf("state %0d out_en %b, %0d losses of lock", dut.state, out_en, value));
        write_register(5'h00, 16'h000a);
        repeat (3) @(posedge ref_clk);
        check("gated loss", dut.state === 3'd3 && out_en === 1'b0,
              $sformatf("state %0d out_en %b", dut.state, out_en));

        // a restart in the middle of the band search starts the search again
        band_centre = 17.3;
        restart(0, 3, 1'b0);
        wait_state(3'd1, 200, cycles);
        repeat (300) @(posedge ref_clk);
        write_register(5'h00, 16'h002a);
        wait_state(3'd5, 3000, cycles);
        check("restart in BAND", dut.state === 3'd5 && cycles > 1550 && band === 5'd17,
              $sformatf("LOCKED %0d REF cycles after the restart, band %0d", cycles, band));

        // the band search at every band, and the pump code that the table gives it
        band_misses = 0;
        icp_misses = 0;
        band_detail = "";
        icp_detail = "";
        for (int wanted = 0; wanted < 32; wanted++) begin
            band_centre = real'(wanted) + 0.3;
            restart(0, 3, 1'b0);
            wait_state(3'd2, 3000, cycles);
            repeat (2) @(posedge ref_clk);
            if (band !== 5'(wanted)) begin
                band_misses++;
                band_detail = {band_detail, $sformatf(" %0d (found %0d)", wanted, band)};
            end
            if (icp !== 3'(table_icp(int'(band)))) begin
                icp_misses++;
                icp_detail = {icp_detail, $sformatf(" band %0d (icp %0d, table %0d)", band, icp,
                                                    table_icp(int'(band)))};
            end
        end
        if (band_misses == 0) band_detail = " none";
        if (icp_misses == 0) icp_detail = " none";
        check("band at every band", band_misses == 0, {"bands 0 to 31, missed:", band_detail});
        check("icp at every band", icp_misses == 0, {"bands 0 to 31, off the table:", icp_detail});

        check("ring in LOCKED", locked_windows > 0 && windows_outside == 0,
              $sformatf("%0d windows of %0d REF cycles while locked, %0d to %0d ring cycles, %0d outside %.1f to %.1f",
                        locked_windows, LOCKED_WINDOW, fewest_cycles, most_cycles, windows_outside,
                        (ratio_n - depth_d) * LOCKED_WINDOW - 2.0, ratio_n * LOCKED_WINDOW + 2.0));

        if (failed > 0) $fatal(1, "%0d case(s) failed", failed);
        $finish(0);
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
