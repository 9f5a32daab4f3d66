// Pump current code from the band found: a slow corner lands in a low band and
// needs more current for the same loop gain. Bands 0 to 13 take code 5 and the rest
// code 4, which holds Icp R Kv / N within 0.79 to 1.18 of typical over the corners
// and -40 to 125 C with the band fixed at power-up (ring and pump runs, doc/pump.rst).

module icp_table (
    input  logic [4:0] band,
    output logic [2:0] icp
);

    // three bits a band, the highest band first (Icarus takes no array parameter)
    localparam logic [95:0] ICP_FROM_BAND = {
        3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4,     // bands 31 to 24
        3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4,     // bands 23 to 16
        3'd4, 3'd4, 3'd5, 3'd5, 3'd5, 3'd5, 3'd5, 3'd5,     // bands 15 to 8
        3'd5, 3'd5, 3'd5, 3'd5, 3'd5, 3'd5, 3'd5, 3'd5      // bands 7 to 0
    };

    assign icp = ICP_FROM_BAND[3 * band +: 3];

endmodule
