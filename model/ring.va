`include "disciplines.vams"
`include "constants.vams"

// The carrier phase is theta = 2 pi reference t + phi. phi is held as its cosine and sine on a unit
// circle that the restore term keeps, so no state grows without bound over a long record.
// The impulse sensitivity projects the injected current on the quadrature of stage 1's node. The node
// follows the sum of the stage's own current and the injected one, so the loop phase that stage 1 then
// supplies is the asin of that projection against the stage current, not the projection itself.
// Each of the equal stages lags by atan(f / pole), with the pole where they lag pi / stages at the
// free-running frequency, so the ring runs at the frequency whose lag meets that loop phase, and the
// same injection moves it further up than down.
// The projection is averaged through stage 1's own pole before it acts. Applied at once, its
// ripple at twice the carrier pulled the lock range down by about wL^2 / (4 w0).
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
    (*type="instance"*) parameter real stages = 4 from [3:inf);
    (*type="instance"*) parameter real average = 50 from (0:inf);
    localparam real amps_per_volt = 1e-3;
    localparam real restore = 1e8;

    real carrier, theta, radius, quadrature, slope, projection, held, loop, frequency, rate, running;

    analog begin
        carrier = `M_TWO_PI * 1e6 * reference * $abstime;
        theta = atan2(sin(carrier) * V(c) + cos(carrier) * V(s), cos(carrier) * V(c) - sin(carrier) * V(s));
        radius = sqrt(V(c) * V(c) + V(s) * V(s));

        // impulse sensitivity in rad/C, first and third harmonics
        quadrature = -isf1 * sin(theta - isf1_phase * `M_PI / 180)
            - isf3 * sin(3 * theta - isf3_phase * `M_PI / 180);

        // push in MHz
        I(push) <+ V(push) - quadrature * amps_per_volt * V(injp, injn) / (`M_TWO_PI * 1e6)
            + ddt(V(push)) / (`M_TWO_PI * 1e6 * average);

        // loop phase per MHz at the free-running frequency, with tune held off zero, where source stepping
        // starts the operating point
        slope = stages / 2 * sin(`M_TWO_PI / stages) / max(V(tune), 1);

        // the projection held smoothly below 0.98 as x / (1 + (x / 0.98)^16)^(1/16), so a ring trimmed far
        // off, as by a faulty search, keeps a finite slope; products and square roots cost far less than pow
        projection = slope * V(push);
        held = projection * projection / (0.98 * 0.98);
        held = held * held;
        held = held * held;
        held = held * held;
        projection = projection / sqrt(sqrt(sqrt(sqrt(1 + held))));

        // the loop phase that stage 1 supplies, and the frequency whose stage lag meets it
        loop = asin(projection);
        frequency = V(tune) * tan(`M_PI / stages + loop / stages) / tan(`M_PI / stages);
        rate = `M_TWO_PI * 1e6 * (frequency - reference);

        // the operating point starts phi at zero
        running = $abstime > 0 ? 1 : 0;
        I(c) <+ ddt(V(c)) + running * (rate * V(s) - restore * (1 - radius * radius) * V(c)) + (1 - running) * (V(c) - 1);
        I(s) <+ ddt(V(s)) + running * (-rate * V(c) - restore * (1 - radius * radius) * V(s)) + (1 - running) * V(s);

        V(outp) <+ amplitude / 2 * cos(theta);
        V(outn) <+ -amplitude / 2 * cos(theta);
    end
endmodule
