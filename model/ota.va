// ============================================================================
// ota.va                    wide-range OTA as a tanh transconductor
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module wide_ota_model(inp, inn, out);
    inout inp, inn, out;
    electrical inp, inn, out;
    electrical lag, noise;

    parameter real imax   = 2n     from (0:inf);
    parameter real vl     = 65m    from (0:inf);
    parameter real fpole  = 100k   from (0:inf);
    parameter real go     = 40p    from [0:inf);
    parameter real vcm    = 0.5;
    parameter real vos    = 0;
    parameter real cin    = 0      from [0:inf);
    parameter real cdiff  = 0      from [0:inf);
    parameter real cout   = 0      from [0:inf);
    parameter real vnoise = 1u     from [0:inf);
    parameter real fknee  = 10     from [0:inf);

    real vd;

    analog begin
        // input-referred noise
        // A 1 ohm load turns the noise current into a noise voltage of the
        // same density, in V^2/Hz.
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(vnoise * vnoise, "white");
        I(noise) <+ flicker_noise(vnoise * vnoise * fknee, 1, "flicker");

        // large-signal transfer
        vd = V(inp, inn) - vos + V(noise);

        // gm lag as one pole
        I(lag) <+ V(lag) - tanh(vd / vl);
        I(lag) <+ ddt(V(lag)) / (`M_TWO_PI * fpole);

        // output current and conductance
        I(out) <+ -imax * V(lag) + go * (V(out) - vcm);

        // terminal capacitances
        // The gates couple mostly to each other through the floating tail
        // and well, so cin is only the part of each input to ground.
        I(inp) <+ cin * ddt(V(inp));
        I(inn) <+ cin * ddt(V(inn));
        I(inp, inn) <+ cdiff * ddt(V(inp, inn));
        I(out) <+ cout * ddt(V(out));
    end
endmodule
