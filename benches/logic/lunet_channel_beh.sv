`timescale 1ns / 1ps

module lunet_channel_beh #(
    parameter real    UNIT_CURRENT   = 90e-9,   // A
    parameter real    TRANSIMPEDANCE = 38e3,    // Ohm
    parameter real    BANDWIDTH      = 30e6,    // Hz, first order
    parameter real    COMP_OFFSET    = 0.0,     // V, added to the output at the comparator
    parameter real    THRESHOLD_STEP = 15e-3,   // V, while guard is high
    parameter integer EXTRA_EDGES    = 0,       // clock edges of added comparator delay
    parameter real    COMP_DELAY     = 1.0      // ns, latch output after its edge
) (
    input  logic       clk,
    input  real        offset_current,    // A, net light current into the signal input
    input  real        ambient_current,   // A, may change at any time
    input  logic [5:0] code,
    input  logic       round,
    input  logic       guard,
    input  logic [5:0] dummy_groups,       // DAC groups stuck on the dummy side
    input  logic       dead,               // output frozen at its level when this rises
    input  logic       stuck_light,        // comparator output held at 1
    input  logic       stuck_dark,         // comparator output held at 0
    output logic       comp,
    output real        vout                // V, output at the last clock edge
);

    localparam real PI  = 3.14159265358979;
    localparam real TAU = 1.0 / (2.0 * PI * BANDWIDTH);

    // SETTLING
    // Every change of code, round or input starts a new exponential from the output
    // reached at that instant, so an ambient ramp is given as a staircase of small steps.
    // Unknown bits are found by reduction xor, because $isunknown of a concatenation returns 1
    // in Icarus 12 and 13 even when every bit is known.
    real     target;
    real     start_voltage;
    realtime start_time;
    logic    unknown = 1'b1;
    real     frozen;

    function automatic real output_at(realtime t);
        if (dead === 1'b1) return frozen;
        return target + (start_voltage - target) * $exp(-(t - start_time) * 1e-9 / TAU);
    endfunction

    function automatic real settled_output();
        real correction;
        correction = (2.0 * (code & ~dummy_groups) - 63.0) * UNIT_CURRENT + (round ? 0.5 : -0.5) * UNIT_CURRENT;
        return TRANSIMPEDANCE * (offset_current + ambient_current - correction);
    endfunction

    // DEAD STAGE
    always @(posedge dead)
        frozen = unknown ? 0.0 : target + (start_voltage - target) * $exp(-($realtime - start_time) * 1e-9 / TAU);

    always @(code, round, offset_current, ambient_current, dummy_groups) begin
        if (^{code, round} === 1'bx) begin
            unknown = 1'b1;
        end else begin
            start_voltage = unknown ? settled_output() : output_at($realtime);
            start_time    = $realtime;
            target        = settled_output();
            unknown       = 1'b0;
        end
    end

    // COMPARATOR
    // A decision is taken on each falling edge and passed along one history stage per clock
    // edge, so EXTRA_EDGES = 1 shows it at the next rising edge. The output follows its edge
    // by COMP_DELAY, so the logic samples the value from before that edge.
    logic history [0:EXTRA_EDGES];
    real  threshold;

    always @(posedge clk or negedge clk) begin
        for (int stage = EXTRA_EDGES; stage > 0; stage--)
            history[stage] = history[stage - 1];

        vout = unknown ? 0.0 : output_at($realtime);
        if (clk === 1'b0) begin
            threshold = guard ? THRESHOLD_STEP : 0.0;
            if (unknown || guard === 1'bx || guard === 1'bz)
                history[0] = 1'bx;
            else
                history[0] = (vout + COMP_OFFSET > threshold);
        end

        if (stuck_light === 1'b1)     comp <= #(COMP_DELAY) 1'b1;
        else if (stuck_dark === 1'b1) comp <= #(COMP_DELAY) 1'b0;
        else                          comp <= #(COMP_DELAY) history[EXTRA_EDGES];
    end

endmodule
