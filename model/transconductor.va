// Behavioural transconductor of the ladder, fitted to gm_cell or gm_input at one corner and trim code

`include "constants.vams"
`include "disciplines.vams"

module transconductor(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;
    electrical lag;

    // transfer, differential output current over differential input voltage
    parameter real gm = 100e-6 from (0:inf);
    parameter real g3 = 0.0;
    parameter real tau = 0.0 from [0:inf);

    // differential loads, each taken as one element between the two pins
    parameter real gout = 1e-6 from [0:inf);
    parameter real cin = 0.0 from [0:inf);
    parameter real cout = 0.0 from [0:inf);

    // CMFB stand-in
    parameter real gcm = 1e-3 from (0:inf);

    // differential output current noise, A^2/Hz, flicker given at 1 Hz
    parameter real white = 0.0 from [0:inf);
    parameter real flicker = 0.0 from [0:inf);

    real vd, vocm;

    analog begin
        vd = V(inp, inn);
        vocm = (V(outp) + V(outn)) / 2;

        // The inner poles of the cell give gm a lag that sets the ladder's Q, so we keep it as one pole.
        // lag holds vd / (1 + s tau) in volts, across a 1 S conductance to ground.
        I(lag) <+ V(lag) - vd;
        I(lag) <+ tau * ddt(V(lag));

        // signal current into outp, out of outn
        I(outn, outp) <+ gm * V(lag) + g3 * V(lag) * V(lag) * V(lag);

        // output conductance and capacitances
        I(outp, outn) <+ gout * V(outp, outn);
        I(outp, outn) <+ cout * ddt(V(outp, outn));
        I(inp, inn) <+ cin * ddt(V(inp, inn));

        // Both outputs sink the same current, so the hold sees only the common mode.
        I(outp) <+ gcm * (vocm - V(vcm));
        I(outn) <+ gcm * (vocm - V(vcm));

        // output noise
        I(outp, outn) <+ white_noise(white, "white");
        I(outp, outn) <+ flicker_noise(flicker, 1, "flicker");
    end
endmodule
