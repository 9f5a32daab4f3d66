// Pump current code from the band found: a slow corner lands in a low band and
// needs more current for the same loop gain. Points from the first loop: band 11
// takes code 6, band 17 code 4 and band 25 code 3, with the steps between them.

module icp_table (
    input  logic [4:0] band,
    output logic [2:0] icp
);

    // three bits a band, the highest band first (Icarus takes no array parameter)
    localparam logic [95:0] ICP_FROM_BAND = {
        3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3,     // bands 31 to 24
        3'd3, 3'd3, 3'd3, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4,     // bands 23 to 16
        3'd5, 3'd5, 3'd5, 3'd6, 3'd6, 3'd6, 3'd6, 3'd6,     // bands 15 to 8
        3'd6, 3'd6, 3'd6, 3'd6, 3'd6, 3'd6, 3'd6, 3'd6      // bands 7 to 0
    };

    assign icp = ICP_FROM_BAND[3 * band +: 3];

endmodule
