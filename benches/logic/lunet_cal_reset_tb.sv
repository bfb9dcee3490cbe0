`timescale 1ns / 1ps

module lunet_cal_reset_tb;

    localparam logic [1:0] DARK   = 2'd0;
    localparam logic [1:0] LIGHT  = 2'd1;
    localparam logic [1:0] RANDOM = 2'd2;
    localparam logic [1:0] UNKNOWN = 2'd3;
    localparam logic [1:0] LOW     = 2'd0;
    localparam logic [1:0] HIGH    = 2'd1;

    logic        clk;
    logic        clock_running;
    logic        rst_n;
    logic        comp;
    logic        track;
    logic        test;
    logic        sleep;
    logic [5:0]  code;
    logic        round;
    logic        done;
    logic        guard;
    logic        overrange;
    logic        pass;
    logic        fault;
    logic        enable;
    logic [12:0] outputs;
    int          seed;
    int          track_seed;
    int          samples;
    int          unknown_outputs;
    int          enable_mismatches;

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

    assign outputs = {code, round, done, guard, overrange, pass, fault, enable};

    // CLOCK
    // Toggles on every multiple of 50 ns while running and holds its level while stopped,
    // so rising edges stay at 50 ns + k x 100 ns.
    initial begin
        clk = 1'b0;
        forever begin
            #50;
            if (clock_running) clk = ~clk;
        end
    end

    // OUTPUT SAMPLES
    // Every 10 ns at 5 ns past the decade. Every stimulus change falls on 2 ns past it.
    // Under reset enable follows the sleep pin by design, so it must equal !sleep there, and it
    // counts as unknown only where sleep is known.
    initial begin
        samples           = 0;
        unknown_outputs   = 0;
        enable_mismatches = 0;
        #5;
        forever begin
            samples++;
            for (int index = 1; index < 13; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown_outputs++;
            if ((sleep === 1'b0 || sleep === 1'b1) && enable !== 1'b0 && enable !== 1'b1) unknown_outputs++;
            if (rst_n === 1'b0 && enable !== !sleep) enable_mismatches++;
            #10;
        end
    end

    // SEARCH
    // Counts rising edges from the current one. The comparator output stays unknown until
    // the falling edge after the fourth, where a comparator that has just come out of
    // reset with the clock takes the first decision that the logic uses. Track is set after
    // every rising edge, to 0, 1 or x or to one of them at random, and runs on after done
    // through re-trims.
    task automatic search(input logic [1:0] kind, input int rising_edges, input logic [1:0] track_kind);
        for (int count = 1; count <= rising_edges; count++) begin
            @(posedge clk);
            if (count < rising_edges) begin
                #2;
                case (track_kind)
                    LOW:     track = 1'b0;
                    HIGH:    track = 1'b1;
                    UNKNOWN: track = 1'bx;
                    default: track = pick($unsigned($random(track_seed)) % 3);
                endcase
                @(negedge clk) #2;
                if (count >= 4) begin
                    case (kind)
                        DARK:    comp = 1'b0;
                        LIGHT:   comp = 1'b1;
                        default: comp = $unsigned($random(seed)) % 2;
                    endcase
                end
            end
        end
    endtask

    function automatic logic pick(input int index);
        case (index)
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    // From a rising edge, track set 2 ns later and held for the given number of rising edges,
    // with comp at random on every falling edge
    task automatic hold_track(input logic level, input int rising_edges);
        #2 track = level;
        repeat (rising_edges) begin
            @(negedge clk) #2 comp = $unsigned($random(seed)) % 2;
            @(posedge clk);
        end
    endtask

    // Reset held with the clock in its current state, with comp, track, test and sleep at 0, 1
    // and x in every pairing. Sleep is left low for the release, or high with in_sleep.
    task automatic hold_reset_in(input logic in_sleep);
        rst_n = 1'b0;
        for (int index = 0; index < 81; index++) begin
            comp  = pick(index % 3);
            track = pick(index / 3 % 3);
            test  = pick(index / 9 % 3);
            sleep = pick(index / 27);
            #10;
        end
        sleep = in_sleep;
    endtask

    task automatic hold_reset();
        hold_reset_in(1'b0);
    endtask

    // From a rising edge, test set 2 ns later and held for the given number of rising edges,
    // with comp at random on every falling edge
    task automatic hold_test(input logic level, input int rising_edges);
        #2 test = level;
        repeat (rising_edges) begin
            @(negedge clk) #2 comp = $unsigned($random(seed)) % 2;
            @(posedge clk);
        end
    endtask

    // From a rising edge, sleep raised 2 ns later for the given rising edges, then the clock held
    // low for held_cycles, and sleep dropped 2 ns after the third edge that follows
    task automatic hold_sleep(input int rising_edges, input int held_cycles);
        #2 sleep = 1'b1;
        repeat (rising_edges) @(posedge clk);
        @(negedge clk) #2 clock_running = 1'b0;
        #(100 * held_cycles) clock_running = 1'b1;
        repeat (3) @(posedge clk);
        #2 sleep = 1'b0;
    endtask

    initial begin
        seed          = 7;
        track_seed    = 11;
        clock_running = 1'b0;
        rst_n         = 1'b0;
        comp          = 1'bx;
        track         = 1'bx;
        test          = 1'bx;
        sleep         = 1'bx;

        // From time zero, clock stopped
        #302 hold_reset();

        // Clock started under reset, released with comp unknown
        clock_running = 1'b1;
        repeat (3) @(negedge clk);
        #2 hold_reset();
        @(negedge clk) #32 rst_n = 1'b1;
        search(LIGHT, 24, HIGH);

        // Asserted again after done and in mid-search, clock running
        @(negedge clk) #2 hold_reset();
        @(negedge clk) #62 rst_n = 1'b1;
        search(RANDOM, 7, UNKNOWN);
        #22 hold_reset();
        @(negedge clk) #12 rst_n = 1'b1;
        search(RANDOM, 24, RANDOM);

        // A 10 ns reset pulse in mid-search
        @(negedge clk) #2 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        search(RANDOM, 11, HIGH);
        #22 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        search(DARK, 24, UNKNOWN);

        // Clock stopped low in mid-search, reset asserted and released while it is stopped
        @(negedge clk) #2 rst_n = 1'b0;
        #200 rst_n = 1'b1;
        search(RANDOM, 9, RANDOM);
        @(negedge clk) #2 clock_running = 1'b0;
        #200 hold_reset();
        rst_n = 1'b1;
        #200 clock_running = 1'b1;
        search(RANDOM, 24, LOW);

        // Clock stopped high in mid-search
        @(negedge clk) #2 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        search(RANDOM, 6, HIGH);
        #2 clock_running = 1'b0;
        #200 hold_reset();
        rst_n = 1'b1;
        #200 clock_running = 1'b1;
        search(LIGHT, 24, RANDOM);

        // Re-trims with comp and track at random, then x on track while a re-trim runs, while
        // idle after one and while armed
        search(RANDOM, 80, RANDOM);
        hold_track(1'b0, 2);
        hold_track(1'b1, 2);
        hold_track(1'bx, 6);
        hold_track(1'b0, 2);
        hold_track(1'b1, 6);
        hold_track(1'bx, 4);
        hold_track(1'b0, 2);
        hold_track(1'bx, 4);
        hold_track(1'b1, 6);
        hold_track(1'b0, 2);

        // Self-tests with comp at random, and x on test while idle, in a self-test and in a
        // re-trim
        hold_test(1'b1, 6);
        hold_test(1'b0, 2);
        hold_test(1'bx, 4);
        hold_test(1'b0, 2);
        hold_test(1'b1, 2);
        hold_test(1'bx, 4);
        hold_test(1'b0, 2);
        hold_track(1'b1, 2);
        hold_test(1'bx, 4);
        hold_track(1'b0, 2);
        hold_test(1'b0, 2);
        fork
            hold_track(1'b1, 6);
            hold_test(1'b1, 6);
        join
        hold_track(1'b0, 2);
        hold_test(1'b0, 2);

        // Sleep in a self-test, in a re-trim, in the search of a wake and while idle, with the
        // clock held low in part of each
        hold_test(1'b1, 2);
        hold_sleep(2, 10);
        test = 1'b0;
        search(RANDOM, 30, RANDOM);
        hold_track(1'b0, 2);
        hold_track(1'b1, 2);
        hold_sleep(2, 5);
        track = 1'b0;
        search(RANDOM, 20, LOW);
        hold_sleep(3, 0);
        search(RANDOM, 40, RANDOM);
        hold_test(1'b1, 6);
        hold_test(1'b0, 2);
        hold_sleep(2, 4);
        search(RANDOM, 30, LOW);

        // Reset in sleep with the clock stopped, released with it stopped, then a wake
        @(posedge clk) #2 sleep = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk) #2 clock_running = 1'b0;
        #200 hold_reset_in(1'b1);
        rst_n = 1'b1;
        #10 clock_running = 1'b1;
        repeat (3) @(posedge clk);
        #2 sleep = 1'b0;
        search(RANDOM, 40, RANDOM);
        hold_test(1'b1, 6);
        hold_test(1'b0, 2);

        // Reset in sleep released with the clock running, sleep held
        @(posedge clk) #2 sleep = 1'b1;
        @(negedge clk) #2 hold_reset_in(1'b1);
        @(negedge clk) #12 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #2 sleep = 1'b0;
        search(RANDOM, 40, RANDOM);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("enable_mismatches = %0d", enable_mismatches);
        $finish;
    end

endmodule
