module regs
  import pll_ctrl_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [4:0]            reg_addr,
  input  logic [7:0]            reg_wdata,
  input  logic                  reg_we,
  output logic [7:0]            reg_rdata,

  input  logic                  lock,
  input  logic                  cal_fail,
  input  logic                  loss,
  input  state_t                state,
  input  failure_t              failure,
  input  logic [TRIM_BITS-1:0]  dac,
  input  logic [BAND_BITS-1:0]  band,
  input  logic [COUNT_BITS-1:0] trim_count,
  input  logic [COUNT_BITS-1:0] band_count,

  output logic                  manual,
  output logic                  auto_recal,
  output logic                  recalibrate,
  output logic [TRIM_BITS-1:0]  preset_dac,
  output logic [BAND_BITS-1:0]  preset_band,
  output logic [3:0]            trim_step_exp,
  output logic [3:0]            trim_final_exp,
  output logic [3:0]            band_step_exp,
  output logic [3:0]            band_final_exp
);

  logic loss_sticky;
  logic [7:0] loss_events;

  logic write_control;
  logic clear_loss;

  assign write_control = reg_we && reg_addr == REG_CONTROL;
  assign clear_loss = reg_we && reg_addr == REG_STATUS && reg_wdata[2];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      manual <= 1'b0;
      auto_recal <= 1'b0;
      recalibrate <= 1'b0;
      preset_dac <= PRESET_DAC_RESET;
      preset_band <= PRESET_BAND_RESET;
      trim_step_exp <= 4'(TRIM_STEP_EXP);
      trim_final_exp <= 4'(TRIM_FINAL_EXP);
      band_step_exp <= 4'(BAND_STEP_EXP);
      band_final_exp <= 4'(BAND_FINAL_EXP);
      loss_sticky <= 1'b0;
      loss_events <= '0;
    end else begin
      recalibrate <= write_control && reg_wdata[2];

      if (reg_we) begin
        case (reg_addr)
          REG_CONTROL: begin
            manual <= reg_wdata[0];
            auto_recal <= reg_wdata[1];
          end
          REG_PRESET_DAC: preset_dac <= reg_wdata[TRIM_BITS-1:0];
          REG_PRESET_BAND: preset_band <= reg_wdata[BAND_BITS-1:0];
          REG_TRIM_WINDOWS: {trim_final_exp, trim_step_exp} <= reg_wdata;
          REG_BAND_WINDOWS: {band_final_exp, band_step_exp} <= reg_wdata;
          default: ;
        endcase
      end

      // a loss in the same cycle as the clear wins
      if (loss) loss_sticky <= 1'b1;
      else if (clear_loss) loss_sticky <= 1'b0;

      if (loss && loss_events != 8'hff) loss_events <= loss_events + 1'b1;
    end
  end

  // read
  always_comb begin
    case (reg_addr)
      REG_CONTROL: reg_rdata = {6'd0, auto_recal, manual};
      REG_STATUS: reg_rdata = {1'b0, state, 1'b0, loss_sticky, cal_fail, lock};
      REG_FAILURE: reg_rdata = {5'd0, failure};
      REG_PRESET_DAC: reg_rdata = 8'(preset_dac);
      REG_PRESET_BAND: reg_rdata = 8'(preset_band);
      REG_TRIM_WINDOWS: reg_rdata = {trim_final_exp, trim_step_exp};
      REG_BAND_WINDOWS: reg_rdata = {band_final_exp, band_step_exp};
      REG_DAC: reg_rdata = 8'(dac);
      REG_BAND: reg_rdata = 8'(band);
      REG_TRIM_COUNT_LOW: reg_rdata = trim_count[7:0];
      REG_TRIM_COUNT_HIGH: reg_rdata = 8'(trim_count[COUNT_BITS-1:8]);
      REG_BAND_COUNT_LOW: reg_rdata = band_count[7:0];
      REG_BAND_COUNT_HIGH: reg_rdata = 8'(band_count[COUNT_BITS-1:8]);
      REG_LOSS_EVENTS: reg_rdata = loss_events;
      default: reg_rdata = 8'd0;
    endcase
  end

endmodule
