`timescale 1ns / 1ps

module khot_ctrl_reset_tb;

  localparam real CLOCK = 1000.0;

  // every input is unknown until the supply has ramped
  logic clk = 1'b0;
  logic enable = 1'bx;
  logic start = 1'bx;
  logic window = 1'bx;
  logic monitor = 1'bx;
  logic osc_pin = 1'bx;
  logic from_source = 1'b0;
  logic source_osc;
  logic osc;
  logic [9:0] n;
  logic done, sel, run, mon;

  assign osc = from_source ? source_osc : osc_pin;

  khot_ctrl dut (.clk, .enable, .start, .window, .monitor, .osc, .n, .done, .sel, .run, .mon);

  osc_source oscillator (.run, .sel, .mon, .osc(source_osc));

  always #(CLOCK / 2) clk = ~clk;

  int failures = 0;
  int checks = 0;
  int unknown_bits = 0;
  string phase = "power-up";

  task automatic fail(input string message);
    failures++;
    $display("FAIL: %s: %s at %0.3f us", phase, message, $realtime / 1000.0);
  endtask

  // output bits, sampled between clk edges from three clocks into the first reset on
  bit sampling = 1'b0;
  bit in_reset = 1'b0;

  always @(negedge clk)
    if (sampling) begin
      checks++;
      unknown_bits += $countbits({n, done, sel, run, mon}, 1'bx, 1'bz);
      if (in_reset && {n, done, sel, run, mon} !== 14'd0) fail("outputs not at reset values");
    end

  task automatic between_edges;
    @(negedge clk);
    #(0.3 * CLOCK);
  endtask

  task automatic reset_for(input int clocks);
    between_edges;
    enable = 1'b0;
    repeat (3) @(negedge clk);
    #1 in_reset = 1'b1;
    sampling = 1'b1;
    repeat (clocks) @(negedge clk);
  endtask

  task automatic release_reset;
    between_edges;
    enable = 1'b1;
    in_reset = 1'b0;
  endtask

  task automatic pulse_start;
    between_edges;
    start = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_done(input int limit, input string what);
    int clocks = 0;
    while (done !== 1'b1 && clocks < limit) begin
      @(negedge clk);
      clocks++;
    end
    if (done !== 1'b1) fail({"done did not rise: ", what});
  endtask

  // unknown osc edges while the analog blocks are powered down
  task automatic scramble_osc(input int clocks);
    repeat (clocks) begin
      #(0.2 * CLOCK) osc_pin = 1'b1;
      #(0.2 * CLOCK) osc_pin = 1'bx;
      #(0.2 * CLOCK) osc_pin = 1'b0;
      #(0.4 * CLOCK) osc_pin = 1'bx;
    end
  endtask

  initial begin
    #(2.3 * CLOCK);

    phase = "power-up with unknown inputs";
    fork
      reset_for(20);
      scramble_osc(24);
    join

    // window and monitor stay unknown until a conversion samples them
    phase = "settle wait";
    start = 1'b0;
    osc_pin = 1'b0;
    from_source = 1'b1;
    release_reset;
    wait_done(300, "settle wait");

    // reset in the second phase of a monitor conversion, with mon high
    phase = "first conversion";
    between_edges;
    window = 1'b0;
    monitor = 1'b1;
    pulse_start;
    repeat (250) @(negedge clk);
    if (mon !== 1'b1) fail("mon not high in the second phase of a monitor conversion");

    phase = "enable low in a conversion, inputs unknown";
    fork
      reset_for(12);
      begin
        repeat (4) @(negedge clk);
        from_source = 1'b0;
        start = 1'bx;
        window = 1'bx;
        monitor = 1'bx;
        scramble_osc(6);
      end
    join

    phase = "conversion after the reset";
    start = 1'b0;
    window = 1'b0;
    monitor = 1'b0;
    osc_pin = 1'b0;
    from_source = 1'b1;
    release_reset;
    wait_done(300, "settle wait after the reset");
    pulse_start;
    repeat (5) @(negedge clk);
    wait_done(1000, "conversion after the reset");
    if (n === 10'd0) fail("no count after the reset");

    phase = "short enable pulse";
    between_edges;
    enable = 1'b0;
    #(0.4 * CLOCK);
    enable = 1'b1;
    #1;
    if ({n, done, sel, run, mon} !== 14'd0) fail("a short enable low did not reset the outputs");
    repeat (10) @(negedge clk);

    $display("reset_test checks = %0d", checks);
    $display("reset_test failures = %0d", failures);
    $display("reset_test unknown_bits = %0d", unknown_bits);
    $display("reset_test end");
    $finish;
  end

endmodule
