// Tank trim. In TANK every code gets one counting window, during which the
// threshold search reads its level, and the choice is made as the codes come
// in: the centre of the first run of passing codes at the highest level is
// kept. In LOCKED the current code is measured again every TRACK_WINDOWS windows
// spent in LOCKED, and after a drop of one threshold step the code moves one
// step at a time in one direction only, back at once when the level does not
// improve, and at most MAX_MOVES away.

module tank_trim #(
    parameter int TRACK_WINDOWS = 39,      // 99.8 us of LOCKED's 256-cycle windows
    parameter int MAX_MOVES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sweep_start,
    input  logic       manual,
    input  logic [3:0] tank_override,
    input  logic       track_enable,
    input  logic       mark,
    input  logic       window_done,
    input  logic       window_pass,
    input  logic       amp_ok,
    output logic [3:0] tank,
    output logic [3:0] thr,
    output logic [3:0] level,
    output logic       sweep_done,
    output logic       sweep_fail,
    output logic       move,
    output logic       period_done
);

    typedef enum logic [2:0] {
        IDLE,
        SWEEP,
        CHOOSE,
        TRACK_MEASURE,
        TRACK_STEP
    } trim_t;

    trim_t       trim;
    logic [5:0]  timer;
    logic        started;
    logic        swept;
    logic [3:0]  reported;
    logic [3:0]  first;
    logic [3:0]  last;
    logic        any_pass;
    logic        run_open;
    logic [3:0]  reference;
    logic [3:0]  current;
    logic        retried;
    logic [1:0]  moves_out;
    logic        upward;
    logic        search_start;
    logic        search_done;
    logic [3:0]  search_level;
    logic [3:0]  next_code;
    logic        next_in_range;
    logic        trim_clk;

    level_search threshold (
        .clk(clk),
        .rst_n(rst_n),
        .start(search_start),
        .amp_ok(amp_ok),
        .thr(thr),
        .done(search_done),
        .level(search_level)
    );

    // During the sweep, current holds the level of the code last measured and
    // reference the highest level among passing codes. From then on current is
    // the level of the code in use. A window is reported after the next code
    // has been set, except for the last one.
    assign level         = current;
    assign sweep_fail    = ~any_pass;
    assign reported      = swept ? tank : tank - 4'd1;
    assign next_code     = upward ? tank + 4'd1 : tank - 4'd1;
    assign next_in_range = upward ? tank != 4'd15 : tank != 4'd0;

    // A period ends only with the trim idle in LOCKED
    assign period_done = trim == IDLE && track_enable && timer == '0;

    // a search on every new code, and on the current one when the period ends
    assign search_start = (trim == SWEEP && mark && !swept && !(started && tank == 4'd15))
                        || period_done
                        || (trim == TRACK_STEP && move);

    // The timer counts the window marks in LOCKED only and holds through a loss
    // of lock. It stands at a full period while a sweep or a search runs.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer <= 6'(TRACK_WINDOWS);
        end else if (trim != IDLE) begin
            timer <= 6'(TRACK_WINDOWS);
        end else if (track_enable && mark && timer != '0) begin
            timer <= timer - 6'd1;
        end
    end

    // the rest is clocked only while it has work
    clock_gate trim_gate (
        .clk(clk),
        .enable(sweep_start | manual | trim != IDLE | period_done | sweep_done | move),
        .gated_clk(trim_clk)
    );

    always_ff @(posedge trim_clk or negedge rst_n) begin
        if (!rst_n) begin
            trim       <= IDLE;
            started    <= 1'b0;
            swept      <= 1'b0;
            first      <= '0;
            last       <= '0;
            any_pass   <= 1'b0;
            run_open   <= 1'b0;
            reference  <= '0;
            current    <= '0;
            retried    <= 1'b0;
            moves_out  <= '0;
            upward     <= 1'b1;
            tank       <= 4'd8;
            sweep_done <= 1'b0;
            move       <= 1'b0;
        end else begin
            sweep_done <= 1'b0;
            move       <= 1'b0;

            if (manual) begin
                trim <= IDLE;
                tank <= tank_override;
            end else if (sweep_start) begin
                trim       <= SWEEP;
                started    <= 1'b0;
                swept      <= 1'b0;
                any_pass   <= 1'b0;
                run_open   <= 1'b0;
            end else begin
                case (trim)
                    // One code a window. Its level is complete at the next mark
                    // and its counts a few cycles later.
                    SWEEP: begin
                        if (mark && !started) begin
                            tank    <= '0;
                            started <= 1'b1;
                        end else if (mark && !swept) begin
                            current <= search_level;
                            if (tank == 4'd15) swept <= 1'b1;
                            else               tank  <= tank + 4'd1;
                        end
                        if (window_done && started) begin
                            if (window_pass && (!any_pass || current > reference)) begin
                                reference <= current;
                                first     <= reported;
                                last      <= reported;
                                any_pass  <= 1'b1;
                                run_open  <= 1'b1;
                            end else if (window_pass && run_open && current == reference) begin
                                last <= reported;
                            end else begin
                                run_open <= 1'b0;
                            end
                            if (swept) trim <= CHOOSE;
                        end
                    end

                    CHOOSE: begin
                        trim       <= IDLE;
                        sweep_done <= 1'b1;
                        tank       <= 4'(({1'b0, first} + {1'b0, last}) >> 1);
                        current    <= reference;
                        retried    <= 1'b0;
                    end

                    IDLE: begin
                        if (period_done) trim <= TRACK_MEASURE;
                    end

                    // the current code again, and a level one step down starts a search
                    TRACK_MEASURE: begin
                        if (!track_enable) begin
                            trim <= IDLE;
                        end else if (search_done) begin
                            current   <= search_level;
                            moves_out <= '0;
                            if (search_level >= reference) begin
                                reference <= search_level;
                                retried   <= 1'b0;
                                trim      <= IDLE;
                            end else if (!next_in_range) begin
                                // nowhere to go this way: as a failed first step
                                upward  <= ~upward;
                                retried <= ~retried;
                                if (retried) reference <= search_level;
                                trim    <= IDLE;
                            end else begin
                                tank <= next_code;
                                move <= 1'b1;
                                trim <= TRACK_STEP;
                            end
                        end
                    end

                    // Keep going only while the level improves. Going back ends the
                    // search. After a failed first step the next search takes the
                    // other side, and only a second failure accepts the lower level.
                    TRACK_STEP: begin
                        if (!track_enable) begin
                            trim <= IDLE;
                        end else if (search_done) begin
                            if (search_level > current) begin
                                current   <= search_level;
                                moves_out <= moves_out + 2'd1;
                                if (32'(moves_out) + 1 < MAX_MOVES && next_in_range) begin
                                    tank <= next_code;
                                    move <= 1'b1;
                                end else begin
                                    reference <= search_level;
                                    retried   <= 1'b0;
                                    trim      <= IDLE;
                                end
                            end else begin
                                tank <= upward ? tank - 4'd1 : tank + 4'd1;
                                move <= 1'b1;
                                trim <= IDLE;
                                if (moves_out == '0) begin
                                    upward  <= ~upward;
                                    retried <= ~retried;
                                    if (retried) reference <= current;
                                end else begin
                                    reference <= current;
                                    retried   <= 1'b0;
                                end
                            end
                        end
                    end

                    default: trim <= IDLE;
                endcase
            end
        end
    end

endmodule
