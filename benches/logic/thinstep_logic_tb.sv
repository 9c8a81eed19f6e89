`timescale 1ns / 1ps

module thinstep_logic_tb;

  localparam realtime PERIOD = 20;
  localparam logic [7:0] MID_SCALE = 8'h80;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  d = 8'h00;
  logic [14:0] th;
  logic [3:0]  bn;

  int failures = 0;
  int checks = 0;
  int seed = 32'h5eed_0001;
  logic [7:0] held;                 // code the register must hold
  logic [7:0] order [256];
  realtime last_rise = 0;
  realtime last_event = -1;         // last instant at which the outputs may change

  thinstep_logic dut (.clk, .rst_n, .d, .th, .bn);

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    last_rise = $realtime;
    last_event = $realtime;
  end

  always @(negedge rst_n) last_event = $realtime;

  // REFERENCE
  function automatic logic [18:0] expected(logic [7:0] code);
    logic [15:0] ones;
    ones = (16'd1 << code[7:4]) - 16'd1;
    return {code[3:0], ones[14:0]};
  endfunction

  task automatic check(string what, logic [7:0] code);
    logic [18:0] reference;
    reference = expected(code);
    checks++;
    if ({bn, th} !== reference) begin
      failures++;
      if (failures <= 20)
        $display("%s at %0.1f ns: code %h expects th %b bn %b, got th %b bn %b", what, $realtime, code,
                 reference[14:0], reference[18:15], th, bn);
    end
  endtask

  // Outputs may only move on a rising clock edge or when rst_n falls.
  always @(th or bn)
    if ($realtime != last_event) begin
      failures++;
      if (failures <= 20) $display("outputs moved between edges at %0.1f ns", $realtime);
    end

  task automatic wait_until(realtime offset);
    #(last_rise + offset - $realtime);
  endtask

  // STIMULUS
  // Each task starts 1 ns after a rising edge and returns 1 ns after a later one.
  task automatic present(logic [7:0] code, realtime delay);
    wait_until(delay);
    d = code;
    #0.5 check("held across a change of d", held);
    wait_until(PERIOD - 0.5);
    check("held before the edge", held);
    @(posedge clk);
    held = code;
    #1 check("sampled", held);
  endtask

  task automatic reset_pulse(realtime assert_at, int edges, realtime release_at);
    wait_until(assert_at);
    rst_n = 1'b0;
    #0.5 check("reset asserted", MID_SCALE);
    repeat (edges) begin
      @(negedge clk) d = $random(seed);
      wait_until(PERIOD - 0.5);
      check("reset before the edge", MID_SCALE);
      @(posedge clk);
      #1 check("reset after the edge", MID_SCALE);
    end
    wait_until(release_at);
    rst_n = 1'b1;
    #0.5 check("reset released", MID_SCALE);
    wait_until(PERIOD - 0.5);
    check("released before the edge", MID_SCALE);
    @(posedge clk);
    held = d;
    #1 check("first sample after reset", held);
  endtask

  task automatic shuffle();
    int pick;
    logic [7:0] swap;
    for (int i = 0; i < 256; i++) order[i] = i;
    for (int i = 255; i > 0; i--) begin
      pick = $unsigned($random(seed)) % (i + 1);
      swap = order[i];
      order[i] = order[pick];
      order[pick] = swap;
    end
  endtask

  initial begin
    // First reset, from the code 0x00 sampled at the first edge
    @(posedge clk);
    #1;
    reset_pulse(4, 3, 13);

    // ASCENDING
    for (int code = 0; code < 256; code++) present(code, PERIOD / 2);
    reset_pulse(12, 2, 6);

    // DESCENDING
    // d moves right after the edge that sampled the previous code
    for (int code = 255; code >= 0; code--) present(code, 1);

    // SHUFFLED
    shuffle();
    for (int i = 0; i < 256; i++) begin
      if (i == 128) reset_pulse(18, 1, 2);
      if (i == 200) reset_pulse(5, 0, 9);
      present(order[i], 1 + $unsigned($random(seed)) % 18);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
