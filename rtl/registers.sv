// Register block on REF. Writes take effect at the clock edge, and read data is
// combinational from the address. Writing any value to a counter clears it.
// The block is clocked only for a write or a counted event.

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

    clock_gate register_gate (
        .clk(clk),
        .enable(reg_we | restart | lock_lost | trim_move | band_changed),
        .gated_clk(register_clk)
    );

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
            if (reg_we) begin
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

    always_comb begin
        case (reg_addr)
            CONTROL:         reg_rdata = {11'd0, manual_out_en, gate, dither, spread_on, manual};
            RATIO_INT:       reg_rdata = {12'd0, ratio_int};
            RATIO_FRAC_LOW:  reg_rdata = ratio_frac[15:0];
            RATIO_FRAC_HIGH: reg_rdata = {8'd0, ratio_frac[23:16]};
            SPREAD_STEP:     reg_rdata = spread_step;
            SPREAD_HALF:     reg_rdata = spread_half;
            OVERRIDE:        reg_rdata = {4'd0, icp_override, tank_override, band_override};
            TOLERANCE:       reg_rdata = {12'd0, tolerance};
            STATUS:          reg_rdata = {6'd0, attempts, cause, error, locked, state};
            RESULT:          reg_rdata = {level, icp, tank, band};
            LOSS_COUNT:      reg_rdata = {8'd0, losses};
            MOVE_COUNT:      reg_rdata = {8'd0, moves};
            BAND_COUNT:      reg_rdata = {8'd0, band_changes};
            TANK_WINDOW:     reg_rdata = {7'd0, tank_delta};
            RING_WINDOW:     reg_rdata = {4'd0, ring_delta};
            DIV_WINDOW:      reg_rdata = {7'd0, div_delta};
            default:         reg_rdata = '0;
        endcase
    end

endmodule
