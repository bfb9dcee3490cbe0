// Co-simulation shell of lunet_cal for ngspice d_cosim, with one vector each way.
`timescale 1ns / 1ps

module lunet_cal_cosim (
    input  logic [2:0] inputs,   // clk, rst_n, comp
    output logic [8:0] outputs   // code[5:0], round, done, overrange
);

    logic [5:0] code;
    logic       round;
    logic       done;
    logic       overrange;

    lunet_cal calibration (
        .clk       (inputs[2]),
        .rst_n     (inputs[1]),
        .comp      (inputs[0]),
        .code      (code),
        .round     (round),
        .done      (done),
        .overrange (overrange)
    );

    assign outputs = {code, round, done, overrange};

endmodule
