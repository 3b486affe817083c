// apptia lane, small-signal behavioural model around the 0.5 mA operating point

`include "disciplines.vams"
`include "constants.vams"

module apptia_model(in, outp, outn);
    inout in, outp, outn;
    electrical in, outp, outn;
    electrical x, y, vo, o1, o2, sense, ctl;

    // core input: M1 common gate, M2 pass device, M3 booster
    parameter real gm1 = 20e-3 from (0:inf);
    parameter real gm2 = 10e-3 from [0:inf);
    parameter real a2 = 2.0 from [0:inf);
    parameter real f2 = 20e9 from (0:inf);
    parameter real a3 = -2.5 from (-inf:0];
    parameter real f3 = 20e9 from (0:inf);
    parameter real cin = 100e-15 from [0:inf);

    // core output node
    parameter real r1 = 330 from (0:inf);
    parameter real co = 50e-15 from (0:inf);

    // post-amplifier stages
    parameter real gpa1 = 2.0;
    parameter real fpa1 = 12e9 from (0:inf);
    parameter real gpa2 = 2.0;
    parameter real fpa2 = 12e9 from (0:inf);

    // DC cancellation loop
    parameter real fsense = 8e6 from (0:inf);
    parameter real gm_ota = 3e-6 from [0:inf);
    parameter real go_ota = 0 from [0:inf);
    parameter real cint = 17e-12 from (0:inf);
    parameter real gm_sink = 5e-3 from [0:inf);

    real i1;

    analog begin
        // booster: A2 from in to x, A3 from x to y, one pole each
        I(x) <+ V(x) - a2 * V(in) + ddt(V(x)) / (`M_TWO_PI * f2);
        I(y) <+ V(y) - a3 * V(x) + ddt(V(y)) / (`M_TWO_PI * f3);

        // M1 carries gm1 (vy - vin) from vo, so the input sees gm1 (1 - A2 A3) + gm2 + s Cin
        i1 = gm1 * (V(y) - V(in));
        I(in) <+ -i1 + gm2 * V(in) + cin * ddt(V(in));

        // R1 with the vo node's capacitance
        I(vo) <+ V(vo) / r1 + co * ddt(V(vo)) + i1;

        // post-amplifier, a gain and a pole a stage
        I(o1) <+ V(o1) - gpa1 * V(vo) + ddt(V(o1)) / (`M_TWO_PI * fpa1);
        I(o2) <+ V(o2) - gpa2 * V(o1) + ddt(V(o2)) / (`M_TWO_PI * fpa2);
        V(outp) <+ 0.5 * V(o2);
        V(outn) <+ -0.5 * V(o2);

        // DC loop: sense filter, OTA into the integrator, sink at the input
        I(sense) <+ V(sense) - V(o2) + ddt(V(sense)) / (`M_TWO_PI * fsense);
        I(ctl) <+ -gm_ota * V(sense) + go_ota * V(ctl) + cint * ddt(V(ctl));
        I(in) <+ gm_sink * V(ctl);
    end
endmodule
