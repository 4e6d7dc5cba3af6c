`timescale 1ns / 1ps

// Activity of the routed pll_ctrl in a locked loop, for its power at the typical corner.
// The gate netlist runs on the kit's cell models with zero delay. clk is ref / 4 and cnt_clk
// is fb / 4, both 125 MHz in lock, at a fixed phase offset. The loop is closed at its preset
// codes (manual mode), late, low and high stay low as they do in lock, and once lock is set
// the activity of LOCKED_CYCLES clk cycles is written to the VCD file named by +vcd=.
module power_tb;

  localparam int LOCKED_CYCLES = 2000;
  localparam int LOCK_WAIT_CYCLES = 4000;

  logic clk = 1'b0;
  logic cnt_clk = 1'b0;
  logic rst_n = 1'b0;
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
  initial begin
    #1.3;
    forever #4 cnt_clk = !cnt_clk;
  end

  string vcd;
  int cycles;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) begin
      $display("power_tb: no +vcd= file given");
      $fatal(1);
    end
    #20 rst_n = 1'b1;
    en = 1'b1;

    // manual mode: close the loop at the preset codes
    @(negedge clk);
    reg_addr = 5'h00;
    reg_wdata = 8'h01;
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
    reg_addr = 5'h01;

    cycles = 0;
    while (lock !== 1'b1 && cycles < LOCK_WAIT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    if (lock !== 1'b1) begin
      $display("power_tb: no lock after %0d clk cycles", cycles);
      $fatal(1);
    end
    $display("locked_after_cycles = %0d", cycles);

    $dumpfile(vcd);
    $dumpvars(0, dut);
    repeat (LOCKED_CYCLES) @(posedge clk);
    $dumpoff;
    if (lock !== 1'b1 || cal_fail !== 1'b0) begin
      $display("power_tb: lock lost during the dump");
      $fatal(1);
    end
    $display("dumped_cycles = %0d", LOCKED_CYCLES);
    $finish;
  end

endmodule
