// Counting windows on REF. Each window boundary (mark) samples the cktank and
// ckdiv Gray counters and asks the ckdiv domain for its ring count since the
// last boundary. LATENCY cycles later the window's counts are reported with
// done. Between boundaries only the phase counter and the handshake run.

module window #(
    parameter int LATENCY = 12
) (
    input  logic        clk,
    input  logic        count_clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [8:0]  length,
    input  logic [11:0] sample_sum,
    input  logic        sample_acknowledge,
    output logic        count_enable,
    output logic        sample_first,
    output logic        sample_second,
    output logic        sample_request,
    output logic        mark,
    output logic        done,
    output logic [11:0] ring_delta,
    output logic        ring_valid
);

    logic [7:0] phase;
    logic [8:0] elapsed;
    logic       first;
    logic       request;
    logic       requested;
    logic       acknowledge_sync;
    logic       sum_valid;
    logic       sum_last_valid;
    logic       report;

    sync2 acknowledge_synchroniser (
        .clk(clk), .rst_n(rst_n), .d(sample_acknowledge), .q(acknowledge_sync)
    );

    // Cycles since the last mark. Every window is longer than LATENCY, so
    // each step after a mark falls inside its own window.
    assign elapsed       = length - 9'd1 - {1'b0, phase};
    assign sample_first  = elapsed == 9'd0;
    assign mark          = sample_first;
    assign sample_second = elapsed == 9'd1;
    assign report        = elapsed == 9'(LATENCY);

    // boundaries
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= '0;
            first     <= 1'b1;
            request   <= 1'b0;
            requested <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (restart) begin
                phase <= '0;
                first <= 1'b1;
            end else begin
                if (phase == '0) phase <= 8'(length - 9'd1);
                else             phase <= phase - 8'd1;

                // a request still open from the last boundary makes this one invalid
                if (phase == '0) begin
                    requested <= (request == acknowledge_sync);
                    if (request == acknowledge_sync) request <= ~request;
                end

                // the first report after a restart covers a partial window
                if (report) begin
                    done  <= ~first;
                    first <= 1'b0;
                end
            end
        end
    end

    // The request leaves on the falling edge, half a period ahead of the ckdiv
    // edge that will take it, so a locked loop samples the sum at a fixed edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) sample_request <= 1'b0;
        else        sample_request <= request;
    end

    // Counts, on a clock that runs only for the two samples after a mark and
    // for the report
    assign count_enable = elapsed <= 9'd1 || report;

    assign sum_valid = requested && request == acknowledge_sync;

    always_ff @(posedge count_clk or negedge rst_n) begin
        if (!rst_n) begin
            ring_delta     <= '0;
            ring_valid     <= 1'b0;
            sum_last_valid <= 1'b0;
        end else if (report) begin
            ring_delta     <= sample_sum;
            ring_valid     <= sum_valid & sum_last_valid;
            sum_last_valid <= sum_valid;
        end
    end

endmodule
