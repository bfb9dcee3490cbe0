`timescale 1ns / 1ps

module lunet_cal_reset_tb;

    localparam logic [1:0] DARK   = 2'd0;
    localparam logic [1:0] LIGHT  = 2'd1;
    localparam logic [1:0] RANDOM = 2'd2;

    logic       clk;
    logic       clock_running;
    logic       rst_n;
    logic       comp;
    logic [5:0] code;
    logic       round;
    logic       done;
    logic       overrange;
    logic [8:0] outputs;
    int         seed;
    int         samples;
    int         unknown_outputs;

    lunet_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .comp      (comp),
        .code      (code),
        .round     (round),
        .done      (done),
        .overrange (overrange)
    );

    assign outputs = {code, round, done, overrange};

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
    initial begin
        samples         = 0;
        unknown_outputs = 0;
        #5;
        forever begin
            samples++;
            for (int index = 0; index < 9; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown_outputs++;
            #10;
        end
    end

    // SEARCH
    // Counts rising edges from the current one. The comparator output stays unknown until
    // the falling edge after the fourth, where a comparator that has just come out of
    // reset with the clock takes the first decision that the logic uses.
    task automatic search(input logic [1:0] kind, input int rising_edges);
        for (int count = 1; count <= rising_edges; count++) begin
            @(posedge clk);
            if (count < rising_edges) begin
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

    // Reset held with the clock in its current state, with comp at 0, 1 and x in turn.
    task automatic hold_reset();
        rst_n = 1'b0;
        comp  = 1'b0;
        #100 comp = 1'b1;
        #100 comp = 1'bx;
        #100;
    endtask

    initial begin
        seed          = 7;
        clock_running = 1'b0;
        rst_n         = 1'b0;
        comp          = 1'bx;

        // From time zero, clock stopped
        #302 hold_reset();

        // Clock started under reset, released with comp unknown
        clock_running = 1'b1;
        repeat (3) @(negedge clk);
        #2 hold_reset();
        @(negedge clk) #32 rst_n = 1'b1;
        search(LIGHT, 24);

        // Asserted again after done and in mid-search, clock running
        @(negedge clk) #2 hold_reset();
        @(negedge clk) #62 rst_n = 1'b1;
        search(RANDOM, 7);
        #22 hold_reset();
        @(negedge clk) #12 rst_n = 1'b1;
        search(RANDOM, 24);

        // A 10 ns reset pulse in mid-search
        @(negedge clk) #2 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        search(RANDOM, 11);
        #22 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        search(DARK, 24);

        // Clock stopped low in mid-search, reset asserted and released while it is stopped
        @(negedge clk) #2 rst_n = 1'b0;
        #200 rst_n = 1'b1;
        search(RANDOM, 9);
        @(negedge clk) #2 clock_running = 1'b0;
        #200 hold_reset();
        rst_n = 1'b1;
        #200 clock_running = 1'b1;
        search(RANDOM, 24);

        // Clock stopped high in mid-search
        @(negedge clk) #2 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        search(RANDOM, 6);
        #2 clock_running = 1'b0;
        #200 hold_reset();
        rst_n = 1'b1;
        #200 clock_running = 1'b1;
        search(LIGHT, 24);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
