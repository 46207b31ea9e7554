`include "disciplines.vams"
`include "constants.vams"

// The carrier phase is theta = 2 pi reference t + phi. phi is held as its cosine and sine on a unit
// circle that the restore term keeps, so no state grows without bound over a long record.
// The injected push is averaged over about a carrier period before it moves the phase. Applied at
// once, its ripple at twice the carrier pulled the lock range down by about wL^2 / (4 w0), which the
// transistor ring does not show (Model, Agreement).
module ring_model(injp, injn, tune, outp, outn);
    inout injp, injn, tune, outp, outn;
    electrical injp, injn, tune, outp, outn;
    electrical c, s, push;

    (*type="instance"*) parameter real reference = 50 from (0:inf);
    (*type="instance"*) parameter real isf1 = 1e13 from [0:inf);
    (*type="instance"*) parameter real isf1_phase = 0;
    (*type="instance"*) parameter real isf3 = 0 from [0:inf);
    (*type="instance"*) parameter real isf3_phase = 0;
    (*type="instance"*) parameter real amplitude = 0.1 from (0:inf);
    localparam real amps_per_volt = 1e-3;
    localparam real restore = 1e8;
    localparam real average = 20e6;

    real carrier, theta, radius, sensitivity, rate, running;

    analog begin
        carrier = `M_TWO_PI * 1e6 * reference * $abstime;
        theta = atan2(sin(carrier) * V(c) + cos(carrier) * V(s), cos(carrier) * V(c) - sin(carrier) * V(s));
        radius = sqrt(V(c) * V(c) + V(s) * V(s));

        // impulse sensitivity in rad/C, first and third harmonics
        sensitivity = -isf1 * sin(theta - isf1_phase * `M_PI / 180)
            - isf3 * sin(3 * theta - isf3_phase * `M_PI / 180);
        // push in MHz
        I(push) <+ V(push) - sensitivity * amps_per_volt * V(injp, injn) / (`M_TWO_PI * 1e6)
            + ddt(V(push)) / (`M_TWO_PI * average);
        rate = `M_TWO_PI * 1e6 * (V(tune) + V(push) - reference);

        // the operating point starts phi at zero
        running = $abstime > 0 ? 1 : 0;
        I(c) <+ ddt(V(c)) + running * (rate * V(s) - restore * (1 - radius * radius) * V(c)) + (1 - running) * (V(c) - 1);
        I(s) <+ ddt(V(s)) + running * (-rate * V(c) - restore * (1 - radius * radius) * V(s)) + (1 - running) * V(s);

        V(outp) <+ amplitude / 2 * cos(theta);
        V(outn) <+ -amplitude / 2 * cos(theta);
    end
endmodule
