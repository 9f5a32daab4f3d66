// Pump code that the calibration logic gives a band, for the loop benches: +band=N
module icp_for_band;

    logic [4:0] band;
    logic [2:0] icp;
    int unsigned value;

    icp_table table_lookup (.band(band), .icp(icp));

    initial begin
        if (!$value$plusargs("band=%d", value) || value > 31) begin
            $display("icp_for_band: give +band=0..31");
            $fatal(1);
        end
        band = value[4:0];
        #1 $display("%0d", icp);
        $finish(0);
    end

endmodule
