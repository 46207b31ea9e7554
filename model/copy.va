`include "disciplines.vams"

// the injected current alone on a ring-stage load
module copy_model(injp, injn, outp, outn);
    inout injp, injn, outp, outn;
    electrical injp, injn, outp, outn;
    electrical node;

    (*type="instance"*) parameter real resistance = 5e3 from (0:inf);
    (*type="instance"*) parameter real capacitance = 500e-15 from [0:inf);
    localparam real amps_per_volt = 1e-3;

    analog begin
        I(node) <+ V(node) / resistance + capacitance * ddt(V(node)) - amps_per_volt * V(injp, injn);
        V(outp) <+ V(node) / 2;
        V(outn) <+ -V(node) / 2;
    end
endmodule
