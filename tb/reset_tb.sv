`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic cnt_clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic late = 1'b0;
  logic low = 1'b0;
  logic high = 1'b0;
  logic [4:0] reg_addr = 5'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_we = 1'b0;

  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [5:0] dac;
  logic mute;
  logic hold;
  logic lockclr;
  logic lock;
  logic cal_fail;

  pll_ctrl dut (.*);

  always #4 clk = !clk;
  always #3.7 cnt_clk = !cnt_clk;

  logic [22:0] outputs;
  logic [22:0] unknown;
  assign outputs = {reg_rdata, band, dac, mute, hold, lockclr, lock, cal_fail};

  integer unknowns = 0;
  logic checking = 1'b0;
  logic skip_reset;

  // every output bit that is ever unknown counts once
  initial unknown = '0;
  always @(negedge clk) begin
    if (checking) begin
      for (int i = 0; i < 23; i++) begin
        if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !unknown[i]) begin
          unknown[i] = 1'b1;
          unknowns = unknowns + 1;
          $display("# unknown output bit %0d at %0t (register address %0d)", i, $realtime, reg_addr);
        end
      end
      reg_addr = reg_addr + 1'b1;
    end
  end

  initial begin
    skip_reset = $test$plusargs("skip_reset");
    #10;
    if (!skip_reset) rst_n = 1'b0;
    #2;
    checking = 1'b1;
    #100;
    rst_n = 1'b1;
    #200;
    en = 1'b1;
    #8000;
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
