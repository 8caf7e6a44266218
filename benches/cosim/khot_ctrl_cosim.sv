`timescale 1ns / 1ps

// ngspice's d_cosim maps one input and one output vector, most significant bit first
module khot_ctrl_cosim (
    input  logic [5:0]  inputs,
    output logic [13:0] outputs
);

  khot_ctrl ctrl (
      .clk    (inputs[5]),
      .enable (inputs[4]),
      .start  (inputs[3]),
      .window (inputs[2]),
      .monitor(inputs[1]),
      .osc    (inputs[0]),
      .n      (outputs[13:4]),
      .done   (outputs[3]),
      .sel    (outputs[2]),
      .run    (outputs[1]),
      .mon    (outputs[0])
  );

endmodule
