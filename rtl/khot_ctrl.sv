`timescale 1ns / 1ps

module khot_ctrl (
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

  localparam logic [11:0] SETTLE_CLOCKS = 12'd256;
  localparam logic [11:0] CLOCKS_FULL = 12'hfff;
  localparam logic [9:0] COUNT_FULL = 10'h3ff;
  localparam logic [2:0] RUN_HOLD_CLOCKS = 3'd4;

  typedef enum logic [2:0] {
    SETTLE     = 3'd0,
    READY      = 3'd1,
    CTAT_WARM  = 3'd2,
    CTAT_COUNT = 3'd3,
    PTAT_WARM  = 3'd4,
    PTAT_COUNT = 3'd5
  } state_t;

  // reset: asserted with enable low, released on clk
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge enable) begin
    if (!enable) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // oscillator edges
  // Each osc pulse is far shorter than a clock, so it toggles a flip-flop of its own
  // and the toggle crosses into the clk domain.
  logic osc_toggle;

  always_ff @(posedge osc or negedge reset_n) begin
    if (!reset_n) osc_toggle <= 1'b0;
    else osc_toggle <= ~osc_toggle;
  end

  logic [2:0] osc_sync;
  logic       osc_edge;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) osc_sync <= 3'b000;
    else osc_sync <= {osc_sync[1:0], osc_toggle};
  end

  assign osc_edge = osc_sync[2] ^ osc_sync[1];

  // start request
  logic [2:0] start_sync;
  logic       start_edge;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) start_sync <= 3'b000;
    else start_sync <= {start_sync[1:0], start};
  end

  assign start_edge = start_sync[1] & ~start_sync[2];

  // conversion sequence
  state_t      state;
  logic [11:0] clocks;
  logic [11:0] m_clocks;
  logic [8:0]  periods;
  logic [9:0]  count;
  logic [2:0]  hold;
  logic        wide;
  logic        monitoring;
  logic        pending;

  logic [8:0] window_periods;
  assign window_periods = wide ? 9'd256 : 9'd32;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= SETTLE;
      clocks     <= '0;
      m_clocks   <= '0;
      periods    <= '0;
      count      <= '0;
      hold       <= '0;
      wide       <= 1'b0;
      monitoring <= 1'b0;
      pending    <= 1'b0;
      n          <= '0;
      done       <= 1'b0;
      sel        <= 1'b0;
      run        <= 1'b0;
      mon        <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          if (start_edge) pending <= 1'b1;
          if (clocks == SETTLE_CLOCKS - 1'b1) begin
            clocks <= '0;
            // a start held over the settle wait begins at once, so done first rises with n
            if (pending || start_edge) begin
              pending    <= 1'b0;
              wide       <= window;
              monitoring <= monitor;
              run        <= 1'b1;
              state      <= CTAT_WARM;
            end else begin
              done  <= 1'b1;
              state <= READY;
            end
          end else begin
            clocks <= clocks + 1'b1;
          end
        end

        READY: begin
          sel    <= 1'b0;
          run    <= 1'b0;
          mon    <= 1'b0;
          clocks <= '0;
          if (start_edge) begin
            done       <= 1'b0;
            wide       <= window;
            monitoring <= monitor;
            run        <= 1'b1;
            state      <= CTAT_WARM;
          end
        end

        CTAT_WARM: begin
          // edges in the first four clocks can be left over from the last ptat phase
          if (osc_edge && clocks >= RUN_HOLD_CLOCKS) begin
            clocks  <= '0;
            periods <= '0;
            state   <= CTAT_COUNT;
          end else if (clocks == CLOCKS_FULL) begin
            state <= READY;
            n     <= '0;
            done  <= 1'b1;
          end else begin
            clocks <= clocks + 1'b1;
          end
        end

        CTAT_COUNT: begin
          if (osc_edge && periods == window_periods - 1'b1) begin
            m_clocks <= clocks + 1'b1;
            clocks   <= '0;
            hold     <= '0;
            sel      <= 1'b1;
            mon      <= monitoring;
            run      <= 1'b0;
            state    <= PTAT_WARM;
          end else if (clocks == CLOCKS_FULL) begin
            state <= READY;
            n     <= '0;
            done  <= 1'b1;
          end else begin
            clocks <= clocks + 1'b1;
            if (osc_edge) periods <= periods + 1'b1;
          end
        end

        PTAT_WARM: begin
          // edges seen while run is low are left over from the ctat phase
          if (hold != RUN_HOLD_CLOCKS) begin
            hold <= hold + 1'b1;
            if (hold == RUN_HOLD_CLOCKS - 1'b1) run <= 1'b1;
          end else if (osc_edge) begin
            clocks <= '0;
            count  <= '0;
            state  <= PTAT_COUNT;
          end
          if (clocks == CLOCKS_FULL) begin
            state <= READY;
            n     <= '0;
            done  <= 1'b1;
          end else if (!(hold == RUN_HOLD_CLOCKS && osc_edge)) begin
            clocks <= clocks + 1'b1;
          end
        end

        PTAT_COUNT: begin
          if (clocks + 1'b1 == m_clocks) begin
            n     <= (count == COUNT_FULL && osc_edge) ? '0 : count + osc_edge;
            done  <= 1'b1;
            state <= READY;
          end else if (count == COUNT_FULL && osc_edge) begin
            n     <= '0;
            done  <= 1'b1;
            state <= READY;
          end else begin
            clocks <= clocks + 1'b1;
            if (osc_edge) count <= count + 1'b1;
          end
        end

        default: state <= READY;
      endcase
    end
  end

endmodule
