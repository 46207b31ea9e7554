`include "disciplines.vams"
`include "constants.vams"

// V(injp, injn) carries the injected differential current at 1 V per mA: the current that a source from
// the ring's first negative node to its first positive node would carry to the same effect.
module injector_model(inp, inn, inj_en, injp, injn);
    inout inp, inn, inj_en, injp, injn;
    electrical inp, inn, inj_en, injp, injn;
    electrical injected;

    (*type="instance"*) parameter real current = 10e-6 from (0:inf);
    (*type="instance"*) parameter real transconductance = 1e-3 from (0:inf);
    (*type="instance"*) parameter real bandwidth = 1e9 from (0:inf);
    (*type="instance"*) parameter real vdd = 1.8 from (0:inf);
    localparam real volts_per_amp = 1e3;

    real enable, limited;

    analog begin
        // inj_en low shorts the limiter's outputs
        enable = 0.5 * (1 + tanh((V(inj_en) - vdd / 2) / (0.05 * vdd)));
        limited = enable * current * tanh(transconductance * V(inp, inn) / current);

        // limiter edges
        I(injected) <+ V(injected) - volts_per_amp * limited + ddt(V(injected)) / (`M_TWO_PI * bandwidth);

        V(injp) <+ V(injected) / 2;
        V(injn) <+ -V(injected) / 2;
    end
endmodule
