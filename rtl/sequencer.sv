// Calibration sequencer on REF. After reset it starts the bias, searches the
// band with vctrl preset, closes the loop, waits for lock, trims the tank with
// the loop closed and then holds LOCKED, where the tank is tracked and every
// window is checked. Failures end in ERROR with the output off and the loop open.
// A relock with the tank code held checks the tank over LOCKED's own window,
// and a loss of lock soon after entering LOCKED drops the code and counts as a
// failed attempt, so a tank that beats just outside its range ends in ERROR.

module sequencer #(
    parameter int BIAS_CYCLES = 100,        // 1 us
    // The band search waits 8 us for the pump's preset whenever it starts. The pump bench, with
    // the V-to-I's input held at 0.575 V, presets vctrl from 0 V in 4.8 to 7.9 us at the corners;
    // in the top level the V-to-I follows vctrl, so the preset is slower and at tt and slow vctrl
    // is still short of vpre when the wait ends
    parameter int PRESET_CYCLES = 800,
    parameter int CLOSE_CYCLES = 16,
    parameter int LOCKWAIT_CYCLES = 1000,   // 10 us
    parameter int RAIL_CYCLES = 1000,       // 10 us
    parameter int ATTEMPTS = 3,
    parameter int LOCK_WINDOWS = 3,
    parameter int RELOCK_WINDOWS = 2,
    parameter int FRESH_WINDOWS = 3
) (
    input  logic       clk,
    input  logic       rst_n,

    // control register
    input  logic       manual,
    input  logic       restart,
    input  logic       gate,
    input  logic       manual_out_en,

    // band search and tank trim
    input  logic       band_done,
    input  logic       band_fail,
    input  logic [4:0] band_found,
    input  logic       band_long_window,
    input  logic       sweep_done,
    input  logic       sweep_fail,
    input  logic       period_done,

    // window checks and vctrl window
    input  logic       window_done,
    input  logic       div_ok,
    input  logic signed [3:0] div_error,
    input  logic       tank_ok,
    input  logic       vc_hi,
    input  logic       vc_lo,

    output logic [2:0] state,
    output logic [2:0] cause,
    output logic [1:0] attempts,
    output logic       band_start,
    output logic       sweep_start,
    output logic       track_enable,
    output logic       window_restart,
    output logic [8:0] window_length,
    output logic       pre,
    output logic       spread_allowed,
    output logic       out_en,
    output logic       locked,
    output logic       error,
    output logic       lock_lost,
    output logic       band_changed
);

    localparam logic [2:0] BIAS     = 3'd0;
    localparam logic [2:0] BAND     = 3'd1;
    localparam logic [2:0] CLOSE    = 3'd2;
    localparam logic [2:0] LOCKWAIT = 3'd3;
    localparam logic [2:0] TANK     = 3'd4;
    localparam logic [2:0] LOCKED   = 3'd5;
    localparam logic [2:0] ERROR    = 3'd6;
    localparam logic [2:0] MANUAL   = 3'd7;

    localparam logic [2:0] CAUSE_NONE = 3'd0;
    localparam logic [2:0] CAUSE_RING = 3'd1;
    localparam logic [2:0] CAUSE_LOCK = 3'd2;
    localparam logic [2:0] CAUSE_TANK = 3'd3;

    logic [9:0] timer;
    logic       rail;
    logic       rail_seen;
    logic       rail_held;
    logic [1:0] good_windows;
    logic signed [3:0] slip;
    logic signed [3:0] slip_next;
    logic       window_good;
    logic       tank_valid;
    logic       was_locked;
    logic       band_known;
    logic [4:0] band_last;
    logic       lockwait_failed;
    logic       fresh;
    logic       interrupted;
    logic       enable;
    logic       sequencer_clk;

    assign rail      = vc_hi | vc_lo;
    // In LOCKED the timer counts the cycles with vctrl at a rail. LOCKWAIT
    // needs no count of its own, because its timeout is no longer.
    assign rail_held = rail && timer == '0;

    assign lockwait_failed = timer == '0;

    // the first windows after entering LOCKED, counted as LOCKWAIT's are
    assign fresh = 32'(good_windows) < FRESH_WINDOWS;

    // A locked loop never slips a cycle, so the ckdiv count over the whole run of
    // windows must stay within one edge of REF's. Per window, a ring 2 % off would pass.
    assign slip_next   = slip + div_error;
    assign window_good = div_ok && slip_next >= -4'sd1 && slip_next <= 4'sd1
                      && !rail_seen && !rail && (tank_ok || !tank_valid);

    always_comb begin
        case (state)
            TANK:     window_length = 9'd39;
            LOCKED:   window_length = 9'd256;
            LOCKWAIT: window_length = tank_valid ? 9'd256 : 9'd64;
            BAND:     window_length = band_long_window ? 9'd128 : 9'd64;
            default:  window_length = 9'd64;
        endcase
    end

    assign pre            = state == BIAS || state == BAND || state == ERROR;
    assign spread_allowed = state == LOCKED || state == MANUAL;
    assign track_enable   = state == LOCKED;
    assign locked         = state == LOCKED;
    assign error          = state == ERROR;
    assign out_en         = state == LOCKED
                         || (state == MANUAL && manual_out_en)
                         || ((state == CLOSE || state == LOCKWAIT) && was_locked && !gate);

    // LOCKED and ERROR wait for events, so the sequencer is clocked only on them
    assign enable = !(state == LOCKED || state == ERROR) || window_done || rail
                 || (state == LOCKED && timer != 10'(RAIL_CYCLES - 1))
                 || restart || manual || period_done
                 || band_start || sweep_start || window_restart || lock_lost || band_changed;

    clock_gate sequencer_gate (.clk(clk), .enable(enable), .gated_clk(sequencer_clk));

    always_ff @(posedge sequencer_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= BIAS;
            cause          <= CAUSE_NONE;
            attempts       <= '0;
            timer          <= 10'(BIAS_CYCLES - 1);
            band_start     <= 1'b0;
            sweep_start    <= 1'b0;
            window_restart <= 1'b0;
            lock_lost      <= 1'b0;
            band_changed   <= 1'b0;
            rail_seen      <= 1'b0;
            good_windows   <= '0;
            slip           <= '0;
            tank_valid     <= 1'b0;
            was_locked     <= 1'b0;
            band_known     <= 1'b0;
            band_last      <= '0;
            interrupted    <= 1'b1;
        end else begin
            band_start     <= 1'b0;
            sweep_start    <= 1'b0;
            window_restart <= 1'b0;
            lock_lost      <= 1'b0;
            band_changed   <= 1'b0;

            // a tracking period counts only when LOCKED held for all of it
            if (state != LOCKED) interrupted <= 1'b1;

            if (manual) begin
                state      <= MANUAL;
                was_locked <= 1'b0;
            end else if (restart || state == MANUAL) begin
                state      <= BIAS;
                timer      <= 10'(BIAS_CYCLES - 1);
                cause      <= CAUSE_NONE;
                attempts   <= '0;
                tank_valid <= 1'b0;
                was_locked <= 1'b0;
            end else begin
                case (state)
                    BIAS: begin
                        if (timer == '0) begin
                            state      <= BAND;
                            timer      <= 10'(PRESET_CYCLES);
                        end else begin
                            timer <= timer - 10'd1;
                        end
                    end

                    // vctrl settles to the preset, then the search starts
                    BAND: begin
                        if (timer != '0) begin
                            timer      <= timer - 10'd1;
                            band_start <= timer == 10'd1;
                        end
                        if (band_done) begin
                            if (band_fail) begin
                                state <= ERROR;
                                cause <= CAUSE_RING;
                            end else begin
                                state        <= CLOSE;
                                timer        <= 10'(CLOSE_CYCLES - 1);
                                band_changed <= band_known && band_found != band_last;
                                band_known   <= 1'b1;
                                band_last    <= band_found;
                            end
                        end
                    end

                    // the MASH takes over p before the lock windows start
                    CLOSE: begin
                        if (timer == '0) begin
                            state          <= LOCKWAIT;
                            timer          <= 10'(LOCKWAIT_CYCLES - 1);
                            window_restart <= 1'b1;
                            good_windows   <= '0;
                            slip           <= '0;
                            rail_seen      <= rail;
                        end else begin
                            timer <= timer - 10'd1;
                        end
                    end

                    // Windows in a row with counts and vctrl in order declare lock. A
                    // relock keeps the tank code, so it needs the tank count as well,
                    // over windows as long as LOCKED's.
                    LOCKWAIT: begin
                        if (lockwait_failed) begin
                            was_locked <= 1'b0;
                            tank_valid <= 1'b0;
                            if (32'(attempts) + 1 >= ATTEMPTS) begin
                                state <= ERROR;
                                cause <= CAUSE_LOCK;
                            end else begin
                                state      <= BAND;
                                attempts   <= attempts + 2'd1;
                                timer      <= 10'(PRESET_CYCLES);
                            end
                        end else begin
                            timer <= timer - 10'd1;
                            if (window_done) begin
                                rail_seen <= rail;
                                if (window_good) begin
                                    slip         <= slip_next;
                                    good_windows <= good_windows + 2'd1;
                                    if (32'(good_windows) + 1 >= (tank_valid ? RELOCK_WINDOWS : LOCK_WINDOWS)) begin
                                        window_restart <= 1'b1;
                                        if (tank_valid) begin
                                            state          <= LOCKED;
                                            timer          <= 10'(RAIL_CYCLES - 1);
                                            was_locked     <= 1'b1;
                                            good_windows <= '0;
                                        end else begin
                                            state       <= TANK;
                                            sweep_start <= 1'b1;
                                        end
                                    end
                                end else begin
                                    good_windows <= '0;
                                    slip         <= '0;
                                end
                            end else if (rail) begin
                                rail_seen <= 1'b1;
                            end
                        end
                    end

                    TANK: begin
                        if (sweep_done) begin
                            if (sweep_fail) begin
                                state <= ERROR;
                                cause <= CAUSE_TANK;
                            end else begin
                                state          <= LOCKED;
                                timer          <= 10'(RAIL_CYCLES - 1);
                                tank_valid     <= 1'b1;
                                was_locked     <= 1'b1;
                                window_restart <= 1'b1;
                                good_windows <= '0;
                                interrupted    <= 1'b0;
                            end
                        end
                    end

                    // A ring out of pump range goes back to the band search. A failed
                    // window relocks with the code held, unless LOCKED has only just
                    // been entered: then the code is suspect, TANK must run again and
                    // the loss counts as an attempt. Only a whole tracking period in
                    // LOCKED clears the attempts.
                    LOCKED: begin
                        if (period_done) begin
                            if (!interrupted) attempts <= '0;
                            interrupted <= 1'b0;
                        end
                        timer <= rail ? timer - 10'd1 : 10'(RAIL_CYCLES - 1);
                        if (rail_held) begin
                            state      <= BAND;
                            timer      <= 10'(PRESET_CYCLES);
                            lock_lost  <= 1'b1;
                            was_locked <= 1'b0;
                            tank_valid <= 1'b0;
                        end else if (window_done && !(div_ok && tank_ok)) begin
                            lock_lost <= 1'b1;
                            if (fresh && 32'(attempts) + 1 >= ATTEMPTS) begin
                                state      <= ERROR;
                                cause      <= CAUSE_LOCK;
                                tank_valid <= 1'b0;
                            end else begin
                                state <= CLOSE;
                                timer <= 10'(CLOSE_CYCLES - 1);
                                if (fresh) begin
                                    attempts   <= attempts + 2'd1;
                                    tank_valid <= 1'b0;
                                end
                            end
                        end else if (window_done && fresh) begin
                            good_windows <= good_windows + 2'd1;
                        end
                    end

                    ERROR: begin
                    end

                    default: state <= BIAS;
                endcase
            end
        end
    end

endmodule
