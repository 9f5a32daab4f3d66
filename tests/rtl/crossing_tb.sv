// Test of the ratio and spread crossing: random writes in bursts and gaps, with
// ckdiv stopped for a while, must all reach the ckdiv copy and read back as written
`timescale 1ps / 1ps

module crossing_tb;

    localparam int SEED = 20261223;
    localparam int WRITES = 3000;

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

    int seed = SEED;
    int failed = 0;
    bit ckdiv_running = 1'b1;

    // last value written to each of the five registers, as they read back
    logic [15:0] written [1:5];

    amelok_logic dut (.*);

    always #5000 ref_clk = ~ref_clk;
    always #3700 if (ckdiv_running) ckdiv = ~ckdiv;
    always #4870 cktank = ~cktank;

    function automatic logic [59:0] expected_word();
        return {written[1][3:0], written[3][7:0], written[2], written[4], written[5]};
    endfunction

    function automatic logic [15:0] as_read(input int address, input logic [15:0] data);
        if (address == 1) return {12'd0, data[3:0]};
        if (address == 3) return {8'd0, data[7:0]};
        return data;
    endfunction

    // every value the ckdiv copy takes must be made of values written to each field
    bit          history [1:5][0:65535];
    logic [15:0] parts [1:5];

    always @(dut.div_word) begin
        parts[1] = {12'd0, dut.div_word[59:56]};
        parts[2] = dut.div_word[47:32];
        parts[3] = {8'd0, dut.div_word[55:48]};
        parts[4] = dut.div_word[31:16];
        parts[5] = dut.div_word[15:0];
        if (rst_n) begin
            for (int address = 1; address <= 5; address++) begin
                if (!history[address][parts[address]]) begin
                    failed++;
                    $display("FAIL field %0d took %h, never written", address, parts[address]);
                end
            end
        end
    end

    task automatic write_register(input int address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr  = 5'(address);
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we    = 1'b0;
        written[address] = as_read(address, data);
        history[address][written[address]] = 1'b1;
    endtask

    initial begin
        int gap;
        int address;
        written[1] = 16'd5;
        written[2] = 16'h5555;
        written[3] = 16'h0055;
        written[4] = 16'd282;
        written[5] = 16'd1587;
        for (int k = 1; k <= 5; k++) history[k][written[k]] = 1'b1;

        #1 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (20) @(posedge ref_clk);

        for (int count = 0; count < WRITES; count++) begin
            // stop ckdiv now and then for up to 40 REF cycles
            if ($urandom(seed) % 200 == 0) begin
                ckdiv_running = 1'b0;
                fork
                    begin
                        repeat (1 + $urandom(seed) % 40) @(posedge ref_clk);
                        ckdiv_running = 1'b1;
                    end
                join_none
            end
            // back to back writes, short gaps and long ones
            gap = $urandom(seed) % 4 == 0 ? $urandom(seed) % 12 : 0;
            repeat (gap) @(posedge ref_clk);
            address = 1 + $urandom(seed) % 5;
            write_register(address, 16'($urandom(seed)));

            // Now and then three writes in a row to one register, so that the last
            // waits for the one in flight, then a quiet spell after which ckdiv
            // must hold every register
            if (count % 100 == 99) begin
                repeat (3) write_register(address, 16'($urandom(seed)));
                repeat (60) @(posedge ref_clk);
                if (dut.div_word !== expected_word()) begin
                    failed++;
                    $display("FAIL after write %0d: ckdiv copy %h, registers %h", count, dut.div_word,
                             expected_word());
                end
            end

            // a register reads back its last write at once
            @(negedge ref_clk);
            reg_addr = 5'(address);
            #1;
            if (reg_rdata !== written[address]) begin
                failed++;
                $display("FAIL register %0d reads %h after a write of %h", address, reg_rdata, written[address]);
            end
        end

        ckdiv_running = 1'b1;
        repeat (100) @(posedge ref_clk);
        if (dut.div_word !== expected_word()) begin
            failed++;
            $display("FAIL ckdiv copy %h, registers %h", dut.div_word, expected_word());
        end
        for (int k = 1; k <= 5; k++) begin
            @(negedge ref_clk);
            reg_addr = 5'(k);
            #1;
            if (reg_rdata !== written[k]) begin
                failed++;
                $display("FAIL register %0d reads %h, last written %h", k, reg_rdata, written[k]);
            end
        end

        $display("crossing: %0d writes, %0d failed", WRITES, failed);
        if (failed > 0) $fatal(1, "%0d check(s) failed", failed);
        $finish(0);
    end

endmodule
