`timescale 1ns / 1ps

module thinstep_logic_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [7:0]  d = 'x;
  logic [14:0] th;
  logic [3:0]  bn;

  int unknowns = 0;
  int checks = 0;

  thinstep_logic dut (.clk, .rst_n, .d, .th, .bn);

  task automatic count(realtime at);
    logic [18:0] outputs;
    #(at - $realtime);
    outputs = {bn, th};
    for (int i = 0; i < $bits(outputs); i++) begin
      checks++;
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    end
  endtask

  // Drive rst_n low after a #0, so that the register's always block already waits for the edge.
  // A declaration initializer makes no event, and the reset would be missed in simulation only.
  initial #0 rst_n = 1'b0;

  initial begin
    // Only the reset sets the register at these instants: rst_n low, then released before any clock edge.
    count(1);
    count(10);
    count(50);
    #(60 - $realtime) rst_n = 1'b1;
    count(61);
    count(100);

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
