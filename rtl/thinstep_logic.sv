// Input register and binary-to-thermometer decoder of the thinstep DAC.
`timescale 1ns / 1ps

module thinstep_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  d,
    output logic [14:0] th,
    output logic [3:0]  bn
);

  logic [7:0] code;
  logic [3:0] msb;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= 8'h80;
    else        code <= d;
  end

  assign msb = code[7:4];
  assign bn  = code[3:0];

  for (genvar k = 0; k < 15; k++) begin : g_th
    assign th[k] = (msb > 4'(k));
  end

endmodule
