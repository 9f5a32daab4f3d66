// Amelok calibration and control logic. REF runs the registers, the sequencer,
// the band search, the tank trim and the lock windows. ckdiv runs the MASH and
// the spread that set p[3:0], and cktank only clocks a Gray counter. Every
// output on REF comes from a flop that reset sets. Groups that only calibration,
// the bus or a rare event use sit behind clock gates, so in LOCKED the clock
// reaches little more than the MASH, the spread and the window counters.

module amelok_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        ckdiv,
    input  logic        cktank,
    input  logic        amp_ok,
    input  logic        vc_hi,
    input  logic        vc_lo,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [3:0]  p,
    output logic [4:0]  band,
    output logic [3:0]  tank,
    output logic [2:0]  icp,
    output logic [3:0]  thr,
    output logic        pre,
    output logic        bias_en,
    output logic        out_en,
    output logic        locked,
    output logic        error
);

    // resets and asynchronous inputs
    logic ref_rst_n;
    logic div_rst_n;
    logic tank_rst_n;
    logic amp_ok_sync;
    logic vc_hi_sync;
    logic vc_lo_sync;

    reset_sync ref_reset  (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
    reset_sync div_reset  (.clk(ckdiv),   .rst_n(rst_n), .rst_n_sync(div_rst_n));
    reset_sync tank_reset (.clk(cktank),  .rst_n(rst_n), .rst_n_sync(tank_rst_n));

    sync2 amp_ok_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(amp_ok), .q(amp_ok_sync));
    sync2 vc_hi_synchroniser  (.clk(ref_clk), .rst_n(ref_rst_n), .d(vc_hi),  .q(vc_hi_sync));
    sync2 vc_lo_synchroniser  (.clk(ref_clk), .rst_n(ref_rst_n), .d(vc_lo),  .q(vc_lo_sync));

    // registers
    logic        manual;
    logic        spread_on;
    logic        dither;
    logic        gate;
    logic        manual_out_en;
    logic        restart;
    logic [3:0]  ratio_int;
    logic [23:0] ratio_frac;
    logic [15:0] spread_step;
    logic [15:0] spread_half;
    logic [4:0]  band_override;
    logic [3:0]  tank_override;
    logic [2:0]  icp_override;
    logic [3:0]  tolerance;
    logic        cross_busy;
    logic        cross_launch;
    logic [2:0]  cross_field;

    logic [2:0]  state;
    logic [2:0]  cause;
    logic [1:0]  attempts;
    logic [3:0]  level;
    logic        lock_lost;
    logic        trim_move;
    logic        band_changed;
    logic [8:0]  tank_delta;
    logic [8:0]  div_delta;
    logic [11:0] ring_delta;

    registers register_block (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .manual(manual),
        .spread_on(spread_on),
        .dither(dither),
        .gate(gate),
        .manual_out_en(manual_out_en),
        .restart(restart),
        .ratio_int(ratio_int),
        .ratio_frac(ratio_frac),
        .spread_step(spread_step),
        .spread_half(spread_half),
        .band_override(band_override),
        .tank_override(tank_override),
        .icp_override(icp_override),
        .tolerance(tolerance),
        .cross_busy(cross_busy),
        .cross_launch(cross_launch),
        .cross_field(cross_field),
        .state(state),
        .locked(locked),
        .error(error),
        .cause(cause),
        .attempts(attempts),
        .band(band),
        .tank(tank),
        .icp(icp),
        .level(level),
        .lock_lost(lock_lost),
        .trim_move(trim_move),
        .band_changed(band_changed),
        .tank_delta(tank_delta),
        .ring_delta(ring_delta),
        .div_delta(div_delta)
    );

    // REF to ckdiv: the ratio and the spread a register at a time, the mode
    // bits from flops with the outputs below
    logic [59:0] div_word;
    logic        word_loaded;
    logic        spread_ref;
    logic        dither_ref;
    logic        spread_allowed;

    // fields in the order of their registers: RATIO_INT, RATIO_FRAC_LOW,
    // RATIO_FRAC_HIGH, SPREAD_STEP, SPREAD_HALF
    word_cross #(
        .WIDTH(60),
        .FIELDS(5),
        .FIELD_MASKS({60'h000_0000_0000_ffff, 60'h000_0000_ffff_0000, 60'h0ff_0000_0000_0000,
                      60'h000_ffff_0000_0000, 60'hf00_0000_0000_0000}),
        .RESET_VALUE({4'd5, 24'h555555, 16'd282, 16'd1587})
    ) ratio_cross (
        .src_clk(ref_clk),
        .src_rst_n(ref_rst_n),
        .word({ratio_int, ratio_frac, spread_step, spread_half}),
        .field(cross_field),
        .launch(cross_launch),
        .busy(cross_busy),
        .dst_clk(ckdiv),
        .dst_rst_n(div_rst_n),
        .word_dst(div_word),
        .loaded(word_loaded)
    );

    // ckdiv domain
    logic        sample_request;
    logic        sample_acknowledge;
    logic [11:0] sample_sum;

    modulus divider_modulus (
        .ckdiv(ckdiv),
        .rst_n(div_rst_n),
        .ratio_int(div_word[59:56]),
        .ratio_frac(div_word[55:32]),
        .spread_step(div_word[31:16]),
        .spread_half(div_word[15:0]),
        .word_loaded(word_loaded),
        .hold(pre),
        .spread_on(spread_ref),
        .dither(dither_ref),
        .sample_request(sample_request),
        .sample_acknowledge(sample_acknowledge),
        .sample_sum(sample_sum),
        .p(p)
    );

    // counters read on REF, synchronised only around the window boundaries
    logic       count_enable;
    logic       count_clk;
    logic       sample_first;
    logic       sample_second;

    clock_gate count_gate (.clk(ref_clk), .enable(count_enable), .gated_clk(count_clk));

    gray_count div_counter (
        .src_clk(ckdiv), .src_rst_n(div_rst_n),
        .dst_clk(count_clk), .dst_rst_n(ref_rst_n),
        .sample_first(sample_first), .sample_second(sample_second),
        .delta(div_delta)
    );

    gray_count tank_counter (
        .src_clk(cktank), .src_rst_n(tank_rst_n),
        .dst_clk(count_clk), .dst_rst_n(ref_rst_n),
        .sample_first(sample_first), .sample_second(sample_second),
        .delta(tank_delta)
    );

    // windows and their checks
    logic       seq_restart;
    logic       band_restart;
    logic [8:0] window_length;
    logic       mark;
    logic       window_done;
    logic       ring_valid;
    logic       div_ok;
    logic signed [3:0] div_error;
    logic       tank_ok;

    window counting_window (
        .clk(ref_clk),
        .count_clk(count_clk),
        .rst_n(ref_rst_n),
        .restart(seq_restart | band_restart),
        .length(window_length),
        .sample_sum(sample_sum),
        .sample_acknowledge(sample_acknowledge),
        .count_enable(count_enable),
        .sample_first(sample_first),
        .sample_second(sample_second),
        .sample_request(sample_request),
        .mark(mark),
        .done(window_done),
        .ring_delta(ring_delta),
        .ring_valid(ring_valid)
    );

    count_check checks (
        .length(window_length),
        .tolerance(tolerance),
        .div_delta(div_delta),
        .tank_delta(tank_delta),
        .ring_delta(ring_delta),
        .ring_valid(ring_valid),
        .div_ok(div_ok),
        .div_error(div_error),
        .tank_ok(tank_ok)
    );

    // calibration
    logic       band_start;
    logic       band_done;
    logic       band_fail;
    logic [4:0] band_found;
    logic       band_long_window;
    logic       sweep_start;
    logic       sweep_done;
    logic       sweep_fail;
    logic       period_done;
    logic       track_enable;
    logic [3:0] trim_tank;
    logic [3:0] trim_thr;
    logic [2:0] table_icp;

    band_search search (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .start(band_start),
        .manual(manual),
        .band_override(band_override),
        .ratio({ratio_int, ratio_frac}),
        .window_done(window_done),
        .div_delta(div_delta),
        .window_restart(band_restart),
        .long_window(band_long_window),
        .band(band_found),
        .done(band_done),
        .fail(band_fail)
    );

    icp_table pump_table (.band(band_found), .icp(table_icp));

    tank_trim tank_trimming (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .sweep_start(sweep_start),
        .manual(manual),
        .tank_override(tank_override),
        .track_enable(track_enable),
        .mark(mark),
        .window_done(window_done),
        .window_pass(div_ok & tank_ok),
        .amp_ok(amp_ok_sync),
        .tank(trim_tank),
        .thr(trim_thr),
        .level(level),
        .sweep_done(sweep_done),
        .sweep_fail(sweep_fail),
        .move(trim_move),
        .period_done(period_done)
    );

    logic seq_pre;
    logic seq_out_en;
    logic seq_locked;
    logic seq_error;

    sequencer control (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .manual(manual),
        .restart(restart),
        .gate(gate),
        .manual_out_en(manual_out_en),
        .band_done(band_done),
        .band_fail(band_fail),
        .band_found(band_found),
        .band_long_window(band_long_window),
        .sweep_done(sweep_done),
        .sweep_fail(sweep_fail),
        .period_done(period_done),
        .window_done(window_done),
        .div_ok(div_ok),
        .div_error(div_error),
        .tank_ok(tank_ok),
        .vc_hi(vc_hi_sync),
        .vc_lo(vc_lo_sync),
        .state(state),
        .cause(cause),
        .attempts(attempts),
        .band_start(band_start),
        .sweep_start(sweep_start),
        .track_enable(track_enable),
        .window_restart(seq_restart),
        .window_length(window_length),
        .pre(seq_pre),
        .spread_allowed(spread_allowed),
        .out_en(seq_out_en),
        .locked(seq_locked),
        .error(seq_error),
        .lock_lost(lock_lost),
        .band_changed(band_changed)
    );

    // Band, tank and thr come straight from their own flops, which take the
    // overrides in manual mode, and the bias starts as REF leaves reset. The
    // other outputs and the mode bits for ckdiv are clocked only when one of
    // them is about to change. pre also holds p, so no decoding glitch reaches
    // a synchroniser.
    logic [8:0] outputs_next;
    logic [8:0] outputs_now;
    logic       output_clk;

    assign band    = band_found;
    assign tank    = trim_tank;
    assign thr     = trim_thr;
    assign bias_en = ref_rst_n;

    assign outputs_next = {manual ? icp_override : table_icp, seq_pre & ~manual, seq_out_en, seq_locked,
                           seq_error, spread_allowed & spread_on, dither};
    assign outputs_now  = {icp, pre, out_en, locked, error, spread_ref, dither_ref};

    clock_gate output_gate (.clk(ref_clk), .enable(outputs_next != outputs_now), .gated_clk(output_clk));

    always_ff @(posedge output_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            icp        <= 3'd4;
            pre        <= 1'b1;
            out_en     <= 1'b0;
            locked     <= 1'b0;
            error      <= 1'b0;
            spread_ref <= 1'b0;
            dither_ref <= 1'b0;
        end else begin
            {icp, pre, out_en, locked, error, spread_ref, dither_ref} <= outputs_next;
        end
    end

endmodule
