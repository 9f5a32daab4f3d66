// MASH 1-1 modulator for the fractional-N divider, clocked by ckdiv.
// Two 24-bit accumulators run in cascade: the first adds the fraction and the
// second adds the first one's new residue. The modulus is
// p = ratio_int + c1 + c2 - c2(n-1), which averages ratio_int + ratio_frac / 2^24
// and stays within ratio_int - 1 to ratio_int + 2, so ratio_int must be 1 to 13.
// With dither on, a 16-bit LFSR adds a random LSB to the first accumulator to
// break up the limit cycles of simple fractions such as 1/3.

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
    logic        carry2_last;
    logic [15:0] lfsr;
    logic        lsb;

    // Stage two takes stage one's new residue, not its register, so the
    // carries line up without an extra delay on c1.
    assign lsb  = dither & lfsr[0];
    assign sum1 = {1'b0, acc1} + {1'b0, ratio_frac} + {24'd0, lsb};
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[23:0]};

    always_ff @(posedge ckdiv or negedge rst_n) begin
        if (!rst_n) begin
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            lfsr        <= LFSR_SEED;
            p           <= RESET_MODULUS;
        end else begin
            acc1        <= sum1[23:0];
            acc2        <= sum2[23:0];
            carry2_last <= sum2[24];
            lfsr        <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            p           <= ratio_int + {3'd0, sum1[24]} + {3'd0, sum2[24]} - {3'd0, carry2_last};
        end
    end

endmodule
