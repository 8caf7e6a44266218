`timescale 1ns / 1ps

// The ramp restarts each time run rises and trips once a period of the current that sel
// and mon steer. A trip reaches osc one comparator delay later, so a trip just before run falls
// still gives a pulse. The ramp starts 3 ns after run rises, so with periods and delays
// in even ns no trip or pulse falls on a clk edge.
module osc_source (
    input  logic run,
    input  logic sel,
    input  logic mon,
    output logic osc
);

  // periods in ns, 0 for a dead phase
  real ctat_period = 6000.0;
  real ptat_period = 5000.0;
  real monitor_period = 5400.0;
  real delay = 136.0;
  real width = 150.0;

  // one more ctat pulse stale_delay after the pulse of that index (0 is the warm one)
  int stale_index = -1;
  real stale_delay = 0.0;
  realtime stale_time = 0.0;

  int trips;
  real period;

  initial osc = 1'b0;

  always begin : ramp
    wait (run === 1'b1);
    #3;
    trips = 0;
    forever begin
      period = !sel ? ctat_period : mon ? monitor_period : ptat_period;
      if (period <= 0.0) begin
        @(negedge run);
        disable ramp;
      end
      #(period);
      osc <= #(delay) 1'b1;
      osc <= #(delay + width) 1'b0;
      if (!sel && trips == stale_index) begin
        stale_time = $realtime + delay + stale_delay;
        osc <= #(delay + stale_delay) 1'b1;
        osc <= #(delay + stale_delay + width) 1'b0;
      end
      trips++;
    end
  end

  always @(negedge run) disable ramp;

endmodule
