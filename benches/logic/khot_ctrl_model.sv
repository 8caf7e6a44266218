`timescale 1ns / 1ps

// The model's synchroniser is ideal: an osc pulse or a start edge is seen at the first clk
// edge after it. The control adds its own synchroniser delay, so its outputs may follow the
// model's by a few clocks, but its counts (M, n) must come out the same.
module khot_ctrl_model (
    input  logic       clk,
    input  logic       enable,
    input  logic       start,
    input  logic       window,
    input  logic       monitor,
    input  logic       osc,
    output logic [9:0] n,
    output logic       done,
    output logic       sel,
    output logic       run,
    output logic       mon
);

  localparam int SETTLE_CLOCKS = 256;
  localparam int HOLD_CLOCKS = 4;
  localparam int CLOCKS_LIMIT = 4096;
  localparam int COUNT_LIMIT = 1024;

  // pulses and edges seen so far
  int osc_pulses = 0;
  int start_edges = 0;
  int osc_taken, start_taken;

  // monitor as sampled when the present conversion was accepted
  bit monitoring = 1'b0;

  always @(posedge osc) osc_pulses = osc_pulses + 1;

  always @(posedge start) if (enable === 1'b1) start_edges = start_edges + 1;

  // one clock: the pulses seen at this edge and whether a start edge came
  task automatic tick(output int pulses, output bit requested);
    @(posedge clk);
    pulses = osc_pulses - osc_taken;
    osc_taken = osc_pulses;
    requested = start_edges != start_taken;
    start_taken = start_edges;
  endtask

  task automatic finish(input int value);
    n    = value;
    done = 1'b1;
    sel  = 1'b0;
    run  = 1'b0;
    mon  = 1'b0;
  endtask

  // one conversion, from its acceptance to done
  task automatic convert;
    int periods, seen, pulses, clocks, m_clocks, count;
    bit requested;

    periods = window ? 256 : 32;
    monitoring = monitor;
    done = 1'b0;
    sel  = 1'b0;
    run  = 1'b1;

    // ctat_warm: a pulse in its first clocks comes from the last ptat phase, whose
    // final trip can reach osc after run fell
    clocks = 0;
    do begin
      tick(pulses, requested);
      clocks++;
      if (clocks <= HOLD_CLOCKS) pulses = 0;
    end while (pulses == 0 && clocks < CLOCKS_LIMIT);
    if (pulses == 0) begin
      finish(0);
      return;
    end

    // ctat_count: clocks from the warm edge to the last of W edges
    seen = pulses - 1;
    m_clocks = 0;
    while (seen < periods) begin
      tick(pulses, requested);
      m_clocks++;
      seen += pulses;
      if (m_clocks >= CLOCKS_LIMIT) begin
        finish(0);
        return;
      end
    end

    // ptat_warm: pulses seen while run is low belong to the ctat phase
    sel = 1'b1;
    mon = monitoring;
    run = 1'b0;
    clocks = 0;
    repeat (HOLD_CLOCKS) begin
      tick(pulses, requested);
      clocks++;
    end
    run = 1'b1;
    pulses = 0;
    while (pulses == 0) begin
      if (clocks >= CLOCKS_LIMIT) begin
        finish(0);
        return;
      end
      tick(pulses, requested);
      clocks++;
    end

    // ptat_count over the same M clocks
    count = 0;
    repeat (m_clocks) begin
      tick(pulses, requested);
      count += pulses;
      if (count >= COUNT_LIMIT) begin
        finish(0);
        return;
      end
    end
    finish(count);
  endtask

  always begin : sequence_run
    int pulses;
    bit requested, pending;

    n    = '0;
    done = 1'b0;
    sel  = 1'b0;
    run  = 1'b0;
    mon  = 1'b0;
    wait (enable === 1'b1);
    osc_taken = osc_pulses;
    start_taken = start_edges;

    // settle wait, holding a start request
    pending = 1'b0;
    repeat (SETTLE_CLOCKS) begin
      tick(pulses, requested);
      pending |= requested;
    end
    if (!pending) begin
      done = 1'b1;
      do tick(pulses, requested); while (!requested);
    end

    // start edges seen during a conversion are dropped by its own ticks
    forever begin
      convert;
      do tick(pulses, requested); while (!requested);
    end
  end

  // enable low aborts at once
  always @(negedge enable) begin
    disable sequence_run;
    n    = '0;
    done = 1'b0;
    sel  = 1'b0;
    run  = 1'b0;
    mon  = 1'b0;
  end

endmodule
