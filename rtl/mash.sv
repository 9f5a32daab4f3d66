// MASH 1-1 modulator for the fractional-N divider, clocked by ckdiv.
// Two 24-bit accumulators run in cascade: the first adds the fraction and the
// second adds the first one's residue. The modulus is
// p = ratio_int + c1 + c2 - c2(n-1), which averages ratio_int + ratio_frac / 2^24
// and stays within ratio_int - 1 to ratio_int + 2, so ratio_int must be 1 to 13.
// With dither on, four LFSR bits are XORed into bits 19:16 of the residue that
// stage two adds. That moves stage two off the period-three pattern of 16/3
// without touching the mean ratio, since stage two only adds c2 - c2(n-1).

module mash #(
    parameter logic [3:0] RESET_MODULUS = 4'd5
) (
    input  logic        ckdiv,
    input  logic        rst_n,
    input  logic [3:0]  ratio_int,
    input  logic [23:0] ratio_frac,
    input  logic        dither,
    output logic [3:0]  p
);

    localparam logic [15:0] LFSR_SEED = 16'hace1;

    logic [23:0] acc1;
    logic [23:0] acc2;
    logic [24:0] sum1;
    logic [24:0] sum2;
    logic        carry1;
    logic        carry1_last;
    logic        carry2;
    logic        carry2_last;
    logic [3:0]  int_delayed [2];
    logic [15:0] lfsr;
    logic [23:0] residue;

    // Every adder has two operands and one register stage, so that each maps to
    // a prefix adder that fits the fastest ckdiv. Stage two adds stage one's
    // register, one cycle late, so c1 is delayed once to line up with c2, and p
    // follows the carries by two cycles, as does the integer part.
    assign residue = dither ? acc1 ^ {4'd0, lfsr[3:0], 16'd0} : acc1;
    assign sum1    = {1'b0, acc1} + {1'b0, ratio_frac};
    assign sum2    = {1'b0, acc2} + {1'b0, residue};

    always_ff @(posedge ckdiv or negedge rst_n) begin
        if (!rst_n) begin
            acc1           <= '0;
            acc2           <= '0;
            carry1         <= 1'b0;
            carry1_last    <= 1'b0;
            carry2         <= 1'b0;
            carry2_last    <= 1'b0;
            int_delayed[0] <= RESET_MODULUS;
            int_delayed[1] <= RESET_MODULUS;
            lfsr           <= LFSR_SEED;
            p              <= RESET_MODULUS;
        end else begin
            acc1           <= sum1[23:0];
            carry1         <= sum1[24];
            acc2           <= sum2[23:0];
            carry2         <= sum2[24];
            carry1_last    <= carry1;
            carry2_last    <= carry2;
            int_delayed[0] <= ratio_int;
            int_delayed[1] <= int_delayed[0];
            lfsr           <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            p              <= int_delayed[1] + {3'd0, carry1_last} + {3'd0, carry2} - {3'd0, carry2_last};
        end
    end

endmodule
