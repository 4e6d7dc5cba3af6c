module sequencer
  import pll_ctrl_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  en,
  input  logic                  manual,
  input  logic                  auto_recal,
  input  logic                  recalibrate,
  input  logic [TRIM_BITS-1:0]  preset_dac,
  input  logic [BAND_BITS-1:0]  preset_band,
  input  logic [3:0]            trim_step_exp,
  input  logic [3:0]            trim_final_exp,
  input  logic [3:0]            band_step_exp,
  input  logic [3:0]            band_final_exp,

  output logic                  count_start,
  output logic [3:0]            count_exp,
  input  logic                  count_busy,
  input  logic                  count_done,
  input  logic [COUNT_BITS-1:0] count,

  input  logic                  lock_detected,
  input  logic                  loss,

  output state_t                state,
  output failure_t              failure,
  output logic [TRIM_BITS-1:0]  dac,
  output logic [BAND_BITS-1:0]  band,
  output logic                  mute,
  output logic                  hold,
  output logic                  loop_closed,
  output logic                  locked,
  output logic                  cal_fail,
  output logic [COUNT_BITS-1:0] trim_count,
  output logic [COUNT_BITS-1:0] band_count
);

  localparam int WIDE = COUNT_BITS + 2;

  typedef enum logic [1:0] {
    PHASE_STEP,
    PHASE_FINAL,
    PHASE_NEIGHBOUR
  } phase_t;

  phase_t phase;
  logic counting;
  logic [10:0] timer;
  logic [2:0] bit_index;
  logic [TRIM_BITS-1:0] accepted;
  logic [TRIM_BITS-1:0] trial;
  logic [COUNT_BITS-1:0] chosen_count;

  // windows of the running search
  logic [3:0] step_exp;
  logic [3:0] final_exp;
  logic [WIDE-1:0] step_window;
  logic [WIDE-1:0] final_window;
  logic [WIDE-1:0] tolerance;
  logic [TRIM_BITS-1:0] top_code;

  function automatic logic [3:0] held(input logic [3:0] exponent);
    if (exponent < 4'(WINDOW_EXP_MIN)) return 4'(WINDOW_EXP_MIN);
    if (exponent > 4'(WINDOW_EXP_MAX)) return 4'(WINDOW_EXP_MAX);
    return exponent;
  endfunction

  function automatic logic [WIDE-1:0] distance(input logic [WIDE-1:0] a, input logic [WIDE-1:0] b);
    return a > b ? a - b : b - a;
  endfunction

  always_comb begin
    if (state == STATE_BAND) begin
      step_exp = held(band_step_exp);
      final_exp = held(band_final_exp);
      tolerance = WIDE'(BAND_TOLERANCE);
      top_code = TRIM_BITS'((1 << BAND_BITS) - 1);
    end else begin
      step_exp = held(trim_step_exp);
      final_exp = held(trim_final_exp);
      tolerance = WIDE'(TRIM_TOLERANCE);
      top_code = TRIM_BITS'((1 << TRIM_BITS) - 1);
    end
    step_window = WIDE'(1) << step_exp;
    final_window = WIDE'(1) << final_exp;
  end

  logic [WIDE-1:0] measured;
  logic too_fast;
  logic [10:0] settle;

  // only a count above the window is too fast
  assign measured = WIDE'(count);
  assign too_fast = measured > (phase == PHASE_STEP ? step_window : final_window);
  assign settle = state == STATE_BAND ? 11'(BAND_SETTLE - 1) : 11'(TRIM_SETTLE - 1);

  logic [TRIM_BITS-1:0] code;
  logic [TRIM_BITS-1:0] step_kept;
  logic [TRIM_BITS-1:0] step_trial;

  assign code = state == STATE_BAND ? TRIM_BITS'(band) : dac;
  assign step_kept = too_fast ? accepted : trial;
  assign step_trial = step_kept | TRIM_BITS'(1 << (bit_index - 1'b1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_IDLE;
      failure <= FAIL_NONE;
      dac <= PRESET_DAC_RESET;
      band <= PRESET_BAND_RESET;
      mute <= 1'b1;
      hold <= 1'b1;
      loop_closed <= 1'b0;
      locked <= 1'b0;
      cal_fail <= 1'b0;
      trim_count <= '0;
      band_count <= '0;
      phase <= PHASE_STEP;
      counting <= 1'b0;
      timer <= '0;
      bit_index <= '0;
      accepted <= '0;
      trial <= '0;
      chosen_count <= '0;
      count_start <= 1'b0;
      count_exp <= '0;
    end else begin
      count_start <= 1'b0;

      if (!en) begin
        state <= STATE_IDLE;
        dac <= preset_dac;
        band <= preset_band;
        mute <= 1'b1;
        hold <= 1'b1;
        loop_closed <= 1'b0;
        locked <= 1'b0;
        counting <= 1'b0;
      end else if (recalibrate || state == STATE_IDLE) begin
        state <= STATE_SETTLE;
        dac <= preset_dac;
        band <= preset_band;
        failure <= FAIL_NONE;
        cal_fail <= 1'b0;
        mute <= 1'b1;
        hold <= 1'b1;
        loop_closed <= 1'b0;
        locked <= 1'b0;
        counting <= 1'b0;
        timer <= 11'(START_SETTLE - 1);
      end else begin
        case (state)
          STATE_SETTLE: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else if (manual) begin
              dac <= preset_dac;
              band <= preset_band;
              mute <= 1'b0;
              hold <= 1'b0;
              loop_closed <= 1'b1;
              timer <= 11'(LOCK_TIMEOUT - 1);
              state <= STATE_CLOSE;
            end else begin
              // divider trim from the top bit
              state <= STATE_TRIM;
              band <= preset_band;
              dac <= TRIM_BITS'(1 << (TRIM_BITS - 1));
              trial <= TRIM_BITS'(1 << (TRIM_BITS - 1));
              accepted <= '0;
              bit_index <= 3'(TRIM_BITS - 1);
              phase <= PHASE_STEP;
              counting <= 1'b0;
              timer <= 11'(TRIM_SETTLE - 1);
            end
          end

          STATE_TRIM, STATE_BAND: begin
            if (!counting) begin
              if (timer != '0) begin
                timer <= timer - 1'b1;
              end else if (!count_busy) begin
                // a window cut short by en or a recalibration must run out first
                count_start <= 1'b1;
                count_exp <= phase == PHASE_STEP ? step_exp : final_exp;
                counting <= 1'b1;
              end
            end else if (count_done) begin
              counting <= 1'b0;
              timer <= settle;

              case (phase)
                PHASE_STEP: begin
                  accepted <= step_kept;
                  if (bit_index == 3'd0) begin
                    phase <= PHASE_FINAL;
                    if (state == STATE_BAND) band <= BAND_BITS'(step_kept);
                    else dac <= step_kept;
                  end else begin
                    bit_index <= bit_index - 1'b1;
                    trial <= step_trial;
                    if (state == STATE_BAND) band <= BAND_BITS'(step_trial);
                    else dac <= step_trial;
                  end
                end

                PHASE_FINAL: begin
                  chosen_count <= count;
                  if (state == STATE_BAND && too_fast && code != '0) begin
                    // neighbour towards the target, below
                    phase <= PHASE_NEIGHBOUR;
                    band <= band - 1'b1;
                  end else if (state == STATE_BAND && measured < final_window && code != top_code) begin
                    // neighbour towards the target, above
                    phase <= PHASE_NEIGHBOUR;
                    band <= band + 1'b1;
                  end else begin
                    finish(code, count);
                  end
                end

                default: begin
                  if (distance(measured, final_window) < distance(WIDE'(chosen_count), final_window)) begin
                    finish(code, count);
                  end else begin
                    finish(accepted, chosen_count);
                  end
                end
              endcase
            end
          end

          STATE_CLOSE: begin
            if (lock_detected) begin
              locked <= 1'b1;
              state <= STATE_LOCKED;
            end else if (timer == '0) begin
              failure <= FAIL_NO_LOCK;
              cal_fail <= 1'b1;
              hold <= 1'b1;
              loop_closed <= 1'b0;
              state <= STATE_FAILED;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          STATE_LOCKED: begin
            if (loss || !lock_detected) begin
              locked <= 1'b0;
              if (auto_recal) begin
                state <= STATE_SETTLE;
                dac <= preset_dac;
                band <= preset_band;
                mute <= 1'b1;
                hold <= 1'b1;
                loop_closed <= 1'b0;
                timer <= 11'(START_SETTLE - 1);
              end else begin
                state <= STATE_CLOSE;
                timer <= 11'(LOCK_TIMEOUT - 1);
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

  // keep a code, judge its count and move on; only a timed-out window counts 0, so a kept
  // count of 0 means the search ended on a stopped divider or oscillator
  task automatic finish(input logic [TRIM_BITS-1:0] kept, input logic [COUNT_BITS-1:0] kept_count);
    if (state == STATE_BAND) begin
      band <= BAND_BITS'(kept);
      band_count <= kept_count;
      if (distance(WIDE'(kept_count), final_window) <= tolerance) begin
        mute <= 1'b0;
        hold <= 1'b0;
        loop_closed <= 1'b1;
        timer <= 11'(LOCK_TIMEOUT - 1);
        state <= STATE_CLOSE;
      end else begin
        if (kept_count == '0) failure <= FAIL_BAND_STOPPED;
        else failure <= FAIL_BAND_RANGE;
        cal_fail <= 1'b1;
        state <= STATE_FAILED;
      end
    end else begin
      dac <= kept;
      trim_count <= kept_count;
      if (distance(WIDE'(kept_count), final_window) <= tolerance) begin
        // bank search from the top bit, oscillator running with vtune held
        mute <= 1'b0;
        state <= STATE_BAND;
        band <= BAND_BITS'(1 << (BAND_BITS - 1));
        trial <= TRIM_BITS'(1 << (BAND_BITS - 1));
        accepted <= '0;
        bit_index <= 3'(BAND_BITS - 1);
        phase <= PHASE_STEP;
        timer <= 11'(BAND_SETTLE - 1);
      end else begin
        if (kept_count == '0) failure <= FAIL_TRIM_STOPPED;
        else failure <= FAIL_TRIM_RANGE;
        cal_fail <= 1'b1;
        mute <= 1'b0;
        state <= STATE_FAILED;
      end
    end
  endtask

endmodule
