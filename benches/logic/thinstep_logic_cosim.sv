// d_cosim wrapper: one input and one output vector; the XSPICE port lists are MSB first, so they read [rst_n clk d7..d0] and [bn3..bn0 th14..th0].
`timescale 1ns / 1ps

module thinstep_logic_cosim (
    input  logic [9:0]  inputs,
    output logic [18:0] outputs
);

  thinstep_logic u_logic (
      .rst_n(inputs[9]),
      .clk  (inputs[8]),
      .d    (inputs[7:0]),
      .th   (outputs[14:0]),
      .bn   (outputs[18:15])
  );

endmodule
