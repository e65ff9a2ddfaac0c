// Pointer for ngspice co-simulation

`timescale 1ps/1ps

module pointer_cosim (
  input  logic [0:6] inputs,
  output logic [0:6] outputs
);

  // XSPICE maps its first port to the leftmost bit, so the vectors ascend
  pointer core (
    .clk      (inputs[0]),
    .pd       (inputs[1]),
    .dwa_en   (inputs[2]),
    .d        ({inputs[6], inputs[5], inputs[4], inputs[3]}),
    .sel_next ({outputs[3], outputs[2], outputs[1], outputs[0]}),
    .code     ({outputs[6], outputs[5], outputs[4]})
  );

endmodule
