`timescale 1ns / 1ps

// a monitor conversion counts monitor periods in the second phase, with mon high only there
module ctrl_monitor_conversion;

  logic clk = 0, enable = 0, start = 0, window = 0, monitor = 1, osc = 0;
  logic [9:0] n;
  logic done, sel, run, mon;
  integer mon_rises = 0;
  integer failures = 0;

  khot_ctrl ctrl (.*);

  always #500 clk = ~clk;

  // oscillator: 6 us ctat, 5 us ptat and 6.6 us monitor periods, 150 ns pulses
  initial forever begin
    @(posedge run);
    while (run) begin
      #(!sel ? 6000 : mon ? 6600 : 5000);
      if (run) begin
        osc = 1;
        #150 osc = 0;
      end
    end
  end

  always @(posedge mon) begin
    mon_rises = mon_rises + 1;
    if (sel !== 1'b1) begin
      $display("FAIL: mon rose with sel low at %0t", $time);
      failures = failures + 1;
    end
  end

  always @(negedge sel)
    if (mon !== 1'b0) begin
      $display("FAIL: mon still high when sel fell at %0t", $time);
      failures = failures + 1;
    end

  task convert(input integer low, input integer high, input integer rises);
    #300000 start = 1;
    #5000 start = 0;
    @(posedge done);
    if (n < low || n > high) begin
      $display("FAIL: n = %0d, expected %0d to %0d", n, low, high);
      failures = failures + 1;
    end
    #3000;
    if (mon !== 1'b0 || mon_rises != rises) begin
      $display("FAIL: mon = %b after %0d rises, expected 0 after %0d", mon, mon_rises, rises);
      failures = failures + 1;
    end
  endtask

  initial begin
    #3000 enable = 1;
    @(posedge done);
    // 32 x 6/6.6 is 29.1, 32 x 6/5 is 38.4
    convert(28, 30, 1);
    monitor = 0;
    convert(37, 39, 1);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #3ms $display("FAIL: the conversions did not end");
    $display("failures = 1");
    $finish;
  end

endmodule
