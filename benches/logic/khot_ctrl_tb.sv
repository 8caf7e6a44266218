`timescale 1ns / 1ps

module khot_ctrl_tb;

  localparam real CLOCK = 1000.0;

  // The control may lag the model by two to three clocks of synchroniser and one of output
  // register, and never lead it. The counts themselves must match exactly.
  localparam real LAG_MAX = 4 * CLOCK;

  localparam int SIGNALS = 5;
  localparam int EVENTS = 512;

  logic clk = 1'b0;
  logic enable = 1'bx;
  logic start = 1'bx;
  logic window = 1'bx;
  logic monitor = 1'bx;
  logic osc;
  logic [9:0] n, model_n;
  logic done, sel, run, mon;
  logic model_done, model_sel, model_run, model_mon;

  khot_ctrl dut (.clk, .enable, .start, .window, .monitor, .osc, .n, .done, .sel, .run, .mon);

  khot_ctrl_model model (
      .clk, .enable, .start, .window, .monitor, .osc,
      .n(model_n), .done(model_done), .sel(model_sel), .run(model_run), .mon(model_mon)
  );

  osc_source oscillator (.run, .sel, .mon, .osc);

  always #(CLOCK / 2) clk = ~clk;

  int failures = 0;
  int checks = 0;
  int cases = 0;
  int unknown_bits = 0;
  string case_name = "power-up";

  task automatic fail(input string message);
    failures++;
    $display("FAIL: %s: %s at %0.3f us", case_name, message, $realtime / 1000.0);
  endtask

  task automatic expect_true(input bit condition, input string message);
    checks++;
    if (!condition) fail(message);
  endtask

  // output events of the control and of the model
  realtime event_time[2][SIGNALS * EVENTS];
  logic [9:0] event_value[2][SIGNALS * EVENTS];
  int event_count[2][SIGNALS];
  bit recording = 1'b0;

  function automatic void record(input int side, input int signal, input logic [9:0] value);
    int index;
    if (!recording) return;
    index = event_count[side][signal];
    if (index >= EVENTS) return;
    event_time[side][signal * EVENTS + index] = $realtime;
    event_value[side][signal * EVENTS + index] = value;
    event_count[side][signal] = index + 1;
  endfunction

  always @(n) record(0, 0, n);
  always @(done) record(0, 1, 10'(done));
  always @(sel) record(0, 2, 10'(sel));
  always @(run) record(0, 3, 10'(run));
  always @(mon) record(0, 4, 10'(mon));
  always @(model_n) record(1, 0, model_n);
  always @(model_done) record(1, 1, 10'(model_done));
  always @(model_sel) record(1, 2, 10'(model_sel));
  always @(model_run) record(1, 3, 10'(model_run));
  always @(model_mon) record(1, 4, 10'(model_mon));

  function automatic string signal_name(input int signal);
    case (signal)
      0: return "n";
      1: return "done";
      2: return "sel";
      3: return "run";
      default: return "mon";
    endcase
  endfunction

  task automatic list_events(input int side, input int signal);
    string line;
    line = side == 0 ? "  control" : "  model  ";
    for (int k = 0; k < event_count[side][signal] && k < 12; k++)
      line = {line, $sformatf(" %0d@%0.3f", event_value[side][signal * EVENTS + k],
                              event_time[side][signal * EVENTS + k] / 1000.0)};
    $display("%s", line);
  endtask

  // every output must take the model's values in the model's order, each change within the lag
  task automatic compare_events;
    real lag;
    bit matched;
    for (int signal = 0; signal < SIGNALS; signal++) begin
      matched = event_count[0][signal] == event_count[1][signal]
                && event_count[0][signal] < EVENTS;
      for (int k = 0; matched && k < event_count[0][signal]; k++) begin
        lag = event_time[0][signal * EVENTS + k] - event_time[1][signal * EVENTS + k];
        if (event_value[0][signal * EVENTS + k] !== event_value[1][signal * EVENTS + k]
            || lag < -0.001 || lag > LAG_MAX + 0.001)
          matched = 1'b0;
      end
      checks++;
      if (!matched) begin
        fail($sformatf("%s departs from the model (value@us)", signal_name(signal)));
        list_events(0, signal);
        list_events(1, signal);
      end
    end
  endtask

  int case_failures;

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = failures;
    for (int side = 0; side < 2; side++)
      for (int signal = 0; signal < SIGNALS; signal++) event_count[side][signal] = 0;
    recording = 1'b1;
  endtask

  task automatic end_case;
    repeat (8) @(negedge clk);
    recording = 1'b0;
    compare_events;
    cases++;
    $display("case %s: %0d failures", case_name, failures - case_failures);
  endtask

  // pin activity, away from the clk edges
  int done_rises = 0;
  int done_falls = 0;
  realtime done_rise_time, run_rise_time, sel_rise_time;

  always @(posedge done) begin
    done_rises++;
    done_rise_time = $realtime;
  end
  always @(negedge done) if (enable === 1'b1) done_falls++;
  always @(posedge run) run_rise_time = $realtime;
  always @(posedge sel) sel_rise_time = $realtime;

  task automatic between_edges;
    @(negedge clk);
    #(0.3 * CLOCK);
  endtask

  task automatic pulse_start;
    between_edges;
    start = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b0;
  endtask

  realtime enable_rise_time;

  task automatic power_up(input logic wide);
    between_edges;
    enable = 1'b0;
    start  = 1'b0;
    window = wide;
    monitor = 1'b0;
    done_falls = 0;
    repeat (4) @(negedge clk);
    between_edges;
    enable = 1'b1;
    enable_rise_time = $realtime;
  endtask

  task automatic wait_done_rise(input int limit, input string what);
    int rises_before, clocks;
    rises_before = done_rises;
    clocks = 0;
    while (done_rises == rises_before && clocks < limit) begin
      @(negedge clk);
      clocks++;
    end
    expect_true(done_rises != rises_before, $sformatf("done did not rise within %0d clocks (%s)",
                                                limit, what));
  endtask

  task automatic wait_ready;
    wait_done_rise(300, "settle wait");
  endtask

  task automatic set_oscillator(input real ctat, input real ptat, input real delay);
    oscillator.ctat_period = ctat;
    oscillator.ptat_period = ptat;
    oscillator.delay = delay;
    oscillator.stale_index = -1;
  endtask

  task automatic set_monitor(input real period);
    oscillator.monitor_period = period;
  endtask

  // ideal count W x Tctat/Tptat, give or take the two clocks that quantise the windows
  task automatic expect_ideal(input int periods, input real ctat, input real ptat);
    int low, high;
    low  = $floor((periods * ctat - 2 * CLOCK) / ptat);
    high = $floor((periods * ctat + 2 * CLOCK) / ptat);
    expect_true(n >= low && n <= high,
                $sformatf("n = %0d, ideal %0d to %0d for W = %0d", n, low, high, periods));
  endtask

  // n is loaded with done and must match the model
  always @(posedge done) begin
    #1;
    if (enable === 1'b1 && recording)
      expect_true(n === model_n, $sformatf("done rose with n = %0d, model %0d", n, model_n));
  end

  // run stays low exactly four clocks between the phases
  realtime run_fell;
  bit hold_open = 1'b0;

  always @(negedge run) begin
    run_fell = $realtime;
    #1 hold_open = sel === 1'b1 && enable === 1'b1;
  end

  always @(posedge run)
    if (hold_open) begin
      hold_open = 1'b0;
      expect_true($realtime - run_fell > 4 * CLOCK - 1 && $realtime - run_fell < 4 * CLOCK + 1,
                  $sformatf("run low %0.1f clocks in ptat_warm", ($realtime - run_fell) / CLOCK));
    end
  always @(negedge enable) hold_open = 1'b0;

  // unknown outputs once the first reset has been asserted
  bit reset_seen = 1'b0;

  always @(negedge enable) reset_seen = 1'b1;

  always @(negedge clk)
    if (reset_seen) unknown_bits += $countbits({n, done, sel, run, mon}, 1'bx, 1'bz);

  // mon follows sel in a conversion that the model accepted with monitor high, and only there
  always @(negedge clk)
    if (enable === 1'b1 && reset_seen)
      expect_true(mon === (sel & model.monitoring),
                  $sformatf("mon = %b with sel = %b, monitor sampled %b", mon, sel, model.monitoring));

  // an osc pulse at the time of a clk edge would make a case ambiguous
  realtime clk_rise = -1.0e9, osc_rise = -1.0e9;

  always @(posedge clk) begin
    clk_rise = $realtime;
    if (clk_rise - osc_rise < 0.001) fail("osc pulse on a clk edge");
  end
  always @(posedge osc) begin
    osc_rise = $realtime;
    if (osc_rise - clk_rise < 0.001) fail("osc pulse on a clk edge");
  end

  // one conversion from ready
  task automatic convert_as(input logic wide, input logic monitoring, input int limit);
    between_edges;
    window = wide;
    monitor = monitoring;
    pulse_start;
    wait_done_rise(limit, "conversion");
  endtask

  task automatic convert(input logic wide, input int limit);
    convert_as(wide, 1'b0, limit);
  endtask

  // cases

  task automatic normal_conversions;
    real ctat[4] = '{6000.0, 4700.0, 3500.0, 9500.0};
    real ptat[4] = '{5000.0, 2136.0, 4166.0, 4680.0};
    real delay[4] = '{136.0, 80.0, 192.0, 100.0};
    for (int corner = 0; corner < 4; corner++)
      for (int wide = 0; wide < 2; wide++) begin
        begin_case($sformatf("window %0d, periods %0.0f and %0.0f ns", wide ? 256 : 32,
                             ctat[corner], ptat[corner]));
        set_oscillator(ctat[corner], ptat[corner], delay[corner]);
        power_up(1'b0);
        wait_ready;
        convert(wide, 5000);
        expect_ideal(wide ? 256 : 32, ctat[corner], ptat[corner]);
        expect_true(n != 0, "n = 0");
        end_case;
      end
  endtask

  task automatic start_in_settle;
    int at_clocks[3] = '{3, 128, 250};
    for (int k = 0; k < 3; k++) begin
      begin_case($sformatf("start %0d clocks into the settle wait", at_clocks[k]));
      set_oscillator(6000.0, 5000.0, 136.0);
      power_up(1'b0);
      repeat (at_clocks[k]) @(negedge clk);
      pulse_start;
      wait_done_rise(1000, "start in the settle wait");
      expect_true(n != 0, "done first rose with n = 0");
      expect_true(done_falls == 0, "done fell before its first rise");
      expect_ideal(32, 6000.0, 5000.0);
      expect_true(done_rise_time > enable_rise_time + 256 * CLOCK + 33 * 6000.0,
                  "done rose before a conversion could end");
      end_case;
    end
  endtask

  task automatic start_held_high;
    begin_case("start held high");
    set_oscillator(6000.0, 5000.0, 136.0);
    power_up(1'b0);
    wait_ready;
    done_falls = 0;
    between_edges;
    start = 1'b1;
    wait_done_rise(1000, "held start");
    repeat (1500) @(negedge clk);
    expect_true(done_falls == 1, $sformatf("%0d conversions for one held start", done_falls));
    expect_true(done === 1'b1 && run === 1'b0, "the control did not stay ready");
    start = 1'b0;
    repeat (10) @(negedge clk);
    convert(1'b0, 1000);
    expect_true(done_falls == 2, "no conversion after start was released and raised again");
    expect_ideal(32, 6000.0, 5000.0);
    end_case;
  endtask

  task automatic start_during_conversion;
    int after_clocks[2] = '{120, 300};
    for (int k = 0; k < 2; k++) begin
      begin_case($sformatf("start and window change %0d clocks into a conversion",
                           after_clocks[k]));
      set_oscillator(6000.0, 5000.0, 136.0);
      power_up(1'b0);
      wait_ready;
      done_falls = 0;
      pulse_start;
      repeat (after_clocks[k]) @(negedge clk);
      between_edges;
      window = 1'b1;
      pulse_start;
      wait_done_rise(1000, "first conversion");
      expect_true(done_falls == 1, "the start during the conversion was not ignored");
      expect_ideal(32, 6000.0, 5000.0);
      repeat (5) @(negedge clk);
      pulse_start;
      wait_done_rise(5000, "next conversion");
      expect_true(done_falls == 2, "the next start was not taken");
      expect_ideal(256, 6000.0, 5000.0);
      end_case;
    end
  endtask

  // The W-th ctat edge reaches the control two to three clocks late, and the next one is
  // placed 1.5 to 4 clocks after it, so that it lands in each clock before and after the
  // end of ctat_count. A stale edge three clocks before the end would come before the W-th
  // edge itself at the 1.5-clock shortest period.
  int stale_before[3];

  task automatic stale_edges;
    real phase[3] = '{50.0, 450.0, 950.0};
    real clocks_before;
    int bin;
    begin_case("stale ctat edge around the end of ctat_count");
    set_oscillator(6000.0, 5000.0, 136.0);
    power_up(1'b0);
    wait_ready;
    for (int p = 0; p < 3; p++)
      for (int step = 0; step <= 10; step++) begin
        oscillator.delay = phase[p];
        oscillator.stale_index = 32;
        oscillator.stale_delay = (1.5 + 0.25 * step) * CLOCK;
        convert(1'b0, 1000);
        clocks_before = (sel_rise_time - oscillator.stale_time) / CLOCK;
        bin = clocks_before > 0.0 ? $ceil(clocks_before) : 0;
        if (bin <= 2) stale_before[bin]++;
        $display("stale edge %0.2f clocks before ctat_count ends: n = %0d",
                 clocks_before, n);
        expect_true(n == $floor(32 * 6000.0 / 5000.0),
                    $sformatf("n = %0d with a stale edge %0.2f clocks before the end",
                              n, clocks_before));
        repeat (5) @(negedge clk);
      end
    oscillator.stale_index = -1;
    expect_true(stale_before[1] > 0, "no stale edge in the last clock of ctat_count");
    expect_true(stale_before[2] > 0, "no stale edge in the second last clock of ctat_count");
    end_case;
  endtask

  task automatic dead_oscillator;
    begin_case("dead oscillator");
    set_oscillator(0.0, 5000.0, 136.0);
    power_up(1'b0);
    wait_ready;
    convert(1'b0, 4200);
    expect_true(n == 0, $sformatf("n = %0d from a dead oscillator", n));
    expect_true(done_rise_time - run_rise_time < 4100 * CLOCK,
                "the wait for a dead oscillator exceeded the 12-bit clock counter");
    set_oscillator(6000.0, 0.0, 136.0);
    repeat (5) @(negedge clk);
    convert(1'b0, 4500);
    expect_true(n == 0, $sformatf("n = %0d from a dead ptat phase", n));
    set_oscillator(6000.0, 5000.0, 136.0);
    repeat (5) @(negedge clk);
    convert(1'b0, 1000);
    expect_ideal(32, 6000.0, 5000.0);
    end_case;
  endtask

  // M = 4094 is valid and 4097 saturated by any reading of the 12-bit counter. The full
  // values themselves (M at 4095, the count at 1023) are left out.
  task automatic slow_oscillator;
    real ctat[3] = '{15992.0, 16004.0, 17000.0};
    real ptat[3] = '{13326.0, 13336.0, 14166.0};
    int expected[3] = '{307, 0, 0};
    for (int k = 0; k < 3; k++) begin
      begin_case($sformatf("window 256, periods %0.0f and %0.0f ns", ctat[k], ptat[k]));
      set_oscillator(ctat[k], ptat[k], 500.0);
      power_up(1'b0);
      wait_ready;
      convert(1'b1, 9000);
      expect_true(n == expected[k], $sformatf("n = %0d, expected %0d", n, expected[k]));
      end_case;
    end

    begin_case("ptat count near its full value");
    set_oscillator(6000.0, 1504.0, 136.0);
    power_up(1'b0);
    wait_ready;
    convert(1'b1, 5000);
    expect_ideal(256, 6000.0, 1504.0);
    set_oscillator(7000.0, 1500.0, 136.0);
    repeat (5) @(negedge clk);
    convert(1'b1, 5000);
    expect_true(n == 0, $sformatf("n = %0d from a saturated count", n));
    end_case;
  endtask

  // the abort at 201 clocks falls in the run-low hold of both the model and the control
  task automatic enable_abort;
    int after_clocks[3] = '{100, 201, 300};
    for (int k = 0; k < 3; k++) begin
      begin_case($sformatf("enable low %0d clocks into a conversion", after_clocks[k]));
      set_oscillator(6000.0, 5000.0, 136.0);
      power_up(1'b0);
      wait_ready;
      convert(1'b0, 1000);
      pulse_start;
      repeat (after_clocks[k]) @(negedge clk);
      #(0.7 * CLOCK) enable = 1'b0;
      #1;
      expect_true(n === 10'd0 && done === 1'b0 && sel === 1'b0 && run === 1'b0 && mon === 1'b0,
                  "outputs not at reset values at once");
      repeat (5) @(negedge clk);
      expect_true(n === 10'd0 && done === 1'b0 && sel === 1'b0 && run === 1'b0 && mon === 1'b0,
                  "outputs left reset values");
      between_edges;
      enable = 1'b1;
      wait_ready;
      convert(1'b0, 1000);
      expect_ideal(32, 6000.0, 5000.0);
      end_case;
    end
  endtask

  // A host that raises start within a clock of done can meet the last ptat trip in flight:
  // run has fallen, but the pulse reaches osc one comparator delay later. These periods put
  // a trip 30 to 80 ns before run falls.
  int in_flight = 0;

  always @(posedge osc) if (run === 1'b0 && sel === 1'b0 && done === 1'b1) in_flight++;

  task automatic start_after_done;
    real ptat[6] = '{4080.0, 4166.0, 4346.0, 4544.0, 4650.0, 5024.0};
    begin_case("start right after done");
    power_up(1'b0);
    wait_ready;
    for (int p = 0; p < 6; p++) begin
      set_oscillator(6000.0, ptat[p], 136.0);
      pulse_start;
      for (int k = 0; k < 3; k++) begin
        @(posedge done);
        #1;
        expect_ideal(32, 6000.0, ptat[p]);
        if (k < 2) begin
          #(0.1 * CLOCK - 1);
          start = 1'b1;
          repeat (3) @(negedge clk);
          start = 1'b0;
        end
      end
      repeat (5) @(negedge clk);
    end
    expect_true(in_flight > 0, "no ptat pulse was in flight when a conversion ended");
    $display("%0d ptat pulses reached osc after run fell", in_flight);
    end_case;
  endtask

  task automatic random_conversions;
    int seed = 7;
    real ctat, ptat, delay;
    logic wide;
    begin_case("random periods");
    power_up(1'b0);
    set_oscillator(6000.0, 5000.0, 136.0);
    wait_ready;
    for (int k = 0; k < 16; k++) begin
      ctat = 2 * ($unsigned($random(seed)) % 3101) + 3400;
      ptat = 2 * $rtoi(ctat / (0.8 + 1.4 * ($unsigned($random(seed)) % 1001) / 1000.0) / 2);
      delay = 2 * ($unsigned($random(seed)) % 400) + 100;
      wide = k % 4 == 3;
      set_oscillator(ctat, ptat, delay);
      convert(wide, 5000);
      expect_ideal(wide ? 256 : 32, ctat, ptat);
      repeat (5) @(negedge clk);
    end
    end_case;
  endtask


  // monitor conversions: the second phase counts monitor periods over the same M clocks
  int mon_rises = 0;

  always @(posedge mon) mon_rises++;

  task automatic monitor_conversions;
    real ctat[3] = '{6000.0, 3500.0, 9500.0};
    real ptat[3] = '{5000.0, 4166.0, 4680.0};
    real period[3] = '{6600.0, 3890.0, 8640.0};
    int rises;
    for (int corner = 0; corner < 3; corner++)
      for (int wide = 0; wide < 2; wide++) begin
        begin_case($sformatf("monitor, window %0d, periods %0.0f and %0.0f ns", wide ? 256 : 32,
                             ctat[corner], period[corner]));
        set_oscillator(ctat[corner], ptat[corner], 136.0);
        set_monitor(period[corner]);
        power_up(1'b0);
        wait_ready;
        rises = mon_rises;
        convert_as(wide, 1'b1, 5000);
        expect_ideal(wide ? 256 : 32, ctat[corner], period[corner]);
        expect_true(mon_rises == rises + 1, $sformatf("mon rose %0d times", mon_rises - rises));
        repeat (3) @(negedge clk);
        expect_true(mon === 1'b0, "mon still high in ready");
        convert_as(wide, 1'b0, 5000);
        expect_ideal(wide ? 256 : 32, ctat[corner], ptat[corner]);
        expect_true(mon_rises == rises + 1, "mon rose in a conversion with monitor low");
        end_case;
      end
  endtask

  // 120 clocks falls in ctat_count and 300 in the second phase, with mon high
  task automatic monitor_changed;
    int after_clocks[2] = '{120, 300};
    for (int k = 0; k < 2; k++) begin
      begin_case($sformatf("monitor changed %0d clocks into a conversion", after_clocks[k]));
      set_oscillator(6000.0, 5000.0, 136.0);
      set_monitor(6600.0);
      power_up(1'b0);
      wait_ready;
      between_edges;
      monitor = 1'b1;
      pulse_start;
      repeat (after_clocks[k]) @(negedge clk);
      between_edges;
      monitor = 1'b0;
      wait_done_rise(1000, "monitor conversion");
      expect_ideal(32, 6000.0, 6600.0);
      repeat (5) @(negedge clk);
      pulse_start;
      wait_done_rise(1000, "conversion after the change");
      expect_ideal(32, 6000.0, 5000.0);

      repeat (5) @(negedge clk);
      pulse_start;
      repeat (after_clocks[k]) @(negedge clk);
      between_edges;
      monitor = 1'b1;
      wait_done_rise(1000, "normal conversion");
      expect_ideal(32, 6000.0, 5000.0);
      repeat (5) @(negedge clk);
      pulse_start;
      wait_done_rise(1000, "monitor conversion after the change");
      expect_ideal(32, 6000.0, 6600.0);
      end_case;
    end
  endtask

  task automatic monitor_start_in_settle;
    int at_clocks[2] = '{3, 250};
    for (int k = 0; k < 2; k++) begin
      begin_case($sformatf("monitor start %0d clocks into the settle wait", at_clocks[k]));
      set_oscillator(6000.0, 5000.0, 136.0);
      set_monitor(6600.0);
      power_up(1'b0);
      monitor = 1'b1;
      repeat (at_clocks[k]) @(negedge clk);
      pulse_start;
      wait_done_rise(1000, "monitor start in the settle wait");
      expect_true(done_falls == 0, "done fell before its first rise");
      expect_ideal(32, 6000.0, 6600.0);
      monitor = 1'b0;
      repeat (5) @(negedge clk);
      pulse_start;
      wait_done_rise(1000, "conversion after the settle wait");
      expect_ideal(32, 6000.0, 5000.0);
      end_case;
    end
  endtask

  // no monitor edge: the bounded wait of ptat_warm ends the conversion
  task automatic dead_monitor;
    begin_case("dead monitor oscillator");
    set_oscillator(6000.0, 5000.0, 136.0);
    set_monitor(0.0);
    power_up(1'b0);
    wait_ready;
    convert_as(1'b0, 1'b1, 4500);
    expect_true(n == 0, $sformatf("n = %0d from a dead monitor phase", n));
    expect_true(done_rise_time - sel_rise_time < 4100 * CLOCK,
                "the wait for a dead monitor phase exceeded the 12-bit clock counter");
    repeat (3) @(negedge clk);
    expect_true(mon === 1'b0, "mon still high after the time-out");
    repeat (5) @(negedge clk);
    convert_as(1'b0, 1'b0, 1000);
    expect_ideal(32, 6000.0, 5000.0);
    set_monitor(6600.0);
    repeat (5) @(negedge clk);
    convert_as(1'b0, 1'b1, 1000);
    expect_ideal(32, 6000.0, 6600.0);
    end_case;
  endtask

  // a saturated monitor count, and enable low with mon high
  task automatic monitor_ends;
    begin_case("saturated monitor count");
    set_oscillator(6000.0, 5000.0, 136.0);
    set_monitor(1500.0);
    power_up(1'b0);
    wait_ready;
    convert_as(1'b1, 1'b1, 5000);
    expect_true(n == 0, $sformatf("n = %0d from a saturated monitor count", n));
    repeat (3) @(negedge clk);
    expect_true(mon === 1'b0, "mon still high after a saturated count");
    end_case;

    begin_case("enable low with mon high");
    set_oscillator(6000.0, 5000.0, 136.0);
    set_monitor(6600.0);
    power_up(1'b0);
    wait_ready;
    between_edges;
    monitor = 1'b1;
    pulse_start;
    repeat (300) @(negedge clk);
    expect_true(mon === 1'b1, "mon low in the second phase of a monitor conversion");
    #(0.7 * CLOCK) enable = 1'b0;
    #1;
    expect_true(n === 10'd0 && done === 1'b0 && sel === 1'b0 && run === 1'b0 && mon === 1'b0,
                "outputs not at reset values at once");
    repeat (5) @(negedge clk);
    between_edges;
    enable = 1'b1;
    wait_ready;
    convert_as(1'b0, 1'b1, 1000);
    expect_ideal(32, 6000.0, 6600.0);
    end_case;
  endtask

  initial begin
    #(2.3 * CLOCK);
    enable = 1'b0;
    repeat (4) @(negedge clk);
    normal_conversions;
    start_in_settle;
    start_held_high;
    start_during_conversion;
    stale_edges;
    dead_oscillator;
    slow_oscillator;
    enable_abort;
    start_after_done;
    random_conversions;
    monitor_conversions;
    monitor_changed;
    monitor_start_in_settle;
    dead_monitor;
    monitor_ends;
    $display("%0d cases run", cases);
    $display("logic_bench checks = %0d", checks);
    $display("logic_bench failures = %0d", failures);
    $display("logic_bench unknown_bits = %0d", unknown_bits);
    $display("logic_bench end");
    $finish;
  end

  // bound on the whole run, in simulated time
  initial begin
    #(300 * 1000 * CLOCK);
    $display("FAIL: the bench did not finish within 300 ms of simulated time");
    $finish;
  end

endmodule
