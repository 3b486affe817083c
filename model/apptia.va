// apptia lane, small-signal behavioural model around the 0.5 mA operating point

`include "disciplines.vams"
`include "constants.vams"

module apptia_model(in, outp, outn);
    inout in, outp, outn;
    electrical in, outp, outn;
    electrical x, y, sense, ctl;
    electrical u_vo, w_vo, u_pa1, w_pa1, u_pa2, w_pa2;

    // core input: M1 common gate, M2 pass device, M3 booster
    parameter real gm1 = 7e-3 from (0:inf);
    parameter real cgs1 = 50e-15 from [0:inf);
    parameter real c1 = 40e-15;
    parameter real gm2 = 7e-3 from [0:inf);
    parameter real a2 = 4.0 from [0:inf);
    parameter real f2 = 4e9 from (0:inf);
    parameter real a3 = -1.5 from (-inf:0];
    parameter real f3 = 6e9 from (0:inf);
    parameter real cin = 250e-15 from [0:inf);

    // vo node: R1 with a zero and a pole pair, R1 (1 + s tz) / (1 + s t1 + s^2 t2^2)
    parameter real r1 = 320 from (0:inf);
    parameter real tz_vo = 10e-12;
    parameter real t1_vo = 30e-12 from (0:inf);
    parameter real t2_vo = 20e-12 from [0:inf);

    // post-amplifier stages, a gain, a zero and a pole pair each
    parameter real gpa1 = 1.9;
    parameter real tz_pa1 = 10e-12;
    parameter real t1_pa1 = 30e-12 from (0:inf);
    parameter real t2_pa1 = 20e-12 from [0:inf);
    parameter real gpa2 = 2.1;
    parameter real tz_pa2 = 10e-12;
    parameter real t1_pa2 = 30e-12 from (0:inf);
    parameter real t2_pa2 = 20e-12 from [0:inf);

    // DC cancellation loop
    parameter real fsense = 2e6 from (0:inf);
    parameter real gm_ota = 3e-6 from [0:inf);
    parameter real go_ota = 0 from [0:inf);
    parameter real cint = 17e-12 from (0:inf);
    parameter real gm_sink = 6e-3 from [0:inf);

    real drive, i1, vo, o1, o2, k_vo, k_pa1, k_pa2;

    analog begin
        k_vo = t2_vo * t2_vo / t1_vo;
        k_pa1 = t2_pa1 * t2_pa1 / t1_pa1;
        k_pa2 = t2_pa2 * t2_pa2 / t1_pa2;

        // booster: A2 from in to x, A3 from x to y, one pole each
        I(x) <+ V(x) - a2 * V(in) + ddt(V(x)) / (`M_TWO_PI * f2);
        I(y) <+ V(y) - a3 * V(x) + ddt(V(y)) / (`M_TWO_PI * f3);

        // M1 between in and y: gm1 and Cgs1 load the input by (1 - A2 A3), and the drain
        // current that reaches vo carries C1 beside gm1
        drive = V(y) - V(in);
        I(in) <+ -gm1 * drive - cgs1 * ddt(drive) + gm2 * V(in) + cin * ddt(V(in));
        i1 = gm1 * drive + c1 * ddt(drive);

        // Each section as u (1 + s t1 + s^2 t2^2) = input, with w = t1 du/dt, so t2 = 0
        // leaves one pole. vo, o1 and o2 are variables and the ddt() coefficients k are
        // worked out first: with vo, o1 and o2 as nodes, or with t2 * t2 / t1 written inside
        // the contribution, the compiled model's ac came out wrong (the model's test against
        // its equations shows it).

        // vo = -i1 R1 (1 + s tz) / (1 + s t1 + s^2 t2^2)
        I(u_vo) <+ t1_vo * ddt(V(u_vo)) - V(w_vo);
        I(w_vo) <+ V(u_vo) + V(w_vo) + k_vo * ddt(V(w_vo)) + r1 * i1;
        vo = V(u_vo) + tz_vo / t1_vo * V(w_vo);

        // stage 1
        I(u_pa1) <+ t1_pa1 * ddt(V(u_pa1)) - V(w_pa1);
        I(w_pa1) <+ V(u_pa1) + V(w_pa1) + k_pa1 * ddt(V(w_pa1)) - gpa1 * vo;
        o1 = V(u_pa1) + tz_pa1 / t1_pa1 * V(w_pa1);

        // stage 2
        I(u_pa2) <+ t1_pa2 * ddt(V(u_pa2)) - V(w_pa2);
        I(w_pa2) <+ V(u_pa2) + V(w_pa2) + k_pa2 * ddt(V(w_pa2)) - gpa2 * o1;
        o2 = V(u_pa2) + tz_pa2 / t1_pa2 * V(w_pa2);

        V(outp) <+ 0.5 * o2;
        V(outn) <+ -0.5 * o2;

        // DC loop: sense filter, OTA into the integrator, sink at the input
        I(sense) <+ V(sense) - o2 + ddt(V(sense)) / (`M_TWO_PI * fsense);
        I(ctl) <+ -gm_ota * V(sense) + go_ota * V(ctl) + cint * ddt(V(ctl));
        I(in) <+ gm_sink * V(ctl);
    end
endmodule
