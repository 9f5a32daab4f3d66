// Window checks: ckdiv edges against REF cycles, and the tank count against
// three times the ring's. One cktank count is 16 output cycles.

module count_check (
    input  logic [8:0]  length,
    input  logic [3:0]  tolerance,      // cktank counts
    input  logic [8:0]  div_delta,
    input  logic [8:0]  tank_delta,
    input  logic [11:0] ring_delta,
    input  logic        ring_valid,
    output logic        div_ok,
    output logic signed [3:0] div_error,   // ckdiv edges over REF cycles, clamped
    output logic        tank_ok
);

    logic signed [19:0] tank_cycles;
    logic signed [19:0] expected;
    logic signed [19:0] difference;
    logic signed [19:0] magnitude;
    logic        [9:0]  div_extended;
    logic        [9:0]  length_extended;
    logic signed [10:0] div_difference;

    assign div_extended    = {1'b0, div_delta};
    assign length_extended = {1'b0, length};
    assign div_ok = div_extended + 10'd1 >= length_extended && div_extended <= length_extended + 10'd1;

    assign div_difference = $signed({1'b0, div_extended}) - $signed({1'b0, length_extended});
    assign div_error = div_difference > 11'sd7 ? 4'sd7
                     : div_difference < -11'sd8 ? -4'sd8
                     : 4'(div_difference);

    assign tank_cycles = 20'(tank_delta) <<< 4;
    assign expected    = 20'(ring_delta) * 20'sd3;
    assign difference  = tank_cycles - expected;
    assign magnitude   = difference < 0 ? -difference : difference;
    assign tank_ok     = ring_valid && magnitude <= (20'(tolerance) <<< 4);

endmodule
