// Co-simulation shell of lunet_cal for ngspice d_cosim, with one vector each way.
`timescale 1ns / 1ps

module lunet_cal_cosim (
    input  logic [3:0] inputs,   // clk, rst_n, comp, track
    output logic [9:0] outputs   // code[5:0], round, done, guard, overrange
);

    logic [5:0] code;
    logic       round;
    logic       done;
    logic       guard;
    logic       overrange;

    lunet_cal calibration (
        .clk       (inputs[3]),
        .rst_n     (inputs[2]),
        .comp      (inputs[1]),
        .track     (inputs[0]),
        .code      (code),
        .round     (round),
        .done      (done),
        .guard     (guard),
        .overrange (overrange)
    );

    assign outputs = {code, round, done, guard, overrange};

endmodule
