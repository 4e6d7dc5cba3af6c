module pll_ctrl
  import pll_ctrl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cnt_clk,
  input  logic       late,
  input  logic       low,
  input  logic       high,
  input  logic [4:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [5:0] dac,
  output logic       mute,
  output logic       hold,
  output logic       lockclr,
  output logic       lock,
  output logic       cal_fail
);

  // reset released on each clock
  logic [1:0] clk_reset;
  logic [1:0] cnt_reset;
  logic clk_rst_n;
  logic cnt_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) clk_reset <= 2'b00;
    else clk_reset <= {clk_reset[0], 1'b1};
  end

  always_ff @(posedge cnt_clk or negedge rst_n) begin
    if (!rst_n) cnt_reset <= 2'b00;
    else cnt_reset <= {cnt_reset[0], 1'b1};
  end

  assign clk_rst_n = clk_reset[1];
  assign cnt_rst_n = cnt_reset[1];

  // en synchroniser
  logic [1:0] en_sync;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], en};
  end

  logic manual;
  logic auto_recal;
  logic recalibrate;
  logic [TRIM_BITS-1:0] preset_dac;
  logic [BAND_BITS-1:0] preset_band;
  logic [3:0] trim_step_exp;
  logic [3:0] trim_final_exp;
  logic [3:0] band_step_exp;
  logic [3:0] band_final_exp;

  // the logic bench reads every window's code, length and count from these
  logic count_start /*verilator public_flat_rd*/;
  logic [3:0] count_exp /*verilator public_flat_rd*/;
  logic count_busy;
  logic count_done /*verilator public_flat_rd*/;
  logic [COUNT_BITS-1:0] count /*verilator public_flat_rd*/;

  logic loop_closed;
  logic lock_detected;
  logic loss;
  logic locked;
  state_t state /*verilator public_flat_rd*/;
  failure_t failure;
  logic [COUNT_BITS-1:0] trim_count;
  logic [COUNT_BITS-1:0] band_count;

  logic reference_lost;
  logic [1:0] reference_lost_sync;
  logic status_lock;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) reference_lost_sync <= 2'b00;
    else reference_lost_sync <= {reference_lost_sync[0], reference_lost};
  end

  // registers read the stop mark only through its synchroniser
  assign status_lock = locked && !reference_lost_sync[1];

  regs registers (
    .clk(clk),
    .rst_n(clk_rst_n),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .lock(status_lock),
    .cal_fail(cal_fail),
    .loss(loss),
    .state(state),
    .failure(failure),
    .dac(dac),
    .band(band),
    .trim_count(trim_count),
    .band_count(band_count),
    .manual(manual),
    .auto_recal(auto_recal),
    .recalibrate(recalibrate),
    .preset_dac(preset_dac),
    .preset_band(preset_band),
    .trim_step_exp(trim_step_exp),
    .trim_final_exp(trim_final_exp),
    .band_step_exp(band_step_exp),
    .band_final_exp(band_final_exp)
  );

  sequencer control (
    .clk(clk),
    .rst_n(clk_rst_n),
    .en(en_sync[1]),
    .manual(manual),
    .auto_recal(auto_recal),
    .recalibrate(recalibrate),
    .preset_dac(preset_dac),
    .preset_band(preset_band),
    .trim_step_exp(trim_step_exp),
    .trim_final_exp(trim_final_exp),
    .band_step_exp(band_step_exp),
    .band_final_exp(band_final_exp),
    .count_start(count_start),
    .count_exp(count_exp),
    .count_busy(count_busy),
    .count_done(count_done),
    .count(count),
    .lock_detected(lock_detected),
    .loss(loss),
    .state(state),
    .failure(failure),
    .dac(dac),
    .band(band),
    .mute(mute),
    .hold(hold),
    .loop_closed(loop_closed),
    .locked(locked),
    .cal_fail(cal_fail),
    .trim_count(trim_count),
    .band_count(band_count)
  );

  freqcount frequency (
    .clk(clk),
    .rst_n(clk_rst_n),
    .cnt_clk(cnt_clk),
    .cnt_rst_n(cnt_rst_n),
    .start(count_start),
    .exponent(count_exp),
    .busy(count_busy),
    .done(count_done),
    .count(count)
  );

  lockdet detector (
    .clk(clk),
    .rst_n(clk_rst_n),
    .enable(loop_closed),
    .late(late),
    .low(low),
    .high(high),
    .reference_lost(reference_lost_sync[1]),
    .lockclr(lockclr),
    .lock(lock_detected),
    .loss(loss)
  );

  refwatch watch (
    .clk(clk),
    .rst_n(clk_rst_n),
    .cnt_clk(cnt_clk),
    .cnt_rst_n(cnt_rst_n),
    .reference_lost(reference_lost)
  );

  // refwatch gates lock directly, since with the reference gone clk no longer runs
  assign lock = locked && !reference_lost;

endmodule
