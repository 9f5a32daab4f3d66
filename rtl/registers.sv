// Register block on REF. Writes take effect at the clock edge, and read data is
// combinational from the address. Writing any value to a counter clears it.
// The block is clocked only for a write, a counted event or the crossing.
// The ratio and spread registers are also the source of the crossing to ckdiv,
// which takes one register at a time. A write to the register in flight waits
// in a slot until ckdiv has it, and a later write to it replaces the slot.

module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // control
    output logic        manual,
    output logic        spread_on,
    output logic        dither,
    output logic        gate,
    output logic        manual_out_en,
    output logic        restart,
    output logic [3:0]  ratio_int,
    output logic [23:0] ratio_frac,
    output logic [15:0] spread_step,
    output logic [15:0] spread_half,
    output logic [4:0]  band_override,
    output logic [3:0]  tank_override,
    output logic [2:0]  icp_override,
    output logic [3:0]  tolerance,

    // crossing of the ratio and spread registers
    input  logic        cross_busy,
    output logic        cross_launch,
    output logic [2:0]  cross_field,

    // status
    input  logic [2:0]  state,
    input  logic        locked,
    input  logic        error,
    input  logic [2:0]  cause,
    input  logic [1:0]  attempts,
    input  logic [4:0]  band,
    input  logic [3:0]  tank,
    input  logic [2:0]  icp,
    input  logic [3:0]  level,
    input  logic        lock_lost,
    input  logic        trim_move,
    input  logic        band_changed,
    input  logic [8:0]  tank_delta,
    input  logic [11:0] ring_delta,
    input  logic [8:0]  div_delta
);

    localparam logic [4:0] CONTROL         = 5'h00;
    localparam logic [4:0] RATIO_INT       = 5'h01;
    localparam logic [4:0] RATIO_FRAC_LOW  = 5'h02;
    localparam logic [4:0] RATIO_FRAC_HIGH = 5'h03;
    localparam logic [4:0] SPREAD_STEP     = 5'h04;
    localparam logic [4:0] SPREAD_HALF     = 5'h05;
    localparam logic [4:0] OVERRIDE        = 5'h06;
    localparam logic [4:0] TOLERANCE       = 5'h07;
    localparam logic [4:0] STATUS          = 5'h08;
    localparam logic [4:0] RESULT          = 5'h09;
    localparam logic [4:0] LOSS_COUNT      = 5'h0a;
    localparam logic [4:0] MOVE_COUNT      = 5'h0b;
    localparam logic [4:0] BAND_COUNT      = 5'h0c;
    localparam logic [4:0] TANK_WINDOW     = 5'h0d;
    localparam logic [4:0] RING_WINDOW     = 5'h0e;
    localparam logic [4:0] DIV_WINDOW      = 5'h0f;

    logic [7:0] losses;
    logic [7:0] moves;
    logic [7:0] band_changes;
    logic       register_clk;
    logic [4:0] dirty;
    logic [15:0] slot;
    logic       slot_valid;
    logic       crossing_write;
    logic [2:0] write_field;
    logic       held_back;
    logic       slot_apply;
    logic [2:0] next_field;

    // Fields 0 to 4 are the registers at 1 to 5 (RATIO_INT to SPREAD_HALF)
    assign crossing_write = reg_we && reg_addr >= RATIO_INT && reg_addr <= SPREAD_HALF;
    assign write_field    = 3'(reg_addr - RATIO_INT);
    assign held_back      = crossing_write && cross_busy && write_field == cross_field;
    assign slot_apply     = !cross_busy && slot_valid;
    assign cross_launch   = !cross_busy && !slot_valid && dirty != '0;

    always_comb begin
        next_field = '0;
        for (int field = 4; field >= 0; field--) begin
            if (dirty[field]) next_field = 3'(field);
        end
    end


    clock_gate register_gate (
        .clk(clk),
        .enable(reg_we | restart | lock_lost | trim_move | band_changed | slot_apply | cross_launch),
        .gated_clk(register_clk)
    );

    always_ff @(posedge register_clk or negedge rst_n) begin
        if (!rst_n) begin
            dirty       <= '0;
            slot        <= '0;
            slot_valid  <= 1'b0;
            cross_field <= '0;
        end else begin
            if (cross_launch) begin
                cross_field       <= next_field;
                dirty[next_field] <= 1'b0;
            end
            if (slot_apply) begin
                slot_valid         <= 1'b0;
                dirty[cross_field] <= 1'b1;
            end
            if (held_back) begin
                slot       <= reg_wdata;
                slot_valid <= 1'b1;
            end else if (crossing_write) begin
                dirty[write_field] <= 1'b1;
            end
        end
    end

    always_ff @(posedge register_clk or negedge rst_n) begin
        if (!rst_n) begin
            manual        <= 1'b0;
            spread_on     <= 1'b1;
            dither        <= 1'b0;
            gate          <= 1'b1;
            manual_out_en <= 1'b0;
            restart       <= 1'b0;
            ratio_int     <= 4'd5;
            ratio_frac    <= 24'h555555;
            spread_step   <= 16'd282;       // 0.5 % of 16/3 over a half period
            spread_half   <= 16'd1587;      // 31.5 kHz at 100 MHz
            band_override <= 5'd16;
            tank_override <= 4'd8;
            icp_override  <= 3'd4;
            tolerance     <= 4'd2;
        end else begin
            restart <= 1'b0;
            if (reg_we && !held_back) begin
                case (reg_addr)
                    CONTROL: begin
                        manual        <= reg_wdata[0];
                        spread_on     <= reg_wdata[1];
                        dither        <= reg_wdata[2];
                        gate          <= reg_wdata[3];
                        manual_out_en <= reg_wdata[4];
                        restart       <= reg_wdata[5];
                    end
                    RATIO_INT:       ratio_int          <= reg_wdata[3:0];
                    RATIO_FRAC_LOW:  ratio_frac[15:0]   <= reg_wdata;
                    RATIO_FRAC_HIGH: ratio_frac[23:16]  <= reg_wdata[7:0];
                    SPREAD_STEP:     spread_step        <= reg_wdata;
                    SPREAD_HALF:     spread_half        <= reg_wdata;
                    OVERRIDE: begin
                        band_override <= reg_wdata[4:0];
                        tank_override <= reg_wdata[8:5];
                        icp_override  <= reg_wdata[11:9];
                    end
                    TOLERANCE:       tolerance          <= reg_wdata[3:0];
                    default: ;
                endcase
            end

            // A held-back write goes into its register once ckdiv has the old
            // value, unless the bus writes that register in the same cycle
            if (slot_apply && !(crossing_write && write_field == cross_field)) begin
                case (cross_field)
                    3'd0:    ratio_int         <= slot[3:0];
                    3'd1:    ratio_frac[15:0]  <= slot;
                    3'd2:    ratio_frac[23:16] <= slot[7:0];
                    3'd3:    spread_step       <= slot;
                    default: spread_half       <= slot;
                endcase
            end
        end
    end

    // saturating event counters
    always_ff @(posedge register_clk or negedge rst_n) begin
        if (!rst_n) begin
            losses       <= '0;
            moves        <= '0;
            band_changes <= '0;
        end else begin
            if (reg_we && reg_addr == LOSS_COUNT) losses <= '0;
            else if (lock_lost && losses != '1) losses <= losses + 8'd1;

            if (reg_we && reg_addr == MOVE_COUNT) moves <= '0;
            else if (trim_move && moves != '1) moves <= moves + 8'd1;

            if (reg_we && reg_addr == BAND_COUNT) band_changes <= '0;
            else if (band_changed && band_changes != '1) band_changes <= band_changes + 8'd1;
        end
    end

    // a write still waiting in the slot reads back as written
    logic [15:0] register_data;
    logic        slot_read;

    assign slot_read = slot_valid && reg_addr == 5'(cross_field + 3'(RATIO_INT));

    always_comb begin
        case (reg_addr)
            CONTROL:         register_data = {11'd0, manual_out_en, gate, dither, spread_on, manual};
            RATIO_INT:       register_data = {12'd0, ratio_int};
            RATIO_FRAC_LOW:  register_data = ratio_frac[15:0];
            RATIO_FRAC_HIGH: register_data = {8'd0, ratio_frac[23:16]};
            SPREAD_STEP:     register_data = spread_step;
            SPREAD_HALF:     register_data = spread_half;
            OVERRIDE:        register_data = {4'd0, icp_override, tank_override, band_override};
            TOLERANCE:       register_data = {12'd0, tolerance};
            STATUS:          register_data = {6'd0, attempts, cause, error, locked, state};
            RESULT:          register_data = {level, icp, tank, band};
            LOSS_COUNT:      register_data = {8'd0, losses};
            MOVE_COUNT:      register_data = {8'd0, moves};
            BAND_COUNT:      register_data = {8'd0, band_changes};
            TANK_WINDOW:     register_data = {7'd0, tank_delta};
            RING_WINDOW:     register_data = {4'd0, ring_delta};
            DIV_WINDOW:      register_data = {7'd0, div_delta};
            default:         register_data = '0;
        endcase

        if (slot_read) begin
            case (reg_addr)
                RATIO_INT:       reg_rdata = {12'd0, slot[3:0]};
                RATIO_FRAC_HIGH: reg_rdata = {8'd0, slot[7:0]};
                default:         reg_rdata = slot;
            endcase
        end else begin
            reg_rdata = register_data;
        end
    end

endmodule
