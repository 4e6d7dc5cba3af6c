module freqcount
  import pll_ctrl_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  cnt_clk,
  input  logic                  cnt_rst_n,
  input  logic                  start,
  input  logic [3:0]            exponent,
  output logic                  busy,
  output logic                  done,
  output logic [COUNT_BITS-1:0] count
);

  localparam int TIMER_BITS = WINDOW_EXP_MAX + 2;

  typedef enum logic [1:0] {
    PHASE_IDLE,
    PHASE_GATE,
    PHASE_WAIT
  } phase_t;

  phase_t phase;
  logic gate;
  logic [TIMER_BITS-1:0] gate_timer;
  logic [TIMER_BITS-1:0] watchdog;
  logic [TIMER_BITS-1:0] watchdog_limit;
  logic cleared_seen;
  logic [1:0] done_sync;

  logic [1:0] gate_sync;
  logic gate_previous;
  logic counted;
  logic [COUNT_BITS-1:0] counter;

  assign busy = phase != PHASE_IDLE;

  // clk domain: window and handshake
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      gate <= 1'b0;
      gate_timer <= '0;
      watchdog <= '0;
      watchdog_limit <= '0;
      cleared_seen <= 1'b0;
      done_sync <= 2'b00;
      done <= 1'b0;
      count <= '0;
    end else begin
      done_sync <= {done_sync[0], counted};
      done <= 1'b0;

      case (phase)
        PHASE_IDLE: begin
          if (start) begin
            phase <= PHASE_GATE;
            gate <= 1'b1;
            gate_timer <= TIMER_BITS'((1 << exponent) - 1);
            watchdog <= '0;
            watchdog_limit <= TIMER_BITS'((1 << exponent) + COUNT_TIMEOUT_MARGIN);
            cleared_seen <= 1'b0;
          end
        end

        PHASE_GATE: begin
          watchdog <= watchdog + 1'b1;
          if (!done_sync[1]) cleared_seen <= 1'b1;
          if (gate_timer == '0) begin
            gate <= 1'b0;
            phase <= PHASE_WAIT;
          end else begin
            gate_timer <= gate_timer - 1'b1;
          end
        end

        default: begin
          watchdog <= watchdog + 1'b1;
          if (!done_sync[1]) cleared_seen <= 1'b1;

          // a stale done from the last window is taken only after it has been seen low
          if (cleared_seen && done_sync[1]) begin
            count <= counter;
            done <= 1'b1;
            phase <= PHASE_IDLE;
          end else if (watchdog >= watchdog_limit) begin
            // no edge of cnt_clk came back: a stopped divider, read as a count of 0
            count <= '0;
            done <= 1'b1;
            phase <= PHASE_IDLE;
          end
        end
      endcase
    end
  end

  // cnt_clk domain: count while the synchronised gate is high
  always_ff @(posedge cnt_clk or negedge cnt_rst_n) begin
    if (!cnt_rst_n) begin
      gate_sync <= 2'b00;
      gate_previous <= 1'b0;
      counted <= 1'b0;
      counter <= '0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      gate_previous <= gate_sync[1];

      if (gate_sync[1] && !gate_previous) begin
        counter <= COUNT_BITS'(1);
        counted <= 1'b0;
      end else if (gate_sync[1]) begin
        if (counter != '1) counter <= counter + 1'b1;
      end else if (gate_previous) begin
        counted <= 1'b1;
      end
    end
  end

endmodule
