// d_cosim wrapper, one vector each way: inputs = {rst_n, clk, d[7:0]}, outputs = {bn[3:0], th[14:0]}; d_cosim lists them MSB first: [rst_n clk d7..d0], [bn3..bn0 th14..th0].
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
