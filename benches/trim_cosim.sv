`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, most significant bit first
module trim_cosim (
  input  logic [2:0] inputs,
  output logic [7:0] outputs
);

  trim_search search (
    .clk(inputs[2]),
    .reset_n(inputs[1]),
    .ring_clk(inputs[0]),
    .trim(outputs[7:3]),
    .inj_en(outputs[2]),
    .done(outputs[1]),
    .pinned(outputs[0])
  );

endmodule
