`include "constants.vams"
`include "disciplines.vams"

module lunet_channel(pd, code5, code4, code3, code2, code1, code0, round, outp, outn, vdd, vss);
    inout pd;
    input code5, code4, code3, code2, code1, code0, round;
    output outp, outn;
    inout vdd, vss;
    electrical pd, code5, code4, code3, code2, code1, code0, round, outp, outn, vdd, vss;

    // INTERNAL NODES
    electrical sum_n;                     // dummy input
    electrical first_p, first_n;          // op-amp first pole
    electrical second_p, second_n;        // op-amp second pole, output less vref
    electrical tia_p, tia_n;              // op-amp outputs
    electrical post;                      // post-amplifier output, difference
    electrical buffer;                    // buffer output, difference

    // OP-AMP
    parameter real a0 = 300 from (0:inf);
    parameter real pole1 = 2.1e6 from (0:inf);        // Hz
    parameter real pole2 = 500e6 from (0:inf);        // Hz
    parameter real vref = 0.94 from [0:inf);

    // FEEDBACK AND INPUT
    parameter real rf = 14e3 from (0:inf);
    parameter real cf = 0.32e-12 from (0:inf);
    parameter real cin = 0.43e-12 from [0:inf);       // op-amp input, DAC drains and wiring
    parameter real cdummy = 1e-12 from [0:inf);

    // POST-AMPLIFIER AND BUFFER
    parameter real post_gain = 3.5 from (0:inf);      // inverting
    parameter real post_pole = 490e6 from (0:inf);    // Hz
    parameter real buffer_gain = 0.99 from (0:inf);
    parameter real buffer_pole = 285e6 from (0:inf);  // Hz
    parameter real vcm = 0.69 from (-inf:inf);
    parameter real offset = 0 from (-inf:inf);        // differential, at the output

    // DAC
    parameter real iu = 87e-9 from [0:inf);
    parameter real threshold_width = 0.02 from (0:inf);  // V, tanh width about vdd/2

    real threshold, k, rounding;
    real tau1, tau2, tau_post, tau_buffer;

    analog begin
        tau1 = 1 / (2 * `M_PI * pole1);
        tau2 = 1 / (2 * `M_PI * pole2);
        tau_post = 1 / (2 * `M_PI * post_pole);
        tau_buffer = 1 / (2 * `M_PI * buffer_pole);

        // CODE
        threshold = 0.5 * V(vdd, vss);
        k = 32 * 0.5 * (1 + tanh((V(code5, vss) - threshold) / threshold_width))
          + 16 * 0.5 * (1 + tanh((V(code4, vss) - threshold) / threshold_width))
          + 8 * 0.5 * (1 + tanh((V(code3, vss) - threshold) / threshold_width))
          + 4 * 0.5 * (1 + tanh((V(code2, vss) - threshold) / threshold_width))
          + 2 * 0.5 * (1 + tanh((V(code1, vss) - threshold) / threshold_width))
          + 0.5 * (1 + tanh((V(code0, vss) - threshold) / threshold_width));
        rounding = 0.5 * (1 + tanh((V(round, vss) - threshold) / threshold_width));

        // DAC
        // Code k sinks k units at the signal input and 63 - k at the dummy input, so the difference
        // is (2k - 63) Iu. The half unit sits on the dummy side while round is low.
        I(pd, vss) <+ iu * (k + 0.5 * rounding);
        I(sum_n, vss) <+ iu * (63 - k + 0.5 * (1 - rounding));

        // SIGNAL HALF
        I(pd, vss) <+ cin * ddt(V(pd, vss));
        I(first_p, vss) <+ V(first_p, vss) + a0 * (V(pd, vss) - vref);
        I(first_p, vss) <+ tau1 * ddt(V(first_p, vss));
        I(second_p, vss) <+ V(second_p, vss) - V(first_p, vss);
        I(second_p, vss) <+ tau2 * ddt(V(second_p, vss));
        V(tia_p, vss) <+ vref + V(second_p, vss);
        I(tia_p, pd) <+ V(tia_p, pd) / rf + cf * ddt(V(tia_p, pd));

        // DUMMY HALF
        I(sum_n, vss) <+ (cin + cdummy) * ddt(V(sum_n, vss));
        I(first_n, vss) <+ V(first_n, vss) + a0 * (V(sum_n, vss) - vref);
        I(first_n, vss) <+ tau1 * ddt(V(first_n, vss));
        I(second_n, vss) <+ V(second_n, vss) - V(first_n, vss);
        I(second_n, vss) <+ tau2 * ddt(V(second_n, vss));
        V(tia_n, vss) <+ vref + V(second_n, vss);
        I(tia_n, sum_n) <+ V(tia_n, sum_n) / rf + cf * ddt(V(tia_n, sum_n));

        // POST-AMPLIFIER
        I(post, vss) <+ V(post, vss) + post_gain * V(tia_p, tia_n);
        I(post, vss) <+ tau_post * ddt(V(post, vss));

        // BUFFER
        I(buffer, vss) <+ V(buffer, vss) - buffer_gain * V(post, vss);
        I(buffer, vss) <+ tau_buffer * ddt(V(buffer, vss));

        // OUTPUTS
        V(outp, vss) <+ vcm + 0.5 * (V(buffer, vss) + offset);
        V(outn, vss) <+ vcm - 0.5 * (V(buffer, vss) + offset);
    end
endmodule
