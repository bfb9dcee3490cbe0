`timescale 1ns / 1ps

// One calibration logic with its own channel, checked case by case.
module lunet_cal_lane #(
    parameter         NAME           = "typical",
    parameter real    UNIT_CURRENT   = 90e-9,
    parameter real    TRANSIMPEDANCE = 38e3,
    parameter real    BANDWIDTH      = 30e6,
    parameter real    COMP_OFFSET    = 0.0,
    parameter real    THRESHOLD_STEP = 15e-3,
    parameter integer EXTRA_EDGES    = 0,
    parameter bit     CODE_MISS_KNOWN = 1'b0   // code off the reference is listed, not failed
) (
    input logic clk,
    input logic rst_n,
    input real  offset_current,
    input real  ambient_current
);

    localparam real PERIOD   = 100.0;    // ns
    localparam real CAL_TIME = 2000.0;   // ns, the specification's calibration time
    localparam int  CYCLES   = 15;       // first clock edge after release to done

    logic [5:0] code;
    logic       round;
    logic       done;
    logic       overrange;
    logic       comp;
    real        vout;

    lunet_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .comp      (comp),
        .code      (code),
        .round     (round),
        .done      (done),
        .overrange (overrange)
    );

    lunet_channel_beh #(
        .UNIT_CURRENT   (UNIT_CURRENT),
        .TRANSIMPEDANCE (TRANSIMPEDANCE),
        .BANDWIDTH      (BANDWIDTH),
        .COMP_OFFSET    (COMP_OFFSET),
        .THRESHOLD_STEP (THRESHOLD_STEP),
        .EXTRA_EDGES    (EXTRA_EDGES)
    ) channel (
        .clk             (clk),
        .offset_current  (offset_current),
        .ambient_current (ambient_current),
        .code            (code),
        .round           (round),
        .done            (done),
        .comp            (comp),
        .vout            (vout)
    );

    // CASE RECORD
    int      cases;
    int      failures;
    int      misses;
    realtime release_time;
    realtime first_edge;
    realtime done_time;
    logic    final_seen;
    logic [5:0] final_code;
    logic    final_round;
    logic    final_overrange;
    int      not_reset;        // samples with rst_n low and an output off its reset value
    int      early;            // samples before done with round or overrange set
    int      unknown_after;    // samples after done with an unknown output
    int      changed_after;    // samples after done with outputs off their final values

    initial begin
        cases    = 0;
        failures = 0;
        misses   = 0;
    end

    task automatic begin_case();
        release_time  = -1.0;
        first_edge    = -1.0;
        done_time     = -1.0;
        final_seen    = 1'b0;
        not_reset     = 0;
        early         = 0;
        unknown_after = 0;
        changed_after = 0;
    endtask

    always @(posedge rst_n) begin
        release_time = $realtime;
        first_edge   = -1.0;
        done_time    = -1.0;
        final_seen   = 1'b0;
    end

    always @(posedge clk)
        if (rst_n === 1'b1 && first_edge < 0.0) first_edge = $realtime;

    always @(posedge done)
        if (rst_n === 1'b1 && done_time < 0.0) done_time = $realtime;

    // OUTPUT SAMPLES
    // Every 10 ns at 5 ns past the decade, away from clock edges and from the
    // testbench's reset changes, which fall on 2 ns past the decade. Unknown bits are found
    // by reduction xor, because $isunknown of a concatenation returns 1 in Icarus 12 and 13.
    initial begin
        #5;
        forever begin
            if (rst_n === 1'b0) begin
                if ({code, round, done, overrange} !== 9'b0) not_reset++;
            end else if (rst_n === 1'b1 && done === 1'b1) begin
                if (^{code, round, done, overrange} === 1'bx) unknown_after++;
                if (!final_seen) begin
                    final_seen      = 1'b1;
                    final_code      = code;
                    final_round     = round;
                    final_overrange = overrange;
                end else if ({code, round, overrange} !== {final_code, final_round, final_overrange}) begin
                    changed_after++;
                end
            end else if (rst_n === 1'b1 && done === 1'b0) begin
                if (round !== 1'b0 || overrange !== 1'b0) early++;
            end
            #10;
        end
    end

    // REFERENCE SEARCH
    // Counts the codes from 1 to 63 at which the settled channel reads light with the
    // rounding cell on the dummy side. A monotonic channel gives the code that a plain
    // successive-approximation search must end on.
    function automatic int reference_code();
        real input_current;
        int  light;
        input_current = offset_current + ambient_current;
        light = 0;
        for (int k = 1; k <= 63; k++)
            if (TRANSIMPEDANCE * (input_current - (2.0 * k - 63.5) * UNIT_CURRENT) + COMP_OFFSET > 0.0)
                light++;
        return light;
    endfunction

    // CASE VERDICT
    task automatic end_case(input string label, input int index, input int end_code);
        string reasons;
        string known;
        int    expected;
        real   input_current;
        real   bound;
        real   cycles;

        reasons       = "";
        known         = "";
        expected      = reference_code();
        input_current = offset_current + ambient_current;
        bound         = TRANSIMPEDANCE * UNIT_CURRENT + (COMP_OFFSET < 0.0 ? -COMP_OFFSET : COMP_OFFSET);

        if (done_time < 0.0 || !final_seen) begin
            reasons = {reasons, ", no done"};
        end else begin
            if (done_time - release_time > CAL_TIME)
                reasons = {reasons, $sformatf(", done %.0f ns after release", done_time - release_time)};
            cycles = (done_time - first_edge) / PERIOD;
            if (cycles != CYCLES)
                reasons = {reasons, $sformatf(", done %.1f cycles after the first edge", cycles)};
            if (final_code !== expected[5:0] && CODE_MISS_KNOWN)
                known = {known, $sformatf(", code %0d against reference %0d", final_code, expected)};
            else if (final_code !== expected[5:0])
                reasons = {reasons, $sformatf(", code %0d against reference %0d", final_code, expected)};
            if (end_code >= 0 && final_code !== end_code[5:0])
                reasons = {reasons, $sformatf(", code %0d against end of range %0d", final_code, end_code)};
            if (end_code >= 0 && final_overrange !== 1'b1)
                reasons = {reasons, $sformatf(", overrange %b at the end of the range", final_overrange)};
            if (final_overrange !== (final_code == 6'd0 || final_code == 6'd63))
                reasons = {reasons, $sformatf(", overrange %b at code %0d", final_overrange, final_code)};
            if (final_round !== 1'b1)
                reasons = {reasons, $sformatf(", round %b at done", final_round)};
            if (^{final_code, final_round} === 1'bx) begin
                reasons = {reasons, ", residual unknown"};
            end else if (input_current <= 63.0 * UNIT_CURRENT && input_current >= -63.0 * UNIT_CURRENT
                         && (vout > bound || vout < -bound)) begin
                reasons = {reasons, $sformatf(", residual %.2f mV beyond %.2f mV", vout * 1e3, bound * 1e3)};
            end
        end
        if (not_reset > 0)
            reasons = {reasons, $sformatf(", %0d samples off reset values with rst_n low", not_reset)};
        if (early > 0)
            reasons = {reasons, $sformatf(", %0d samples with round or overrange before done", early)};
        if (unknown_after > 0)
            reasons = {reasons, $sformatf(", %0d samples with unknown outputs after done", unknown_after)};
        if (changed_after > 0)
            reasons = {reasons, $sformatf(", %0d samples with outputs changed after done", changed_after)};

        cases++;
        if (reasons != "") begin
            failures++;
            $display("FAIL %s %0d %s: input %.3f uA%s%s", label, index, NAME, input_current * 1e6, reasons, known);
        end else if (known != "") begin
            misses++;
            $display("MISS %s %0d %s: input %.3f uA%s", label, index, NAME, input_current * 1e6, known);
        end
    endtask

endmodule


module lunet_cal_tb;

    localparam real UNIT   = 90e-9;   // A, nominal unit current
    localparam int  RANDOM = 256;
    localparam int  RESETS = 16;

    logic clk;
    logic rst_n;
    real  offset_current;
    real  ambient_current;
    int   seed;

    // LANES
    // A typical channel, two at the ends of unit current, transimpedance, bandwidth, comparator
    // offset and threshold step, and two whose comparator output comes one clock edge late.
    // At 20 MHz a decision 50 ns after the code change is still 0.4 mV short of the settled
    // output, so the slow late lane can end one code off the reference. Those cases are listed
    // as misses, and their residual is still held to its bound.
    lunet_cal_lane #(.NAME("typical"), .UNIT_CURRENT(90e-9), .TRANSIMPEDANCE(38e3),
                     .BANDWIDTH(30e6), .COMP_OFFSET(0.0), .THRESHOLD_STEP(15e-3))
        typical (.clk(clk), .rst_n(rst_n), .offset_current(offset_current), .ambient_current(ambient_current));

    lunet_cal_lane #(.NAME("low_gain"), .UNIT_CURRENT(82.4e-9), .TRANSIMPEDANCE(31.6e3),
                     .BANDWIDTH(45e6), .COMP_OFFSET(4e-3), .THRESHOLD_STEP(20e-3))
        low_gain (.clk(clk), .rst_n(rst_n), .offset_current(offset_current), .ambient_current(ambient_current));

    lunet_cal_lane #(.NAME("high_gain"), .UNIT_CURRENT(90e-9), .TRANSIMPEDANCE(39.8e3),
                     .BANDWIDTH(20e6), .COMP_OFFSET(-4e-3), .THRESHOLD_STEP(10e-3))
        high_gain (.clk(clk), .rst_n(rst_n), .offset_current(offset_current), .ambient_current(ambient_current));

    lunet_cal_lane #(.NAME("late"), .UNIT_CURRENT(90e-9), .TRANSIMPEDANCE(38e3),
                     .BANDWIDTH(45e6), .COMP_OFFSET(2e-3), .THRESHOLD_STEP(15e-3), .EXTRA_EDGES(1))
        late (.clk(clk), .rst_n(rst_n), .offset_current(offset_current), .ambient_current(ambient_current));

    lunet_cal_lane #(.NAME("late_slow"), .UNIT_CURRENT(90e-9), .TRANSIMPEDANCE(38e3),
                     .BANDWIDTH(20e6), .COMP_OFFSET(2e-3), .THRESHOLD_STEP(15e-3), .EXTRA_EDGES(1),
                     .CODE_MISS_KNOWN(1'b1))
        late_slow (.clk(clk), .rst_n(rst_n), .offset_current(offset_current), .ambient_current(ambient_current));

    // CLOCK
    // Rising edges at 50 ns + k x 100 ns.
    initial begin
        clk = 1'b0;
        forever #50 clk = ~clk;
    end

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    task automatic begin_case();
        typical.begin_case();
        low_gain.begin_case();
        high_gain.begin_case();
        late.begin_case();
        late_slow.begin_case();
    endtask

    task automatic end_case(input string label, input int index, input int end_code);
        typical.end_case(label, index, end_code);
        low_gain.end_case(label, index, end_code);
        high_gain.end_case(label, index, end_code);
        late.end_case(label, index, end_code);
        late_slow.end_case(label, index, end_code);
    endtask

    // One case: reset held for two cycles, released at a seeded phase, and optionally
    // asserted again after reset_edges rising edges and held for reset_hold ns while the
    // input changes to its second value.
    task automatic run_case(input string label, input int index, input int end_code,
                            input real first_offset, input real first_ambient,
                            input int reset_edges, input real reset_hold,
                            input real second_offset, input real second_ambient);
        int phase;

        @(negedge clk) #2 rst_n = 1'b0;
        begin_case();
        offset_current  = first_offset;
        ambient_current = first_ambient;
        repeat (2) @(negedge clk);

        // Release at a seeded 2 to 92 ns after a falling edge, never on a clock edge.
        phase = 10 * ($unsigned($random(seed)) % 10) + 2;
        #(phase) rst_n = 1'b1;

        if (reset_edges > 0) begin
            repeat (reset_edges) @(posedge clk);
            #22 rst_n = 1'b0;
            offset_current  = second_offset;
            ambient_current = second_ambient;
            #(reset_hold) rst_n = 1'b1;
        end

        // Done on the 16th rising edge, then eight more for the held outputs.
        repeat (24) @(posedge clk);
        end_case(label, index, end_code);
    endtask

    // CASES
    int  total_cases;
    int  total_failures;
    real ambient;
    real offset;
    real boundary;

    initial begin
        seed            = 1;
        offset_current  = 0.0;
        ambient_current = 0.0;
        rst_n           = 1'b0;

        // Seeded offsets and ambient over the whole range
        for (int index = 0; index < RANDOM; index++) begin
            ambient = uniform(0.0, 4e-6);
            offset  = uniform(-63.0 * UNIT - ambient, 63.0 * UNIT - ambient);
            run_case("random", index, -1, offset, ambient, 0, 0.0, 0.0, 0.0);
        end

        // Both sides of every code boundary of the typical lane
        for (int index = 0; index < 126; index++) begin
            boundary = (2.0 * (index / 2 + 1) - 63.5) * UNIT;
            ambient  = 1e-6 * (index % 5);
            offset   = boundary + (index % 2 ? 0.2 : -0.2) * UNIT - ambient;
            run_case("boundary", index, -1, offset, ambient, 0, 0.0, 0.0, 0.0);
        end

        // All light and all dark
        run_case("all_light", 0, 63,    66.0 * UNIT, 0.0,  0, 0.0, 0.0, 0.0);
        run_case("all_light", 1, 63,    80.0 * UNIT, 4e-6, 0, 0.0, 0.0, 0.0);
        run_case("all_light", 2, 63,   200.0 * UNIT, 2e-6, 0, 0.0, 0.0, 0.0);
        run_case("all_light", 3, 63,   1e-3,         4e-6, 0, 0.0, 0.0, 0.0);
        run_case("all_dark",  0,  0,   -66.0 * UNIT, 0.0,  0, 0.0, 0.0, 0.0);
        run_case("all_dark",  1,  0,   -80.0 * UNIT - 4e-6, 4e-6, 0, 0.0, 0.0, 0.0);
        run_case("all_dark",  2,  0,  -200.0 * UNIT, 0.0,  0, 0.0, 0.0, 0.0);
        run_case("all_dark",  3,  0,   -1e-3,        0.0,  0, 0.0, 0.0, 0.0);

        // Reset after each of the first 16 rising edges, held for a short and a long time
        for (int index = 0; index < 2 * RESETS; index++) begin
            ambient = uniform(0.0, 4e-6);
            offset  = uniform(-63.0 * UNIT - ambient, 63.0 * UNIT - ambient);
            run_case("reset", index, -1, uniform(-63.0 * UNIT, 63.0 * UNIT), 0.0,
                     index / 2 + 1, (index % 2) ? 230.0 : 10.0, offset, ambient);
        end

        total_cases    = typical.cases + low_gain.cases + high_gain.cases + late.cases + late_slow.cases;
        total_failures = typical.failures + low_gain.failures + high_gain.failures + late.failures
                       + late_slow.failures;
        $display("cases = %0d", total_cases);
        $display("failures = %0d", total_failures);
        $display("listed_misses = %0d", late_slow.misses);
        $finish;
    end

endmodule
