// Counting windows on REF. Each window boundary (mark) samples the cktank and
// ckdiv Gray counters and asks the ckdiv domain for its sum of moduli. LATENCY
// cycles later the window's three counts are reported with done.

module window #(
    parameter int LATENCY = 12
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [8:0]  length,
    input  logic [11:0] tank_count,
    input  logic [11:0] div_count,
    input  logic [15:0] sample_sum,
    input  logic        sample_acknowledge,
    output logic        sample_request,
    output logic        mark,
    output logic        done,
    output logic [11:0] tank_delta,
    output logic [11:0] div_delta,
    output logic [15:0] ring_delta,
    output logic        ring_valid
);

    logic [8:0]         phase;
    logic               first;
    logic               request;
    logic               requested;
    logic               acknowledge_sync;
    logic               sum_valid;
    logic [LATENCY-1:0] delay;
    logic [11:0]        tank_now;
    logic [11:0]        tank_last;
    logic [11:0]        div_now;
    logic [11:0]        div_last;
    logic [15:0]        sum_last;
    logic               sum_last_valid;

    sync2 acknowledge_synchroniser (
        .clk(clk), .rst_n(rst_n), .d(sample_acknowledge), .q(acknowledge_sync)
    );

    // boundaries
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= '0;
            mark      <= 1'b0;
            first     <= 1'b1;
            request   <= 1'b0;
            requested <= 1'b0;
            delay     <= '0;
        end else begin
            if (restart) begin
                phase <= '0;
                mark  <= 1'b0;
            end else if (phase == 9'd0) begin
                phase <= length - 9'd1;
                mark  <= 1'b1;
            end else begin
                phase <= phase - 9'd1;
                mark  <= 1'b0;
            end

            // a request still open from the last boundary makes this one invalid
            if (!restart && phase == 9'd0) begin
                requested <= (request == acknowledge_sync);
                if (request == acknowledge_sync) request <= ~request;
            end

            // a restart drops the reports still in flight
            if (restart) begin
                first <= 1'b1;
                delay <= '0;
            end else begin
                if (delay[LATENCY-1]) first <= 1'b0;
                delay <= {delay[LATENCY-2:0], mark};
            end
        end
    end

    // The request leaves on the falling edge, half a period ahead of the ckdiv
    // edge that will take it, so a locked loop samples the sum at a fixed edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) sample_request <= 1'b0;
        else        sample_request <= request;
    end

    // Gray counters, sampled at the rising edge after the mark (two flops late)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tank_now <= '0;
            div_now  <= '0;
        end else if (delay[1]) begin
            tank_now <= tank_count;
            div_now  <= div_count;
        end
    end

    // report
    assign sum_valid = requested && request == acknowledge_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done           <= 1'b0;
            tank_last      <= '0;
            div_last       <= '0;
            sum_last       <= '0;
            sum_last_valid <= 1'b0;
            tank_delta     <= '0;
            div_delta      <= '0;
            ring_delta     <= '0;
            ring_valid     <= 1'b0;
        end else begin
            done <= 1'b0;
            if (delay[LATENCY-1]) begin
                done           <= ~first & ~restart;
                tank_delta     <= tank_now - tank_last;
                div_delta      <= div_now - div_last;
                ring_delta     <= sample_sum - sum_last;
                ring_valid     <= sum_valid & sum_last_valid;
                tank_last      <= tank_now;
                div_last       <= div_now;
                sum_last       <= sample_sum;
                sum_last_valid <= sum_valid;
            end
        end
    end

endmodule
