`include "disciplines.vams"
`include "constants.vams"

module preamp_model(inp, inn, outp, outn, vdd);
    inout inp, inn, outp, outn, vdd;
    electrical inp, inn, outp, outn, vdd;
    electrical input_average, supply_average, first, second;

    (*type="instance"*) parameter real gain = 40;
    (*type="instance"*) parameter real highpass = 3e6 from (0:inf);
    (*type="instance"*) parameter real pole1 = 200e6 from (0:inf);
    (*type="instance"*) parameter real pole2 = 1e9 from (0:inf);
    (*type="instance"*) parameter real supply_gain = 0;
    (*type="instance"*) parameter real input_resistance = 20e3 from (0:inf);
    (*type="instance"*) parameter real input_capacitance = 1e-12 from [0:inf);
    (*type="instance"*) parameter real input_bias = 0.9;
    (*type="instance"*) parameter real common = 0.9;

    analog begin
        // pins
        I(inp) <+ (V(inp) - input_bias) / input_resistance + input_capacitance * ddt(V(inp));
        I(inn) <+ (V(inn) - input_bias) / input_resistance + input_capacitance * ddt(V(inn));

        // coupling corner, on the signal and on the supply
        I(input_average) <+ V(input_average) - V(inp, inn) + ddt(V(input_average)) / (`M_TWO_PI * highpass);
        I(supply_average) <+ V(supply_average) - V(vdd) + ddt(V(supply_average)) / (`M_TWO_PI * highpass);

        // two poles
        I(first) <+ V(first) - gain * (V(inp, inn) - V(input_average)) - supply_gain * (V(vdd) - V(supply_average))
            + ddt(V(first)) / (`M_TWO_PI * pole1);
        I(second) <+ V(second) - V(first) + ddt(V(second)) / (`M_TWO_PI * pole2);

        V(outp) <+ common + V(second) / 2;
        V(outn) <+ common - V(second) / 2;
    end
endmodule
