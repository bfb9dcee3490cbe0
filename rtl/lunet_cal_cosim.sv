// Co-simulation shell of lunet_cal for ngspice d_cosim, with one vector each way.
`timescale 1ns / 1ps

module lunet_cal_cosim (
    input  logic [5:0]  inputs,   // clk, rst_n, comp, track, test, sleep
    output logic [12:0] outputs   // code[5:0], round, done, guard, overrange, pass, fault, !enable
);

    logic [5:0] code;
    logic       round;
    logic       done;
    logic       guard;
    logic       overrange;
    logic       pass;
    logic       fault;
    logic       enable;

    lunet_cal calibration (
        .clk       (inputs[5]),
        .rst_n     (inputs[4]),
        .comp      (inputs[3]),
        .track     (inputs[2]),
        .test      (inputs[1]),
        .sleep     (inputs[0]),
        .code      (code),
        .round     (round),
        .done      (done),
        .guard     (guard),
        .overrange (overrange),
        .pass      (pass),
        .fault     (fault),
        .enable    (enable)
    );

    // enable leaves inverted and is inverted again in transistors. Every digital output stands at 0
    // in the operating point before the logic's first event, and the bias must already be on there,
    // as after a long reset with sleep low.
    assign outputs = {code, round, done, guard, overrange, pass, fault, !enable};

endmodule
