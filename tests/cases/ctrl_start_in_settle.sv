`timescale 1ns / 1ps

// start raised during the settle wait: done must stay low until the conversion loads n
module ctrl_start_in_settle;

  logic clk = 0, enable = 0, start = 0, window = 0, monitor = 0, osc = 0;
  logic [9:0] n;
  logic done, sel, run, mon;
  integer done_rises = 0;
  integer failures = 0;

  khot_ctrl ctrl (.*);

  always #500 clk = ~clk;

  // oscillator: 6 us ctat and 5 us ptat periods, 150 ns pulses
  initial forever begin
    @(posedge run);
    while (run) begin
      #(sel ? 5000 : 6000);
      if (run) begin
        osc = 1;
        #150 osc = 0;
      end
    end
  end

  always @(posedge done) begin
    done_rises = done_rises + 1;
    if (done_rises == 1 && n == 0) begin
      $display("FAIL: done first rose with n = 0 at %0t", $time);
      failures = failures + 1;
    end
  end

  initial begin
    #3000 enable = 1;
    #50000 start = 1;
    wait (done_rises == 1);
    if (n < 37 || n > 39) begin
      $display("FAIL: n = %0d, expected 38 for a ratio of 1.2", n);
      failures = failures + 1;
    end
    if ($time < 256000 + 2 * 32 * 5000) begin
      $display("FAIL: done rose at %0t, before a conversion could end", $time);
      failures = failures + 1;
    end
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2ms $display("FAIL: done never rose");
    $display("failures = 1");
    $finish;
  end

endmodule
