// Behavioural model of the ota cell: code law, test slice, output admittance, one pole and a cubic term.
`include "constants.vams"
`include "disciplines.vams"

module ota_model(inp, inn, outp, outn, code4, code3, code2, code1, code0, tsel, vcm);
    inout inp, inn, outp, outn, code4, code3, code2, code1, code0, tsel, vcm;
    electrical inp, inn, outp, outn, code4, code3, code2, code1, code0, tsel, vcm;
    electrical lag;

    parameter real gm14 = 6.96e-6 from (0:inf);  // Gm per side at code 14, test slice included
    parameter real gtest = 0.063e-6 from [0:inf);  // Gm of the test slice alone
    parameter real go = 3.2e-9 from [0:inf);  // differential output conductance, floating
    parameter real fpole = 57e6 from (0:inf);  // parasitic pole of Gm
    parameter real k3 = -0.7 from (-inf:inf);  // cubic term of the input stage, per V^2
    parameter real cin = 50e-15 from [0:inf);  // differential input capacitance, floating
    parameter real cout = 100e-15 from [0:inf);  // differential output capacitance, floating
    parameter real gcm = 10e-6 from (0:inf);  // output common-mode hold of the DDA loop, per side
    parameter real vhigh = 1.8 from (0:inf);  // logic high of code and tsel

    real code, test, gm, vin;

    analog begin
        // CODE LAW AND TEST MODE
        code = (16 * V(code4) + 8 * V(code3) + 4 * V(code2) + 2 * V(code1) + V(code0)) / vhigh;
        test = V(tsel) / vhigh;
        gm = gm14 * (30 + code) / 44;

        // INPUT STAGE
        vin = V(inp, inn);
        I(lag) <+ V(lag) - (vin + k3 * vin * vin * vin);
        I(lag) <+ ddt(V(lag)) / (2 * `M_PI * fpole);

        // OUTPUT
        // With tsel high the main slices are parked and swap crosses the test slice's input.
        I(outn, outp) <+ ((gm - gtest) * (1 - test) + gtest * (1 - 2 * test)) * V(lag);
        I(outp, outn) <+ go * V(outp, outn) + cout * ddt(V(outp, outn));
        I(outp, vcm) <+ gcm * (V(outp, vcm) + V(outn, vcm)) / 2;
        I(outn, vcm) <+ gcm * (V(outp, vcm) + V(outn, vcm)) / 2;
        I(inp, inn) <+ cin * ddt(V(inp, inn));
    end
endmodule
