// Self-checking test of the window checks: both signs, at and just past the
// tolerance, and a window without a ring count
`timescale 1ns / 1ps

module count_check_tb;

    logic [8:0]  length = 9'd256;
    logic [3:0]  tolerance = 4'd2;
    logic [8:0]  div_delta;
    logic [8:0]  tank_delta;
    logic [11:0] ring_delta;
    logic        ring_valid;
    logic        div_ok;
    logic signed [3:0] div_error;
    logic        tank_ok;

    int passed = 0;
    int failed = 0;

    count_check dut (.*);

    task automatic expect_tank(input int tank, input int ring, input bit valid, input bit ok);
        tank_delta = 9'(tank);
        ring_delta = 12'(ring);
        ring_valid = valid;
        #1;
        if (tank_ok === ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL tank %0d against ring %0d (valid %b): tank_ok %b, expected %b",
                     tank, ring, valid, tank_ok, ok);
        end
    endtask

    task automatic expect_div(input int count, input bit ok, input int error);
        div_delta = 9'(count);
        #1;
        if (div_ok === ok && int'(div_error) == error) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %0d ckdiv edges in %0d REF cycles: div_ok %b error %0d, expected %b %0d",
                     count, length, div_ok, div_error, ok, error);
        end
    endtask

    initial begin
        div_delta = 9'd256;

        // 1360 ring cycles are 4080 output cycles, 255 cktank counts exactly
        expect_tank(255, 1360, 1'b1, 1'b1);
        expect_tank(257, 1360, 1'b1, 1'b1);
        expect_tank(253, 1360, 1'b1, 1'b1);
        expect_tank(258, 1360, 1'b1, 1'b0);
        expect_tank(252, 1360, 1'b1, 1'b0);
        expect_tank(255, 1360, 1'b0, 1'b0);
        expect_tank(0, 1360, 1'b1, 1'b0);

        // half a count either way of the tolerance, ring side
        expect_tank(255, 1370, 1'b1, 1'b1);
        expect_tank(255, 1371, 1'b1, 1'b0);
        expect_tank(255, 1350, 1'b1, 1'b1);
        expect_tank(255, 1349, 1'b1, 1'b0);

        // one ckdiv edge either way, and the signed error clamped at both ends
        expect_div(256, 1'b1, 0);
        expect_div(257, 1'b1, 1);
        expect_div(255, 1'b1, -1);
        expect_div(258, 1'b0, 2);
        expect_div(254, 1'b0, -2);
        expect_div(263, 1'b0, 7);
        expect_div(270, 1'b0, 7);
        expect_div(248, 1'b0, -8);
        expect_div(0, 1'b0, -8);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0) $fatal(1, "%0d case(s) failed", failed);
        $finish(0);
    end

endmodule
