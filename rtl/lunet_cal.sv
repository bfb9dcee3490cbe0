// Offset trim of the LUNET channel after reset and wake, with its re-trim, self-test and bias enable.
`timescale 1ns / 1ps

module lunet_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,       // 1 while the channel reads light
    input  logic       track,      // host's light source off, a re-trim may run
    input  logic       test,       // host's light source off, a self-test may run
    input  logic       sleep,      // every bias current off
    output logic [5:0] code,
    output logic       round,
    output logic       done,
    output logic       guard,      // comparator threshold step
    output logic       overrange,  // with done: the code stands at 0 or 63 and the residual may lie outside the range
    output logic       pass,       // the last self-test passed
    output logic       fault,      // a self-test failed, held until reset
    output logic       enable      // lunet_bias on
);

    // RESET SYNCHRONISER
    logic [1:0] sync;
    logic       run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign run = sync[1];

    // SLEEP AND WAKE
    // The first edge with sleep low loads the wait and raises enable. The search starts on the
    // 15th edge, so done comes on the 28th rising edge after sleep falls (2.8 us), with the
    // DAC's cascode rail within 1% by the bit-3 decision.
    localparam logic [3:0] WAKE_WAIT = 4'd13;

    logic       awake;
    logic [3:0] settle;   // cycles left before the search may start
    logic       ready;

    // Reset by rst_n rather than run, so that the synchroniser's two edges already sample
    // sleep and a reset released in sleep never turns the bias on for a cycle. A release on an
    // edge with sleep high can leave awake metastable for that cycle only, while enable still
    // follows the pin.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            awake  <= 1'b1;
            settle <= 4'd0;
        end else if (sleep) begin
            awake  <= 1'b0;
        end else if (!awake) begin
            awake  <= 1'b1;
            settle <= WAKE_WAIT;
        end else if (settle != 4'd0) begin
            settle <= settle - 4'd1;
        end
    end

    // Under reset the bias follows the pin, so a reset in sleep with the clock stopped leaves it off.
    assign enable = run ? awake : !sleep;
    assign ready  = awake && (settle == 4'd0);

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

    // SELF-TEST
    // Step L sets k - 6 and step D sets k, both with the rounding cell on the signal side and the
    // threshold step on. They share the re-trim's step counter and kept code.
    localparam logic [5:0] TEST_STEPS = 6'd6;

    logic checking;
    logic light_l;
    logic test_armed; // test has been low since the last request
    logic request;

    assign request = test && test_armed;

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            step       <= 4'd0;
            code       <= 6'd0;
            round      <= 1'b0;
            done       <= 1'b0;
            guard      <= 1'b0;
            overrange  <= 1'b0;
            testing    <= 1'b0;
            test_step  <= 2'd0;
            kept       <= 6'd0;
            light_a    <= 1'b0;
            armed      <= 1'b1;
            checking   <= 1'b0;
            light_l    <= 1'b0;
            test_armed <= 1'b1;
            pass       <= 1'b0;
            fault      <= 1'b0;
        end else if (sleep) begin
            // Everything stops, apart from overrange and fault, which the host may still read.
            step       <= 4'd0;
            code       <= 6'd0;
            round      <= 1'b0;
            done       <= 1'b0;
            guard      <= 1'b0;
            testing    <= 1'b0;
            checking   <= 1'b0;
            armed      <= 1'b1;
            test_armed <= 1'b1;
            pass       <= 1'b0;
        end else begin
            // A request clears pass on its first edge even when it is dropped, so a test asked
            // for during a search, a wake or a re-trim never reads as passed.
            test_armed <= !test;
            if (request) pass <= 1'b0;

            if (!ready) begin
                // Bias settling after a wake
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
            end else if (checking) begin
                if (!test) begin
                    // Dropped by the host: back to the kept trim with no verdict
                    code     <= kept;
                    checking <= 1'b0;
                end else begin
                    test_step <= test_step + 2'd1;
                    if (test_step == 2'd1) begin
                        light_l <= comp;
                        code    <= kept;
                    end else if (test_step == 2'd3) begin
                        code     <= kept;
                        checking <= 1'b0;
                        if (light_l && !comp) pass  <= 1'b1;
                        else                  fault <= 1'b1;
                    end
                end
            end else if (request) begin
                // The self-test takes the gap, so a re-trim asked for on the same edge is used up.
                checking  <= 1'b1;
                test_step <= 2'd0;
                kept      <= code;
                code      <= (code < TEST_STEPS) ? 6'd0 : code - TEST_STEPS;
                armed     <= 1'b0;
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
    end

endmodule
