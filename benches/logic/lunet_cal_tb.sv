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
    input logic       clk,
    input logic       rst_n,
    input logic       track,
    input logic       test,
    input logic       sleep,
    input logic       window,         // every re-trim completed now must step with the ramp
    input real        offset_current,
    input real        ambient_current,
    input logic [5:0] dummy_groups,   // channel faults, low in a healthy channel
    input logic       dead,
    input logic       stuck_light,
    input logic       stuck_dark
);

    localparam real PERIOD      = 100.0;    // ns
    localparam real CAL_TIME    = 2000.0;   // ns, the specification's calibration time
    localparam int  CYCLES      = 15;       // first clock edge after release to done
    localparam int  WAKE_CYCLES = 27;       // first edge with sleep low to done
    localparam real WAKE_TIME   = 3000.0;   // ns, fall of sleep to done
    localparam int  WAKE_WAIT   = 14;       // edges from the first with sleep low to the first trial

    logic [5:0] code;
    logic       round;
    logic       done;
    logic       guard;
    logic       overrange;
    logic       pass;
    logic       fault;
    logic       enable;
    logic       comp;
    real        vout;

    lunet_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .comp      (comp),
        .track     (track),
        .test      (test),
        .sleep     (sleep),
        .code      (code),
        .round     (round),
        .done      (done),
        .guard     (guard),
        .overrange (overrange),
        .pass      (pass),
        .fault     (fault),
        .enable    (enable)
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
        .guard           (guard),
        .dummy_groups    (dummy_groups),
        .dead            (dead),
        .stuck_light     (stuck_light),
        .stuck_dark      (stuck_dark),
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
    logic    final_guard;
    logic    final_overrange;
    int      search_reference; // reference code of the input at done
    logic    searched_healthy; // channel without a fault at done
    int      not_reset;        // samples with rst_n low and an output off its reset value
    int      early;            // samples before done with round, guard or overrange set
    int      unknown_after;    // samples after done with an unknown output
    int      changed_after;    // samples after done with outputs off their final values

    // Re-trim record
    int         direction;     // +1 or -1 while the ambient ramps up or down, else 0
    int         retrims;
    int         cuts;
    int         skipped;       // re-trims that moved the code by more than one step
    int         reversed;      // re-trims that moved the code against the ramp
    int         stalled;       // re-trims that did not step toward a reference two or more codes away
    int         window_retrims;
    int         window_missed; // re-trims in the window that did not take exactly one step
    int         sequence_off;  // samples after done with outputs off the re-trim model
    string      first_off;
    string      notes;
    string      known_notes;   // listed misses met during the case
    logic [5:0] held_code;
    logic       held_overrange;
    logic [5:0] twin_code;
    real        twin_cycles;

    // Self-test record
    int    tests;              // verdicts taken
    int    test_cuts;          // tests dropped by test falling
    int    refused;            // requests while the logic was not idle
    int    wrong_verdicts;     // passes of a faulted channel and failures of a healthy one
    int    light_missed;       // step L read dark in a healthy channel
    int    dark_missed;        // step D read light in a healthy channel
    string first_wrong;

    // Sleep record
    int    sleeps;
    int    wakes;              // searches completed after a wake
    int    enable_off;         // samples with enable off the power model
    int    flags_off;          // samples with pass or fault off the model
    int    asleep_off;         // samples in sleep with an output off its sleep value
    int    waking_off;         // samples between a wake and its done off their values
    string first_power_off;

    // Verdict
    string reasons;
    string known;

    initial begin
        cases    = 0;
        failures = 0;
        misses   = 0;
    end

    task automatic begin_case();
        release_time     = -1.0;
        first_edge       = -1.0;
        done_time        = -1.0;
        final_seen       = 1'b0;
        search_reference = -1;
        searched_healthy = 1'b1;
        not_reset        = 0;
        early            = 0;
        unknown_after    = 0;
        changed_after    = 0;
        direction        = 0;
        retrims          = 0;
        cuts             = 0;
        skipped          = 0;
        reversed         = 0;
        stalled          = 0;
        window_retrims   = 0;
        window_missed    = 0;
        sequence_off     = 0;
        first_off        = "";
        notes            = "";
        known_notes      = "";
        tests            = 0;
        test_cuts        = 0;
        refused          = 0;
        wrong_verdicts   = 0;
        light_missed     = 0;
        dark_missed      = 0;
        first_wrong      = "";
        sleeps           = 0;
        wakes            = 0;
        enable_off       = 0;
        flags_off        = 0;
        asleep_off       = 0;
        waking_off       = 0;
        first_power_off  = "";
    endtask

    task automatic follow(input int ramp_direction);
        direction = ramp_direction;
    endtask

    function automatic bit healthy();
        return dummy_groups === 6'd0 && dead !== 1'b1 && stuck_light !== 1'b1 && stuck_dark !== 1'b1;
    endfunction

    always @(posedge rst_n) begin
        release_time = $realtime;
        first_edge   = -1.0;
        done_time    = -1.0;
        final_seen   = 1'b0;
    end

    always @(posedge clk)
        if (rst_n === 1'b1 && first_edge < 0.0) first_edge = $realtime;

    // REFERENCE SEARCH
    // Counts the codes from 1 to 63 at which the settled channel reads light with the
    // rounding cell on the dummy side. A monotonic channel gives the code that a plain
    // successive-approximation search must end on.
    function automatic bit light_at(input int k);
        real input_current;
        input_current = offset_current + ambient_current;
        return TRANSIMPEDANCE * (input_current - (2.0 * k - 63.5) * UNIT_CURRENT) + COMP_OFFSET > 0.0;
    endfunction

    function automatic int reference_code();
        int light;
        light = 0;
        for (int k = 1; k <= 63; k++)
            if (light_at(k)) light++;
        return light;
    endfunction

    // POWER MODEL
    // enable follows the sleep pin until the second rising edge after release, and then drops
    // on every edge with sleep high and rises on the first with sleep low. The calibration
    // logic acts from the third edge after release.
    int         edges;            // rising edges since release
    logic       model_awake;
    logic       asleep;           // the logic must hold its sleep outputs
    logic       waking;           // from the first edge with sleep low to done
    int         wake_edges;       // rising edges since the first with sleep low
    realtime    wake_edge;
    realtime    sleep_fall;
    logic       slept;            // a sleep since release
    logic       kept_fault;       // fault and overrange when the sleep began
    logic       kept_overrange;
    logic       expected_enable;

    always @(negedge sleep) sleep_fall = $realtime;

    // SEQUENCE MODEL
    // Steps on every rising edge after done, from track, test and comp as the logic samples
    // them, and gives the outputs due until the next edge. pass and fault are followed from
    // release on, since a request during the search must clear pass.
    localparam int IDLE   = 0;
    localparam int RETRIM = 1;
    localparam int CHECK  = 2;

    logic        model_on = 1'b0;
    int          model_mode;
    int          model_edge;       // rising edges since the re-trim or self-test started
    logic        model_armed;
    logic        model_test_armed;
    logic [5:0]  model_kept;
    logic        model_light_a;
    logic        model_light_l;
    logic [5:0]  model_code;
    logic        model_overrange;
    logic        model_pass;
    logic        model_fault;
    int          model_reference;  // reference code when the re-trim started
    logic [5:0]  start_code;       // the logic's own code when the re-trim started
    logic        test_healthy;     // channel without a fault when the self-test started
    logic [12:0] model_outputs;
    logic        sampled_track;
    logic        sampled_test;
    logic        sampled_sleep;
    logic        sampled_comp;
    logic        request;
    logic        completed;

    assign model_outputs = {model_code, model_mode != RETRIM, 1'b1, model_mode != RETRIM, model_overrange,
                            model_pass, model_fault, 1'b1};

    always @(negedge rst_n) begin
        model_on         = 1'b0;
        model_pass       = 1'b0;
        model_fault      = 1'b0;
        model_test_armed = 1'b1;
        model_awake      = 1'b1;
        asleep           = 1'b0;
        waking           = 1'b0;
        slept            = 1'b0;
        edges            = 0;
    end

    always @(posedge clk) begin
        sampled_track = track;
        sampled_test  = test;
        sampled_sleep = sleep;
        sampled_comp  = comp;
        completed     = 1'b0;

        if (rst_n === 1'b1) begin
            edges++;

            // Power
            if (sampled_sleep === 1'b1) begin
                if (!asleep) begin
                    sleeps++;
                    kept_fault     = fault;
                    kept_overrange = overrange;
                end
                model_awake = 1'b0;
                asleep      = 1'b1;
                waking      = 1'b0;
                slept       = 1'b1;
            end else if (!model_awake) begin
                model_awake = 1'b1;
                asleep      = 1'b0;
                waking      = 1'b1;
                wake_edges  = 0;
                wake_edge   = $realtime;
            end else if (waking) begin
                wake_edges++;
            end

            // Logic
            if (edges >= 3 && sampled_sleep === 1'b1) begin
                model_on         = 1'b0;
                model_pass       = 1'b0;
                model_test_armed = 1'b1;
            end else if (edges >= 3) begin
                request          = (sampled_test === 1'b1) && model_test_armed;
                model_test_armed = (sampled_test !== 1'b1);
                if (request) model_pass = 1'b0;

                if (!model_on && done === 1'b1) begin
                    model_on        = 1'b1;
                    model_mode      = IDLE;
                    model_armed     = 1'b1;
                    model_code      = code;
                    model_overrange = overrange;
                end

                if (!model_on || model_mode != IDLE) begin
                    if (request) refused++;
                end

                if (model_on) step_model();
            end
        end

        // The move is read from the logic itself once its edge has passed, so these checks hold
        // even where the logic has left the model.
        if (completed) begin
            #1 judge_retrim();
        end
    end

    task automatic step_model();
        case (model_mode)
            IDLE: begin
                if (request) begin
                    model_mode   = CHECK;
                    model_edge   = 0;
                    model_kept   = model_code;
                    model_code   = (model_kept < 6'd6) ? 6'd0 : model_kept - 6'd6;
                    model_armed  = 1'b0;
                    test_healthy = healthy();
                    // A stuck group must leave the dark output over the threshold, or the
                    // case does not hold the channel that the self-test has to catch.
                    if (dummy_groups !== 6'd0 && channel.target + COMP_OFFSET <= THRESHOLD_STEP)
                        notes = {notes, $sformatf(", dark output %.2f mV at code %0d, under the threshold with groups %b stuck",
                                                  channel.target * 1e3, code, dummy_groups)};
                end else if (sampled_track === 1'b1 && model_armed) begin
                    model_mode      = RETRIM;
                    model_edge      = 0;
                    model_kept      = model_code;
                    model_armed     = 1'b0;
                    model_reference = reference_code();
                    start_code      = code;
                end else if (sampled_track === 1'b0) begin
                    model_armed = 1'b1;
                end
            end

            RETRIM: begin
                if (sampled_track === 1'b0) begin
                    model_code  = model_kept;
                    model_mode  = IDLE;
                    model_armed = 1'b1;
                    cuts++;
                end else begin
                    model_edge++;
                    if (model_edge == 2) begin
                        model_light_a = sampled_comp;
                        model_code    = (model_kept == 6'd63) ? 6'd63 : model_kept + 6'd1;
                    end else if (model_edge == 4) begin
                        model_mode = IDLE;
                        completed  = 1'b1;
                        if (model_light_a === 1'b0 && sampled_comp === 1'b0) begin
                            model_overrange = (model_kept <= 6'd1);
                            model_code      = (model_kept == 6'd0) ? model_kept : model_kept - 6'd1;
                        end else if (model_light_a === 1'b1 && sampled_comp === 1'b1) begin
                            model_overrange = (model_kept >= 6'd62);
                            model_code      = (model_kept == 6'd63) ? model_kept : model_kept + 6'd1;
                        end else begin
                            model_overrange = (model_kept == 6'd0) || (model_kept == 6'd63);
                            model_code      = model_kept;
                        end
                    end
                end
            end

            CHECK: begin
                if (sampled_test === 1'b0) begin
                    model_code = model_kept;
                    model_mode = IDLE;
                    test_cuts++;
                end else begin
                    model_edge++;
                    if (model_edge == 2) begin
                        model_light_l = sampled_comp;
                        model_code    = model_kept;
                    end else if (model_edge == 4) begin
                        model_mode = IDLE;
                        tests++;
                        if (model_light_l === 1'b1 && sampled_comp === 1'b0) model_pass  = 1'b1;
                        else                                                 model_fault = 1'b1;
                        judge_verdict();
                    end
                end
            end
        endcase
    endtask

    // A healthy channel must pass wherever step L fits inside the range, and a faulted one
    // must fail.
    task automatic judge_verdict();
        logic passed;

        passed = (model_light_l === 1'b1 && sampled_comp === 1'b0);
        if (test_healthy && model_kept >= 6'd6) begin
            if (model_light_l !== 1'b1) light_missed++;
            if (sampled_comp !== 1'b0) dark_missed++;
            if (!passed) wrong_verdicts++;
        end else if (!test_healthy && passed) begin
            wrong_verdicts++;
        end
        if (first_wrong == "" && wrong_verdicts > 0)
            first_wrong = $sformatf(", first at %.0f ns at code %0d with step L %b and step D %b",
                                    $realtime, model_kept, model_light_l, sampled_comp);
    endtask

    task automatic judge_retrim();
        int kept;
        int moved_to;
        int reference;

        kept      = start_code;
        moved_to  = code;
        reference = reference_code();
        retrims++;
        // A faulted channel may move the code anywhere.
        if (healthy()) begin
            if (moved_to - kept > 1 || moved_to - kept < -1) skipped++;
            if (direction != 0 && (moved_to - kept) * direction < 0) reversed++;
            if ((model_reference >= kept + 2 && reference >= kept + 2 && moved_to != kept + 1)
                || (model_reference <= kept - 2 && reference <= kept - 2 && moved_to != kept - 1))
                stalled++;
            if (window) begin
                window_retrims++;
                if (moved_to != kept + direction) window_missed++;
            end
        end
    endtask

    // SEARCH RECORDS
    // The first done after release is the search of the case. One after a wake is judged
    // here, against the wake time and the reference of the input at done.
    always @(posedge done) begin
        if (rst_n === 1'b1 && done_time < 0.0 && !slept) begin
            done_time        = $realtime;
            search_reference = reference_code();
            searched_healthy = healthy();
        end
        if (rst_n === 1'b1 && waking) begin
            #1 judge_wake();
        end
    end

    task automatic judge_wake();
        real cycles;
        int  expected;

        waking   = 1'b0;
        wakes++;
        expected = reference_code();
        cycles   = ($realtime - 1.0 - wake_edge) / PERIOD;
        if (cycles != WAKE_CYCLES)
            notes = {notes, $sformatf(", done %.1f cycles after the first edge with sleep low", cycles)};
        if ($realtime - 1.0 - sleep_fall > WAKE_TIME)
            notes = {notes, $sformatf(", done %.0f ns after sleep fell", $realtime - 1.0 - sleep_fall)};
        if (round !== 1'b1 || guard !== 1'b1)
            notes = {notes, $sformatf(", round %b guard %b at done after a wake", round, guard)};
        if (overrange !== (code == 6'd0 || code == 6'd63))
            notes = {notes, $sformatf(", overrange %b at code %0d after a wake", overrange, code)};
        if (healthy() && code !== expected[5:0] && CODE_MISS_KNOWN)
            known_notes = {known_notes, $sformatf(", code %0d after a wake against reference %0d", code, expected)};
        else if (healthy() && code !== expected[5:0])
            notes = {notes, $sformatf(", code %0d after a wake against reference %0d", code, expected)};
    endtask

    // OUTPUT SAMPLES
    // Every 10 ns at 5 ns past the decade, away from clock edges and from the
    // testbench's reset, track, test and sleep changes, which fall on 2 ns past the decade, and
    // from ambient steps on 7 ns past it. Unknown bits are found by reduction xor, because
    // $isunknown of a concatenation returns 1 in Icarus 12 and 13.
    function automatic string outputs_text();
        return $sformatf("code %0d round %b done %b guard %b overrange %b pass %b fault %b enable %b",
                         code, round, done, guard, overrange, pass, fault, enable);
    endfunction

    task automatic power_off(input string what);
        if (first_power_off == "")
            first_power_off = $sformatf(", first at %.0f ns %s with %s", $realtime, what, outputs_text());
    endtask

    initial begin
        #5;
        forever begin
            expected_enable = (rst_n === 1'b1 && edges >= 2) ? model_awake : !sleep;
            if (rst_n === 1'b0) begin
                if ({code, round, done, guard, overrange, pass, fault} !== 12'b0 || enable !== !sleep) not_reset++;
            end else if (rst_n === 1'b1 && done === 1'b1) begin
                if (^{code, round, done, guard, overrange, pass, fault, enable} === 1'bx) unknown_after++;
                if (!final_seen && !slept) begin
                    final_seen      = 1'b1;
                    final_code      = code;
                    final_round     = round;
                    final_guard     = guard;
                    final_overrange = overrange;
                end else if (!slept && {code, round, guard, overrange}
                             !== {final_code, final_round, final_guard, final_overrange}) begin
                    changed_after++;
                end
            end else if (rst_n === 1'b1 && done === 1'b0 && !slept) begin
                if (round !== 1'b0 || guard !== 1'b0 || overrange !== 1'b0) early++;
            end

            if (rst_n === 1'b1) begin
                if (enable !== expected_enable) begin
                    enable_off++;
                    power_off($sformatf("against enable %b", expected_enable));
                end
                if (pass !== model_pass || fault !== model_fault) begin
                    flags_off++;
                    power_off($sformatf("against pass %b fault %b", model_pass, model_fault));
                end
                if (asleep && ({code, round, done, guard, pass} !== 10'b0 || fault !== kept_fault
                               || overrange !== kept_overrange)) begin
                    asleep_off++;
                    power_off($sformatf("in sleep against fault %b overrange %b", kept_fault, kept_overrange));
                end
                if (waking && ({round, done, guard, pass} !== 4'b0 || fault !== kept_fault
                               || overrange !== kept_overrange || (wake_edges < WAKE_WAIT && code !== 6'd0))) begin
                    waking_off++;
                    power_off($sformatf("%0d edges into a wake against fault %b overrange %b",
                                        wake_edges, kept_fault, kept_overrange));
                end
            end

            if (rst_n === 1'b1 && model_on && {code, round, done, guard, overrange, pass, fault, enable} !== model_outputs) begin
                if (sequence_off == 0)
                    first_off = $sformatf(", first at %.0f ns with %s against code %0d round %b done %b guard %b overrange %b pass %b fault %b enable %b",
                                          $realtime, outputs_text(), model_code, model_outputs[6], model_outputs[5],
                                          model_outputs[4], model_outputs[3], model_outputs[2], model_outputs[1],
                                          model_outputs[0]);
                sequence_off++;
            end
            #10;
        end
    end

    // STATE CHECKS
    task automatic hold_state();
        held_code      = code;
        held_overrange = overrange;
    endtask

    task automatic expect_held(input string when);
        if (code !== held_code || overrange !== held_overrange || round !== 1'b1 || guard !== 1'b1)
            notes = {notes, $sformatf(", code %0d overrange %b round %b guard %b %s, against %0d %b 1 1",
                                      code, overrange, round, guard, when, held_code, held_overrange)};
    endtask

    task automatic expect_state(input string when, input int want_code, input logic want_overrange);
        if (code !== want_code[5:0] || overrange !== want_overrange)
            notes = {notes, $sformatf(", code %0d overrange %b %s, against %0d %b",
                                      code, overrange, when, want_code, want_overrange)};
    endtask

    task automatic expect_flags(input string when, input logic want_pass, input logic want_fault);
        if (pass !== want_pass || fault !== want_fault)
            notes = {notes, $sformatf(", pass %b fault %b %s, against %b %b", pass, fault, when, want_pass, want_fault)};
    endtask

    // Test B at code 1 reads dark, so the code stays at 0 with overrange asserted, whether
    // test A at code 0 reads light or dark.
    task automatic expect_bottom(input string when);
        expect_state(when, 0, 1'b1);
    endtask

    // CASE VERDICT
    // The search as seen at done, against the reference code given
    task automatic judge_search(input int expected);
        real cycles;

        if (done_time < 0.0 || !final_seen) begin
            reasons = {reasons, ", no done"};
        end else begin
            if (done_time - release_time > CAL_TIME)
                reasons = {reasons, $sformatf(", done %.0f ns after release", done_time - release_time)};
            cycles = (done_time - first_edge) / PERIOD;
            if (cycles != CYCLES)
                reasons = {reasons, $sformatf(", done %.1f cycles after the first edge", cycles)};
            // A faulted channel may end anywhere.
            if (searched_healthy && final_code !== expected[5:0] && CODE_MISS_KNOWN)
                known = {known, $sformatf(", code %0d against reference %0d", final_code, expected)};
            else if (searched_healthy && final_code !== expected[5:0])
                reasons = {reasons, $sformatf(", code %0d against reference %0d", final_code, expected)};
            if (final_overrange !== (final_code == 6'd0 || final_code == 6'd63))
                reasons = {reasons, $sformatf(", overrange %b at code %0d", final_overrange, final_code)};
            if (final_round !== 1'b1)
                reasons = {reasons, $sformatf(", round %b at done", final_round)};
            if (final_guard !== 1'b1)
                reasons = {reasons, $sformatf(", guard %b at done", final_guard)};
        end
    endtask

    // Residual of the given trim, held to half a step and the comparator offset
    task automatic judge_residual(input logic [5:0] trim, input logic rounded);
        real input_current;
        real bound;

        input_current = offset_current + ambient_current;
        bound         = TRANSIMPEDANCE * UNIT_CURRENT + (COMP_OFFSET < 0.0 ? -COMP_OFFSET : COMP_OFFSET);
        if (^{trim, rounded} === 1'bx) begin
            reasons = {reasons, ", residual unknown"};
        end else if (input_current <= 63.0 * UNIT_CURRENT && input_current >= -63.0 * UNIT_CURRENT
                     && (vout > bound || vout < -bound)) begin
            reasons = {reasons, $sformatf(", residual %.2f mV beyond %.2f mV", vout * 1e3, bound * 1e3)};
        end
    endtask

    task automatic judge_samples();
        if (not_reset > 0)
            reasons = {reasons, $sformatf(", %0d samples off reset values with rst_n low", not_reset)};
        if (early > 0)
            reasons = {reasons, $sformatf(", %0d samples with round, guard or overrange before done", early)};
        if (unknown_after > 0)
            reasons = {reasons, $sformatf(", %0d samples with unknown outputs after done", unknown_after)};
        if (sequence_off > 0)
            reasons = {reasons, $sformatf(", %0d samples off the re-trim sequence%s", sequence_off, first_off)};
        if (enable_off > 0)
            reasons = {reasons, $sformatf(", %0d samples with enable off the power model", enable_off)};
        if (flags_off > 0)
            reasons = {reasons, $sformatf(", %0d samples with pass or fault off the model", flags_off)};
        if (asleep_off > 0)
            reasons = {reasons, $sformatf(", %0d samples in sleep off the sleep outputs", asleep_off)};
        if (waking_off > 0)
            reasons = {reasons, $sformatf(", %0d samples of a wake off the wake outputs", waking_off)};
        if (enable_off + flags_off + asleep_off + waking_off > 0)
            reasons = {reasons, first_power_off};
        if (wrong_verdicts > 0)
            reasons = {reasons, $sformatf(", %0d self-tests with the wrong verdict%s", wrong_verdicts, first_wrong)};
        if (light_missed > 0)
            reasons = {reasons, $sformatf(", step L read dark in %0d self-tests of a healthy channel", light_missed)};
        if (dark_missed > 0)
            reasons = {reasons, $sformatf(", step D read light in %0d self-tests of a healthy channel", dark_missed)};
    endtask

    task automatic report(input string label, input int index);
        real input_current;

        input_current = offset_current + ambient_current;
        cases++;
        if (reasons != "") begin
            failures++;
            $display("FAIL %s %0d %s: input %.3f uA%s%s", label, index, NAME, input_current * 1e6, reasons, known);
        end else if (known != "") begin
            misses++;
            $display("MISS %s %0d %s: input %.3f uA%s", label, index, NAME, input_current * 1e6, known);
        end
    endtask

    // A case with track low throughout, whose outputs must hold after done
    task automatic end_case(input string label, input int index, input int end_code);
        reasons = "";
        known   = "";
        judge_search(reference_code());
        if (done_time >= 0.0 && final_seen) begin
            if (end_code >= 0 && final_code !== end_code[5:0])
                reasons = {reasons, $sformatf(", code %0d against end of range %0d", final_code, end_code)};
            if (end_code >= 0 && final_overrange !== 1'b1)
                reasons = {reasons, $sformatf(", overrange %b at the end of the range", final_overrange)};
            judge_residual(final_code, final_round);
        end
        judge_samples();
        if (changed_after > 0)
            reasons = {reasons, $sformatf(", %0d samples with outputs changed after done", changed_after)};
        if (pass !== 1'b0 || fault !== 1'b0 || enable !== 1'b1)
            reasons = {reasons, $sformatf(", pass %b fault %b enable %b at the end", pass, fault, enable)};
        report(label, index);
    endtask

    // A case with re-trims. The search is held to the reference of its own input, and the code
    // at the end, with track low, to the reference of the final input. A negative count is not
    // checked. With twin set, the search must match that of the case before.
    task automatic end_retrim_case(input string label, input int index, input int expected_retrims,
                                   input int expected_cuts, input int expected_window, input bit twin);
        end_mode_case(label, index, expected_retrims, expected_cuts, expected_window, twin,
                      0, 0, 0, 0, 0, 0, 0);
    endtask

    // A case with re-trims, self-tests and sleeps. A search cut by a sleep before done is not
    // judged, and neither are the code and residual at the end while the channel is faulted.
    // want_pass and want_fault are the flags at the end, and -1 skips them.
    task automatic end_mode_case(input string label, input int index, input int expected_retrims,
                                 input int expected_cuts, input int expected_window, input bit twin,
                                 input int expected_tests, input int expected_test_cuts,
                                 input int expected_refused, input int expected_sleeps,
                                 input int expected_wakes, input int want_pass, input int want_fault);
        real cycles;
        int  expected;

        reasons  = "";
        known    = known_notes;
        expected = reference_code();
        cycles   = (done_time - first_edge) / PERIOD;
        if (!(slept && done_time < 0.0))
            judge_search(search_reference);
        judge_samples();

        if (expected_retrims >= 0 && retrims != expected_retrims)
            reasons = {reasons, $sformatf(", %0d re-trims completed against %0d", retrims, expected_retrims)};
        if (expected_cuts >= 0 && cuts != expected_cuts)
            reasons = {reasons, $sformatf(", %0d re-trims cut against %0d", cuts, expected_cuts)};
        if (skipped > 0)
            reasons = {reasons, $sformatf(", %0d re-trims moved more than one step", skipped)};
        if (reversed > 0)
            reasons = {reasons, $sformatf(", %0d re-trims moved against the ramp", reversed)};
        if (stalled > 0)
            reasons = {reasons, $sformatf(", %0d re-trims did not step toward a reference two or more codes away", stalled)};
        if (window_retrims != expected_window)
            reasons = {reasons, $sformatf(", %0d re-trims during the ramp against %0d", window_retrims, expected_window)};
        if (window_missed > 0)
            reasons = {reasons, $sformatf(", %0d re-trims during the ramp did not take exactly one step", window_missed)};
        if (twin && (final_code !== twin_code || cycles != twin_cycles))
            reasons = {reasons, $sformatf(", search ended on code %0d after %.1f cycles against %0d after %.1f with track low",
                                          final_code, cycles, twin_code, twin_cycles)};

        if (expected_tests >= 0 && tests != expected_tests)
            reasons = {reasons, $sformatf(", %0d self-tests with a verdict against %0d", tests, expected_tests)};
        if (expected_test_cuts >= 0 && test_cuts != expected_test_cuts)
            reasons = {reasons, $sformatf(", %0d self-tests dropped by test against %0d", test_cuts, expected_test_cuts)};
        if (expected_refused >= 0 && refused != expected_refused)
            reasons = {reasons, $sformatf(", %0d self-test requests refused against %0d", refused, expected_refused)};
        if (expected_sleeps >= 0 && sleeps != expected_sleeps)
            reasons = {reasons, $sformatf(", %0d sleeps against %0d", sleeps, expected_sleeps)};
        if (expected_wakes >= 0 && wakes != expected_wakes)
            reasons = {reasons, $sformatf(", %0d searches after a wake against %0d", wakes, expected_wakes)};
        if (want_pass >= 0 && pass !== want_pass[0])
            reasons = {reasons, $sformatf(", pass %b at the end against %0d", pass, want_pass)};
        if (want_fault >= 0 && fault !== want_fault[0])
            reasons = {reasons, $sformatf(", fault %b at the end against %0d", fault, want_fault)};
        if (done !== 1'b1 || enable !== 1'b1)
            reasons = {reasons, $sformatf(", done %b enable %b at the end", done, enable)};

        if (healthy()) begin
            if (code !== expected[5:0] && CODE_MISS_KNOWN)
                known = {known, $sformatf(", code %0d at the end against reference %0d", code, expected)};
            else if (code !== expected[5:0])
                reasons = {reasons, $sformatf(", code %0d at the end against reference %0d", code, expected)};
            judge_residual(code, round);
        end
        reasons = {reasons, notes};

        report(label, index);
        twin_code   = final_code;
        twin_cycles = cycles;
    endtask

endmodule


module lunet_cal_tb;

    localparam real UNIT       = 90e-9;   // A, nominal unit current
    localparam int  RANDOM     = 256;
    localparam int  RESETS     = 16;
    localparam int  TWINS      = 8;
    localparam int  SLOW_RAMPS = 8;
    localparam int  FAST_RAMPS = 4;

    logic       clk;
    logic       clock_running;
    logic       rst_n;
    logic       track;
    logic       test;
    logic       sleep;
    logic       window;
    real        offset_current;
    real        ambient_current;
    logic [5:0] dummy_groups;
    logic       dead;
    logic       stuck_light;
    logic       stuck_dark;
    int         seed;

    // LANES
    // A typical channel, two at the ends of unit current, transimpedance, bandwidth, comparator
    // offset and threshold step, and two whose comparator output comes one clock edge late.
    // At 20 MHz a decision 50 ns after the code change is still 0.4 mV short of the settled
    // output, so the slow late lane can end one code off the reference. Those cases are listed
    // as misses, and their residual is still held to its bound. In a re-trim the late lanes
    // decide each test 50 ns after its code change, where a step of at most 6.8 mV has settled
    // to within 13 uV.
    lunet_cal_lane #(.NAME("typical"), .UNIT_CURRENT(90e-9), .TRANSIMPEDANCE(38e3),
                     .BANDWIDTH(30e6), .COMP_OFFSET(0.0), .THRESHOLD_STEP(15e-3))
        typical (.clk(clk), .rst_n(rst_n), .track(track), .test(test), .sleep(sleep), .window(window),
                 .offset_current(offset_current), .ambient_current(ambient_current),
                 .dummy_groups(dummy_groups), .dead(dead), .stuck_light(stuck_light), .stuck_dark(stuck_dark));

    lunet_cal_lane #(.NAME("low_gain"), .UNIT_CURRENT(82.4e-9), .TRANSIMPEDANCE(31.6e3),
                     .BANDWIDTH(45e6), .COMP_OFFSET(4e-3), .THRESHOLD_STEP(20e-3))
        low_gain (.clk(clk), .rst_n(rst_n), .track(track), .test(test), .sleep(sleep), .window(window),
                  .offset_current(offset_current), .ambient_current(ambient_current),
                  .dummy_groups(dummy_groups), .dead(dead), .stuck_light(stuck_light), .stuck_dark(stuck_dark));

    lunet_cal_lane #(.NAME("high_gain"), .UNIT_CURRENT(90e-9), .TRANSIMPEDANCE(39.8e3),
                     .BANDWIDTH(20e6), .COMP_OFFSET(-4e-3), .THRESHOLD_STEP(10e-3))
        high_gain (.clk(clk), .rst_n(rst_n), .track(track), .test(test), .sleep(sleep), .window(window),
                   .offset_current(offset_current), .ambient_current(ambient_current),
                   .dummy_groups(dummy_groups), .dead(dead), .stuck_light(stuck_light), .stuck_dark(stuck_dark));

    lunet_cal_lane #(.NAME("late"), .UNIT_CURRENT(90e-9), .TRANSIMPEDANCE(38e3),
                     .BANDWIDTH(45e6), .COMP_OFFSET(2e-3), .THRESHOLD_STEP(15e-3), .EXTRA_EDGES(1))
        late (.clk(clk), .rst_n(rst_n), .track(track), .test(test), .sleep(sleep), .window(window),
              .offset_current(offset_current), .ambient_current(ambient_current),
              .dummy_groups(dummy_groups), .dead(dead), .stuck_light(stuck_light), .stuck_dark(stuck_dark));

    lunet_cal_lane #(.NAME("late_slow"), .UNIT_CURRENT(90e-9), .TRANSIMPEDANCE(38e3),
                     .BANDWIDTH(20e6), .COMP_OFFSET(2e-3), .THRESHOLD_STEP(15e-3), .EXTRA_EDGES(1),
                     .CODE_MISS_KNOWN(1'b1))
        late_slow (.clk(clk), .rst_n(rst_n), .track(track), .test(test), .sleep(sleep), .window(window),
                   .offset_current(offset_current), .ambient_current(ambient_current),
                   .dummy_groups(dummy_groups), .dead(dead), .stuck_light(stuck_light), .stuck_dark(stuck_dark));

    // CLOCK
    // Rising edges at 50 ns + k x 100 ns. A stopped clock holds its level.
    initial begin
        clk = 1'b0;
        forever begin
            #50;
            if (clock_running) clk = ~clk;
        end
    end

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    // Release at a seeded 2 to 92 ns after a falling edge, never on a clock edge.
    function automatic int release_phase();
        return 10 * ($unsigned($random(seed)) % 10) + 2;
    endfunction

    // Every case starts with the host idle and the channel healthy.
    task automatic begin_case();
        test         = 1'b0;
        sleep        = 1'b0;
        dummy_groups = 6'd0;
        dead         = 1'b0;
        stuck_light  = 1'b0;
        stuck_dark   = 1'b0;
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

    task automatic end_retrim_case(input string label, input int index, input int expected_retrims,
                                   input int expected_cuts, input int expected_window, input bit twin);
        typical.end_retrim_case(label, index, expected_retrims, expected_cuts, expected_window, twin);
        low_gain.end_retrim_case(label, index, expected_retrims, expected_cuts, expected_window, twin);
        high_gain.end_retrim_case(label, index, expected_retrims, expected_cuts, expected_window, twin);
        late.end_retrim_case(label, index, expected_retrims, expected_cuts, expected_window, twin);
        late_slow.end_retrim_case(label, index, expected_retrims, expected_cuts, expected_window, twin);
    endtask

    task automatic follow(input int ramp_direction);
        typical.follow(ramp_direction);
        low_gain.follow(ramp_direction);
        high_gain.follow(ramp_direction);
        late.follow(ramp_direction);
        late_slow.follow(ramp_direction);
    endtask

    task automatic hold_state();
        typical.hold_state();
        low_gain.hold_state();
        high_gain.hold_state();
        late.hold_state();
        late_slow.hold_state();
    endtask

    task automatic expect_held(input string when);
        typical.expect_held(when);
        low_gain.expect_held(when);
        high_gain.expect_held(when);
        late.expect_held(when);
        late_slow.expect_held(when);
    endtask

    task automatic expect_state(input string when, input int want_code, input logic want_overrange);
        typical.expect_state(when, want_code, want_overrange);
        low_gain.expect_state(when, want_code, want_overrange);
        high_gain.expect_state(when, want_code, want_overrange);
        late.expect_state(when, want_code, want_overrange);
        late_slow.expect_state(when, want_code, want_overrange);
    endtask

    task automatic expect_bottom(input string when);
        typical.expect_bottom(when);
        low_gain.expect_bottom(when);
        high_gain.expect_bottom(when);
        late.expect_bottom(when);
        late_slow.expect_bottom(when);
    endtask

    task automatic expect_flags(input string when, input logic want_pass, input logic want_fault);
        typical.expect_flags(when, want_pass, want_fault);
        low_gain.expect_flags(when, want_pass, want_fault);
        high_gain.expect_flags(when, want_pass, want_fault);
        late.expect_flags(when, want_pass, want_fault);
        late_slow.expect_flags(when, want_pass, want_fault);
    endtask

    task automatic end_mode_case(input string label, input int index, input int expected_retrims,
                                 input int expected_cuts, input int expected_window, input bit twin,
                                 input int expected_tests, input int expected_test_cuts,
                                 input int expected_refused, input int expected_sleeps,
                                 input int expected_wakes, input int want_pass, input int want_fault);
        typical.end_mode_case(label, index, expected_retrims, expected_cuts, expected_window, twin, expected_tests,
                              expected_test_cuts, expected_refused, expected_sleeps, expected_wakes, want_pass,
                              want_fault);
        low_gain.end_mode_case(label, index, expected_retrims, expected_cuts, expected_window, twin, expected_tests,
                               expected_test_cuts, expected_refused, expected_sleeps, expected_wakes, want_pass,
                               want_fault);
        high_gain.end_mode_case(label, index, expected_retrims, expected_cuts, expected_window, twin, expected_tests,
                                expected_test_cuts, expected_refused, expected_sleeps, expected_wakes, want_pass,
                                want_fault);
        late.end_mode_case(label, index, expected_retrims, expected_cuts, expected_window, twin, expected_tests,
                           expected_test_cuts, expected_refused, expected_sleeps, expected_wakes, want_pass,
                           want_fault);
        late_slow.end_mode_case(label, index, expected_retrims, expected_cuts, expected_window, twin, expected_tests,
                                expected_test_cuts, expected_refused, expected_sleeps, expected_wakes, want_pass,
                                want_fault);
    endtask

    // One case: reset held for two cycles, released at a seeded phase, and optionally
    // asserted again after reset_edges rising edges and held for reset_hold ns while the
    // input changes to its second value.
    task automatic run_case(input string label, input int index, input int end_code,
                            input real first_offset, input real first_ambient,
                            input int reset_edges, input real reset_hold,
                            input real second_offset, input real second_ambient);
        @(negedge clk) #2 rst_n = 1'b0;
        begin_case();
        offset_current  = first_offset;
        ambient_current = first_ambient;
        repeat (2) @(negedge clk);

        #(release_phase()) rst_n = 1'b1;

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

    // HOST
    // Reset, release at the given phase with track at the given level, and return on the
    // rising edge of done.
    task automatic calibrate(input real offset, input real ambient, input int phase, input logic track_level);
        calibrate_with(offset, ambient, phase, track_level, 6'd0);
    endtask

    // The same with DAC groups stuck on the dummy side from before release
    task automatic calibrate_with(input real offset, input real ambient, input int phase, input logic track_level,
                                  input logic [5:0] groups);
        release_only(offset, ambient, phase, track_level, groups);
        repeat (16) @(posedge clk);
    endtask

    // Reset and release only, returning at release
    task automatic release_only(input real offset, input real ambient, input int phase, input logic track_level,
                                input logic [5:0] groups);
        @(negedge clk) #2 rst_n = 1'b0;
        begin_case();
        offset_current  = offset;
        ambient_current = ambient;
        track           = track_level;
        dummy_groups    = groups;
        repeat (2) @(negedge clk);
        #(phase) rst_n = 1'b1;
    endtask

    // Track rises 2 ns after the next rising edge and is sampled high on high_edges rising
    // edges, then low on low_edges. The last of these is the first edge of the next pulse.
    task automatic pulse(input int high_edges, input int low_edges);
        @(posedge clk) #2 track = (high_edges > 0);
        repeat (high_edges) @(posedge clk);
        #2 track = 1'b0;
        repeat (low_edges - 1) @(posedge clk);
    endtask

    // One 1 us period of the host
    task automatic gap(input int high_edges);
        pulse(high_edges, 10 - high_edges);
    endtask

    // Test in place of track, as in pulse and gap
    task automatic test_pulse(input int high_edges, input int low_edges);
        @(posedge clk) #2 test = (high_edges > 0);
        repeat (high_edges) @(posedge clk);
        #2 test = 1'b0;
        repeat (low_edges - 1) @(posedge clk);
    endtask

    task automatic test_gap(input int high_edges);
        test_pulse(high_edges, 10 - high_edges);
    endtask

    // Test and track together
    task automatic joint_gap(input int high_edges);
        @(posedge clk) #2;
        track = 1'b1;
        test  = 1'b1;
        repeat (high_edges) @(posedge clk);
        #2;
        track = 1'b0;
        test  = 1'b0;
        repeat (9 - high_edges) @(posedge clk);
    endtask

    // One gap a letter: R a re-trim, T a self-test, C a re-trim cut after two edges
    task automatic host_pattern(input string gaps);
        for (int index = 0; index < gaps.len(); index++)
            case (gaps[index])
                "R":     gap(6);
                "T":     test_gap(6);
                default: gap(2);
            endcase
    endtask

    // Clock held low for the given cycles from the next falling edge, so that rising edges stay
    // on the grid
    task automatic hold_clock(input int cycles);
        @(negedge clk) #2 clock_running = 1'b0;
        #(100.0 * cycles) clock_running = 1'b1;
    endtask

    // Sleep rises 2 ns after the next rising edge, so it is sampled high on the edge after.
    task automatic doze();
        @(posedge clk) #2 sleep = 1'b1;
    endtask

    // From sleep rising: two edges, the clock held low for held_cycles while the input moves to
    // its new value, three more edges, and sleep falls 2 ns after the last.
    task automatic nap(input int held_cycles, input real new_offset, input real new_ambient);
        repeat (2) @(posedge clk);
        @(negedge clk) #2 clock_running = 1'b0;
        offset_current  = new_offset;
        ambient_current = new_ambient;
        #(100.0 * held_cycles) clock_running = 1'b1;
        repeat (3) @(posedge clk);
        #2 sleep = 1'b0;
    endtask

    // From the fall of sleep to the rising edge that must raise done
    task automatic wake();
        repeat (28) @(posedge clk);
    endtask

    // Ambient staircase of 10 ns steps on 7 ns past the decade, from a rising edge
    task automatic ramp(input real change, input real duration);
        real start;
        int  steps;

        start = ambient_current;
        steps = $rtoi(duration / 10.0);
        #7;
        for (int count = 1; count <= steps; count++) begin
            ambient_current = start + change * count / steps;
            #10;
        end
    endtask

    // CASES
    int  total_cases;
    int  total_failures;
    int  total_misses;
    int  phase;
    int  direction;
    real ambient;
    real offset;
    real boundary;

    // Seeded ambient over its range, with an offset that keeps the input anywhere in the DAC's
    // range, or 40 units inside it
    task automatic draw_anywhere();
        ambient = uniform(0.0, 4e-6);
        offset  = uniform(-63.0 * UNIT - ambient, 63.0 * UNIT - ambient);
    endtask

    task automatic draw_inside();
        ambient = uniform(0.0, 4e-6);
        offset  = uniform(-40.0 * UNIT, 40.0 * UNIT) - ambient;
    endtask

    initial begin
        seed            = 1;
        offset_current  = 0.0;
        ambient_current = 0.0;
        clock_running   = 1'b1;
        rst_n           = 1'b0;
        track           = 1'b0;
        test            = 1'b0;
        sleep           = 1'b0;
        window          = 1'b0;
        dummy_groups    = 6'd0;
        dead            = 1'b0;
        stuck_light     = 1'b0;
        stuck_dark      = 1'b0;

        // Seeded offsets and ambient over the whole range
        for (int index = 0; index < RANDOM; index++) begin
            draw_anywhere();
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
            draw_anywhere();
            run_case("reset", index, -1, uniform(-63.0 * UNIT, 63.0 * UNIT), 0.0,
                     index / 2 + 1, (index % 2) ? 230.0 : 10.0, offset, ambient);
        end

        // Track high from before release to after done, against the same search with track low.
        // The re-trim after done starts on the first edge, because none has run since reset.
        for (int index = 0; index < 2 * TWINS; index += 2) begin
            draw_anywhere();
            phase   = release_phase();

            calibrate(offset, ambient, phase, 1'b0);
            repeat (12) @(posedge clk);
            #5 end_retrim_case("track_search", index, 0, 0, 0, 1'b0);

            calibrate(offset, ambient, phase, 1'b1);
            repeat (8) @(posedge clk);
            #2 track = 1'b0;
            repeat (4) @(posedge clk);
            #5 end_retrim_case("track_search", index + 1, 1, 0, 0, 1'b1);
        end

        // Ambient ramps of 0.7 uA over 10 us, up and down, then four gaps at the final input
        for (int index = 0; index < SLOW_RAMPS; index++) begin
            direction = (index % 2) ? -1 : 1;
            ambient   = (direction > 0) ? uniform(0.2e-6, 3.3e-6) : uniform(0.7e-6, 3.8e-6);
            offset    = uniform(-45.0 * UNIT, 45.0 * UNIT) - ambient;
            calibrate(offset, ambient, release_phase(), 1'b0);
            follow(direction);
            fork
                ramp(direction * 0.7e-6, 10000.0);
                repeat (14) gap(6);
            join
            #5 end_retrim_case("slow_ramp", index, 14, 0, 0, 1'b0);
        end

        // Ambient ramps of 2.5 uA over 5 us, near three steps a re-trim. The ramp starts a period
        // before the first gap, so the code lags by two steps or more at each of the four
        // re-trims during the ramp, and each must take exactly one step.
        for (int index = 0; index < FAST_RAMPS; index++) begin
            direction = (index % 2) ? -1 : 1;
            ambient   = (direction > 0) ? uniform(0.0, 1.5e-6) : uniform(2.5e-6, 4e-6);
            offset    = direction * uniform(-40.0, -10.0) * UNIT - ambient;
            calibrate(offset, ambient, release_phase(), 1'b0);
            follow(direction);
            fork
                ramp(direction * 2.5e-6, 5000.0);
                begin
                    gap(0);
                    repeat (18) gap(6);
                end
                begin
                    #1000 window = 1'b1;
                    #4000 window = 1'b0;
                end
            join
            #5 end_retrim_case("fast_ramp", index, 18, 0, 4, 1'b0);
        end

        // Track sampled low on R1, R2, R3 and R4 of a re-trim in turn, after an input change of
        // 1.5 steps up or down, then four full gaps
        for (int index = 0; index < 8; index++) begin
            draw_inside();
            calibrate(offset, ambient, release_phase(), 1'b0);
            #7 offset_current = offset + ((index % 2) ? -3.0 : 3.0) * UNIT;
            #5 hold_state();
            gap(index / 2 + 1);
            #5 expect_held($sformatf("after a re-trim cut on R%0d", index / 2 + 1));
            repeat (4) gap(6);
            #5 end_retrim_case("retrim_cut", index, 4, 1, 0, 1'b0);
        end

        // Track low for one edge only: on R1, R2, R3 and R4 in turn, which cuts the re-trim, and
        // after the re-trim that follows. Each low edge arms the next re-trim.
        for (int index = 0; index < 4; index++) begin
            draw_inside();
            calibrate(offset, ambient, release_phase(), 1'b0);
            #7 offset_current = offset + ((index % 2) ? -5.0 : 5.0) * UNIT;
            pulse(index + 1, 1);
            pulse(6, 1);
            pulse(6, 4);
            repeat (3) gap(6);
            #5 end_retrim_case("retrim_rearm", index, 5, 1, 0, 1'b0);
        end

        // Both ends of the range: out beyond the end for three gaps, back inside for one, then
        // five more gaps
        calibrate(61.6 * UNIT, 0.0, release_phase(), 1'b0);
        #7 offset_current = 66.0 * UNIT;
        repeat (3) gap(6);
        #5 expect_state("above the range", 63, 1'b1);
        #2 offset_current = 55.0 * UNIT;
        gap(6);
        #5 expect_state("back inside", 62, 1'b0);
        repeat (5) gap(6);
        #5 end_retrim_case("range_end", 0, 9, 0, 0, 1'b0);

        calibrate(-60.0 * UNIT, 0.0, release_phase(), 1'b0);
        #7 offset_current = -66.0 * UNIT;
        repeat (3) gap(6);
        #5 expect_state("below the range", 0, 1'b1);
        #2 offset_current = -55.0 * UNIT;
        gap(6);
        #5 expect_state("back inside", 1, 1'b0);
        repeat (5) gap(6);
        #5 end_retrim_case("range_end", 1, 9, 0, 0, 1'b0);

        // Search ended at code 0, then re-trims with the input just inside the range in some
        // lanes and just below it in others
        calibrate(-62.5 * UNIT, 0.0, release_phase(), 1'b0);
        gap(6);
        #5 expect_bottom("after a re-trim at code 0");
        repeat (2) gap(6);
        #5 end_retrim_case("range_end", 2, 3, 0, 0, 1'b0);

        // Reset in each of the four cycles of a re-trim, held for a short and a long time while
        // the input changes, with the host carrying on
        for (int index = 0; index < 8; index++) begin
            draw_anywhere();
            calibrate(offset, ambient, release_phase(), 1'b0);
            draw_anywhere();
            fork
                repeat (5) gap(6);
                begin
                    @(posedge track);
                    repeat (index / 2 + 1) @(posedge clk);
                    #22 rst_n = 1'b0;
                    offset_current  = offset;
                    ambient_current = ambient;
                    #((index % 2) ? 230.0 : 10.0) rst_n = 1'b1;
                end
            join
            #5 end_retrim_case("retrim_reset", index, -1, -1, 0, 1'b0);
        end

        // SELF-TEST
        // Healthy channels at both ends of the ambient range: a re-trim, a self-test and two more
        // re-trims
        for (int index = 0; index < 8; index++) begin
            ambient = (index % 2) ? 4e-6 : 0.0;
            offset  = uniform(-1.1e-6, 1.1e-6);
            calibrate(offset, ambient, release_phase(), 1'b0);
            gap(6);
            test_gap(6);
            #5 expect_flags("after a self-test", 1'b1, 1'b0);
            repeat (2) gap(6);
            #5 end_mode_case("selftest", index, 3, 0, 0, 1'b0, 1, 0, 0, 0, 0, 1, 0);
        end

        // Step L held at code 0 near the bottom of the range, where no verdict is expected
        calibrate(-59.0 * UNIT, 0.0, release_phase(), 1'b0);
        test_gap(6);
        gap(6);
        #5 end_mode_case("selftest_bottom", 0, 1, 0, 0, 1'b0, 1, 0, 0, 0, 0, -1, -1);

        // Channels that fail after calibration, at both ends of the ambient range: a dead stage,
        // and a comparator stuck at light or at dark. The self-test before the failure passes
        // and the one after it fails.
        for (int index = 0; index < 6; index++) begin
            ambient = (index % 2) ? 4e-6 : 0.0;
            offset  = uniform(-1.1e-6, 1.1e-6);
            calibrate(offset, ambient, release_phase(), 1'b0);
            gap(6);
            test_gap(6);
            #5 expect_flags("before the failure", 1'b1, 1'b0);
            case (index / 2)
                0:       dead        = 1'b1;
                1:       stuck_light = 1'b1;
                default: stuck_dark  = 1'b1;
            endcase
            gap(6);
            test_gap(6);
            gap(6);
            #5 end_mode_case(index < 2 ? "dead_stage" : index < 4 ? "stuck_light" : "stuck_dark", index % 2,
                             3, 0, 0, 1'b0, 2, 0, 0, 0, 0, 0, 1);
        end

        // DAC groups stuck on the dummy side from power-up, so the search ends a few codes off
        // and every dark sample reads light (design review U2). Group 3 at both ends of the
        // ambient range, and group 2 where it lifts the dark output over the threshold in every
        // lane. Each search ends below code 58, where step D at k + 6 would still fit.
        for (int index = 0; index < 4; index++) begin
            case (index)
                0:       calibrate_with(-0.3e-6, 0.0,    release_phase(), 1'b0, 6'b001000);
                1:       calibrate_with(-0.1e-6, 2.5e-6, release_phase(), 1'b0, 6'b001000);
                2:       calibrate_with(-4.5e-6, 4e-6,   release_phase(), 1'b0, 6'b001000);
                default: calibrate_with(0.22e-6, 1e-6,   release_phase(), 1'b0, 6'b000100);
            endcase
            gap(6);
            test_gap(6);
            gap(6);
            #5 end_mode_case("stuck_group", index, 2, 0, 0, 1'b0, 1, 0, 0, 0, 0, 0, 1);
        end

        // Test sampled low on E1, E2, E3 and E4 of a self-test in turn, after one that passed.
        // pass falls at the request and stays low, fault stays low, and the trim comes back.
        for (int index = 0; index < 4; index++) begin
            draw_inside();
            calibrate(offset, ambient, release_phase(), 1'b0);
            test_gap(6);
            #5 hold_state();
            test_gap(index + 1);
            #5 expect_held($sformatf("after a self-test cut on E%0d", index + 1));
            expect_flags($sformatf("after a self-test cut on E%0d", index + 1), 1'b0, 1'b0);
            test_gap(6);
            #5 expect_flags("after the next self-test", 1'b1, 1'b0);
            repeat (2) gap(6);
            #5 end_mode_case("selftest_cut", index, 2, 0, 0, 1'b0, 2, 1, 0, 0, 0, 1, 0);
        end

        // Test and track high together: the self-test takes the gap and no re-trim runs in it
        for (int index = 0; index < 4; index++) begin
            draw_inside();
            calibrate(offset, ambient, release_phase(), 1'b0);
            gap(6);
            joint_gap(6);
            gap(6);
            #5 end_mode_case("selftest_track", index, 2, 0, 0, 1'b0, 1, 0, 0, 0, 0, 1, 0);
        end

        // Test rising on R1, R2, R3 and R4 of a re-trim, after a self-test that passed. The request
        // is refused, pass falls, the re-trim completes, and the next request runs.
        for (int index = 0; index < 4; index++) begin
            draw_inside();
            calibrate(offset, ambient, release_phase(), 1'b0);
            test_gap(6);
            fork
                gap(6);
                begin
                    @(posedge track);
                    repeat (index + 1) @(posedge clk);
                    #2 test = 1'b1;
                end
            join
            #2 test = 1'b0;
            #3 expect_flags($sformatf("after a request on R%0d", index + 1), 1'b0, 1'b0);
            gap(6);
            test_gap(6);
            #5 end_mode_case("selftest_busy", index, 2, 0, 0, 1'b0, 2, 0, 1, 0, 0, 1, 0);
        end

        // Test raised in the search and held past done, raised and dropped in the search, and
        // raised on the edge that raises done: each request is refused. One raised on the next
        // edge runs.
        for (int index = 0; index < 4; index++) begin
            draw_inside();
            fork
                calibrate(offset, ambient, release_phase(), 1'b0);
                begin
                    @(posedge rst_n);
                    repeat ((index == 0) ? 3 : (index == 1) ? 7 : (index == 2) ? 15 : 16) @(posedge clk);
                    #2 test = 1'b1;
                    if (index == 1) begin
                        repeat (3) @(posedge clk);
                        #2 test = 1'b0;
                    end
                end
            join
            repeat (6) @(posedge clk);
            #2 test = 1'b0;
            #3 expect_flags("after a request around the search", index == 3, 1'b0);
            gap(6);
            test_gap(6);
            gap(6);
            #5 end_mode_case("selftest_search", index, 2, 0, 0, 1'b0, (index == 3) ? 2 : 1, 0,
                             (index == 3) ? 0 : 1, 0, 0, 1, 0);
        end

        // Self-tests among re-trims at the rated drift of 0.085 uA/us for 10 us, with one re-trim
        // cut, in the host's pattern of at most one gap on a self-test or a cut re-trim between
        // two complete re-trims (design review U3), and four gaps at the final input
        for (int index = 0; index < 4; index++) begin
            direction = (index % 2) ? -1 : 1;
            ambient   = (direction > 0) ? uniform(0.0, 2.8e-6) : uniform(1.2e-6, 4e-6);
            offset    = uniform(-10.0 * UNIT, 10.0 * UNIT);
            calibrate(offset, ambient, release_phase(), 1'b0);
            follow(direction);
            fork
                ramp(direction * 0.85e-6, 10000.0);
                host_pattern("RTRCRTRRTRRTRR");
            join
            #5 end_mode_case("ramp_selftest", index, 9, 1, 0, 1'b0, 4, 0, 0, 0, 0, 1, 0);
        end

        // SLEEP
        // Sleep sampled high on edges 1 and 2 after release, in the reset synchroniser, and on
        // edges 3, 9, 15 and 16 of the search, where 16 would have raised done. The clock is held
        // low in the sleep while the input moves, and the wake must search again.
        for (int index = 0; index < 6; index++) begin
            draw_anywhere();
            release_only(offset, ambient, release_phase(), 1'b0, 6'd0);
            if (index == 0) begin
                sleep = 1'b1;
            end else begin
                repeat ((index == 1) ? 0 : (index == 2) ? 1 : (index == 3) ? 7 : (index == 4) ? 13 : 14)
                    @(posedge clk);
                doze();
            end
            draw_anywhere();
            nap(10, offset, ambient);
            wake();
            repeat (2) gap(6);
            #5 end_mode_case("sleep_search", index, 2, 0, 0, 1'b0, 0, 0, 0, 1, 1, 0, 0);
        end

        // Sleep when idle after a self-test that passed, so pass falls
        for (int index = 0; index < 2; index++) begin
            draw_inside();
            calibrate(offset, ambient, release_phase(), 1'b0);
            test_gap(6);
            doze();
            draw_inside();
            nap(10, offset, ambient);
            wake();
            repeat (2) gap(6);
            #5 end_mode_case("sleep_idle", index, 2, 0, 0, 1'b0, 1, 0, 0, 1, 1, 0, 0);
        end

        // Sleep sampled high on R1, R2, R3 and R4 of a re-trim, and on E1, E2, E3 and E4 of a
        // self-test
        for (int index = 0; index < 8; index++) begin
            draw_inside();
            calibrate(offset, ambient, release_phase(), 1'b0);
            draw_inside();
            fork
                if (index < 4) gap(6);
                else           test_gap(6);
                begin
                    if (index < 4) @(posedge track);
                    else           @(posedge test);
                    repeat (index % 4) @(posedge clk);
                    doze();
                    nap(10, offset, ambient);
                end
            join
            wake();
            repeat (2) gap(6);
            #5 end_mode_case(index < 4 ? "sleep_retrim" : "sleep_selftest", index % 4, 2, 0, 0, 1'b0, 0, 0, 0,
                             1, 1, 0, 0);
        end

        // Sleep again five edges into a wake, then a second wake
        for (int index = 0; index < 2; index++) begin
            draw_inside();
            calibrate(offset, ambient, release_phase(), 1'b0);
            doze();
            nap(10, offset, ambient);
            repeat (4) @(posedge clk);
            doze();
            draw_inside();
            nap(index ? 0 : 10, offset, ambient);
            wake();
            repeat (2) gap(6);
            #5 end_mode_case("sleep_wake", index, 2, 0, 0, 1'b0, 0, 0, 0, 2, 1, 0, 0);
        end

        // Test raised on the third and on the 13th edge of a wake and held past done: the request
        // is refused
        for (int index = 0; index < 2; index++) begin
            draw_inside();
            calibrate(offset, ambient, release_phase(), 1'b0);
            test_gap(6);
            doze();
            nap(10, offset, ambient);
            fork
                wake();
                begin
                    repeat (2 + 10 * index) @(posedge clk);
                    #2 test = 1'b1;
                end
            join
            repeat (3) @(posedge clk);
            #2 test = 1'b0;
            #3 expect_flags("after a request in a wake", 1'b0, 1'b0);
            gap(6);
            test_gap(6);
            #5 end_mode_case("sleep_request", index, 1, 0, 0, 1'b0, 2, 0, 1, 1, 1, 1, 0);
        end

        // Reset in sleep with the clock stopped, released with the clock stopped and with it
        // running. Enable stays low until the wake, which must search again. The reset ends one
        // sleep and the edges after release begin another.
        for (int index = 0; index < 2; index++) begin
            draw_inside();
            calibrate(offset, ambient, release_phase(), 1'b0);
            doze();
            repeat (2) @(posedge clk);
            @(negedge clk) #2 clock_running = 1'b0;
            #200 rst_n = 1'b0;
            ambient_current = uniform(0.0, 4e-6);
            offset_current  = uniform(-40.0 * UNIT, 40.0 * UNIT) - ambient_current;
            if (index == 0) begin
                #300 rst_n = 1'b1;
                #500 clock_running = 1'b1;
            end else begin
                #800 clock_running = 1'b1;
                repeat (3) @(posedge clk);
                #30 rst_n = 1'b1;
            end
            repeat (3) @(posedge clk);
            #2 sleep = 1'b0;
            wake();
            repeat (2) gap(6);
            #5 end_mode_case("sleep_reset", index, 2, 0, 0, 1'b0, 0, 0, 0, 2, 1, 0, 0);
        end

        // fault held through a sleep: a comparator stuck at dark fails a self-test and then
        // recovers, and fault stands after the wake
        calibrate(uniform(-1.1e-6, 1.1e-6), 2e-6, release_phase(), 1'b0);
        test_gap(6);
        stuck_dark = 1'b1;
        test_gap(6);
        stuck_dark = 1'b0;
        gap(6);
        doze();
        nap(10, uniform(-1.1e-6, 1.1e-6), 3e-6);
        wake();
        repeat (2) gap(6);
        #5 end_mode_case("sleep_fault", 0, 3, 0, 0, 1'b0, 2, 0, 0, 1, 1, 0, 1);

        // overrange held through a sleep, from the top of the range back inside and from inside
        // to beyond the bottom
        calibrate(66.0 * UNIT, 0.0, release_phase(), 1'b0);
        doze();
        nap(10, 30.0 * UNIT, 0.0);
        wake();
        repeat (2) gap(6);
        #5 end_mode_case("sleep_overrange", 0, 2, 0, 0, 1'b0, 0, 0, 0, 1, 1, 0, 0);

        calibrate(-20.0 * UNIT, 0.0, release_phase(), 1'b0);
        doze();
        nap(10, -66.0 * UNIT, 0.0);
        wake();
        #5 expect_state("after a wake below the range", 0, 1'b1);
        repeat (2) gap(6);
        #5 end_mode_case("sleep_overrange", 1, 2, 0, 0, 1'b0, 0, 0, 0, 1, 1, 0, 0);

        total_cases    = typical.cases + low_gain.cases + high_gain.cases + late.cases + late_slow.cases;
        total_failures = typical.failures + low_gain.failures + high_gain.failures + late.failures
                       + late_slow.failures;
        total_misses   = typical.misses + low_gain.misses + high_gain.misses + late.misses + late_slow.misses;
        $display("cases = %0d", total_cases);
        $display("failures = %0d", total_failures);
        $display("listed_misses = %0d", total_misses);
        $finish;
    end

endmodule
