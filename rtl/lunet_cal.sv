// Successive-approximation trim of the LUNET offset DAC after reset, and its re-trim in the idle gaps.
`timescale 1ns / 1ps

module lunet_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,       // 1 while the channel reads light
    input  logic       track,      // host's light source off, a re-trim may run
    output logic [5:0] code,
    output logic       round,
    output logic       done,
    output logic       guard,      // comparator threshold step
    output logic       overrange   // with done: the code stands at 0 or 63 and the residual may lie outside the range
);

    // RESET SYNCHRONISER
    logic [1:0] sync;
    logic       run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign run = sync[1];

    // SEARCH
    // Each bit takes two steps. Its trial is set on an even step, and the next even step
    // keeps it or clears it on comp as sampled there, so the comparator has decided on
    // the falling edge 150 ns after the code changed.
    localparam logic [3:0] LAST_DECISION = 4'd12;

    logic [3:0] step;
    logic [2:0] trial_bit;
    logic [2:0] decided_bit;

    assign trial_bit   = 3'd5 - step[3:1];
    assign decided_bit = 3'd6 - step[3:1];

    // RE-TRIM
    // Test A holds the kept code and test B the next one up, both with the rounding cell on
    // the dummy side and the threshold step off. Each is decided like one bit of the search.
    logic       testing;
    logic [1:0] test_step;
    logic [5:0] kept;
    logic       light_a;
    logic       armed;    // track has been low since the last re-trim

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            step      <= 4'd0;
            code      <= 6'd0;
            round     <= 1'b0;
            done      <= 1'b0;
            guard     <= 1'b0;
            overrange <= 1'b0;
            testing   <= 1'b0;
            test_step <= 2'd0;
            kept      <= 6'd0;
            light_a   <= 1'b0;
            armed     <= 1'b1;
        end else if (!done) begin
            if (step == LAST_DECISION + 4'd1) begin
                round     <= 1'b1;
                done      <= 1'b1;
                guard     <= 1'b1;
                // At either end the residual may lie beyond the last step of the range.
                overrange <= (code == 6'd0) || (code == 6'd63);
            end else begin
                step <= step + 4'd1;
                if (!step[0]) begin
                    if (step != 4'd0)          code[decided_bit] <= comp;
                    if (step != LAST_DECISION) code[trial_bit]   <= 1'b1;
                end
            end
        end else if (testing) begin
            if (!track) begin
                // Cut short by the host: back to the kept trim
                code    <= kept;
                round   <= 1'b1;
                guard   <= 1'b1;
                testing <= 1'b0;
                armed   <= 1'b1;
            end else begin
                test_step <= test_step + 2'd1;
                if (test_step == 2'd1) begin
                    light_a <= comp;
                    // Code 64 does not exist, so at 63 test B repeats test A.
                    code    <= (kept == 6'd63) ? 6'd63 : kept + 6'd1;
                end else if (test_step == 2'd3) begin
                    round   <= 1'b1;
                    guard   <= 1'b1;
                    testing <= 1'b0;
                    // Both tests must agree before the code moves. A code left at either end
                    // is flagged, as at the end of the search.
                    if (!light_a && !comp) begin
                        code      <= (kept == 6'd0) ? 6'd0 : kept - 6'd1;
                        overrange <= (kept <= 6'd1);
                    end else if (light_a && comp) begin
                        code      <= (kept == 6'd63) ? 6'd63 : kept + 6'd1;
                        overrange <= (kept >= 6'd62);
                    end else begin
                        code      <= kept;
                        overrange <= (kept == 6'd0) || (kept == 6'd63);
                    end
                end
            end
        end else if (track && armed) begin
            testing   <= 1'b1;
            test_step <= 2'd0;
            kept      <= code;
            round     <= 1'b0;
            guard     <= 1'b0;
            armed     <= 1'b0;
        end else if (!track) begin
            armed <= 1'b1;
        end
    end

endmodule
