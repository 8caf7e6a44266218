`timescale 1ns / 1ps

// ngspice's d_cosim maps one input and one output vector, most significant bit first
module khot_ctrl_cosim (
    input  logic [4:0]  inputs,
    output logic [12:0] outputs
);

  khot_ctrl ctrl (
      .clk   (inputs[4]),
      .enable(inputs[3]),
      .start (inputs[2]),
      .window(inputs[1]),
      .osc   (inputs[0]),
      .n     (outputs[12:3]),
      .done  (outputs[2]),
      .sel   (outputs[1]),
      .run   (outputs[0])
  );

endmodule
