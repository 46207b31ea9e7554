`include "disciplines.vams"
`include "constants.vams"

// The carrier phase is theta = 2 pi reference t + phi. phi is held as its cosine and sine on a unit
// circle that the restore term keeps, so no state grows without bound over a long record.
module ring_model(injp, injn, tune, outp, outn);
    inout injp, injn, tune, outp, outn;
    electrical injp, injn, tune, outp, outn;
    electrical c, s;

    (*type="instance"*) parameter real reference = 50 from (0:inf);
    (*type="instance"*) parameter real isf1 = 1e13 from [0:inf);
    (*type="instance"*) parameter real isf1_phase = 0;
    (*type="instance"*) parameter real isf3 = 0 from [0:inf);
    (*type="instance"*) parameter real isf3_phase = 0;
    (*type="instance"*) parameter real amplitude = 0.1 from (0:inf);
    localparam real amps_per_volt = 1e-3;
    localparam real restore = 1e8;

    real carrier, theta, radius, sensitivity, rate, running;

    analog begin
        carrier = `M_TWO_PI * 1e6 * reference * $abstime;
        theta = atan2(sin(carrier) * V(c) + cos(carrier) * V(s), cos(carrier) * V(c) - sin(carrier) * V(s));
        radius = sqrt(V(c) * V(c) + V(s) * V(s));

        // impulse sensitivity in rad/C, first and third harmonics
        sensitivity = -isf1 * sin(theta - isf1_phase * `M_PI / 180)
            - isf3 * sin(3 * theta - isf3_phase * `M_PI / 180);
        rate = `M_TWO_PI * 1e6 * (V(tune) - reference) + sensitivity * amps_per_volt * V(injp, injn);

        // the operating point starts phi at zero
        running = $abstime > 0 ? 1 : 0;
        I(c) <+ ddt(V(c)) + running * (rate * V(s) - restore * (1 - radius * radius) * V(c)) + (1 - running) * (V(c) - 1);
        I(s) <+ ddt(V(s)) + running * (-rate * V(c) - restore * (1 - radius * radius) * V(s)) + (1 - running) * V(s);

        V(outp) <+ amplitude / 2 * cos(theta);
        V(outn) <+ -amplitude / 2 * cos(theta);
    end
endmodule
