// Successive-approximation trim of the LUNET offset DAC, run once after reset.
`timescale 1ns / 1ps

module lunet_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,   // 1 while the channel reads light
    output logic [5:0] code,
    output logic       round,
    output logic       done,
    output logic       overrange   // with done: the search ended at code 0 or 63, so the trim may have failed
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

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            step      <= 4'd0;
            code      <= 6'd0;
            round     <= 1'b0;
            done      <= 1'b0;
            overrange <= 1'b0;
        end else if (!done) begin
            if (step == LAST_DECISION + 4'd1) begin
                round     <= 1'b1;
                done      <= 1'b1;
                // At either end the residual may lie beyond the last step of the range.
                overrange <= (code == 6'd0) || (code == 6'd63);
            end else begin
                step <= step + 4'd1;
                if (!step[0]) begin
                    if (step != 4'd0)          code[decided_bit] <= comp;
                    if (step != LAST_DECISION) code[trial_bit]   <= 1'b1;
                end
            end
        end
    end

endmodule
