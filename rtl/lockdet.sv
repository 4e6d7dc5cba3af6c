module lockdet
  import pll_ctrl_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic late,
  input  logic low,
  input  logic high,
  input  logic reference_lost,
  output logic lockclr,
  output logic lock,
  output logic loss
);

  // four reference cycles a clk cycle, plus the late synchroniser
  localparam int LOCK_CLEAN_CYCLES = LOCK_REF_CYCLES / 4 + 2;
  localparam int CLEAN_BITS = $clog2(LOCK_CLEAN_CYCLES + 1);

  logic [1:0] late_sync;
  logic [1:0] low_sync;
  logic [1:0] high_sync;
  logic [1:0] blank;
  logic [CLEAN_BITS-1:0] clean;
  logic [1:0] strikes;

  logic late_read;
  logic outside;

  // late is ignored while its last clear is still crossing back
  assign late_read = late_sync[1] && blank == 2'd0;
  assign outside = low_sync[1] || high_sync[1] || reference_lost;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      late_sync <= 2'b00;
      low_sync <= 2'b00;
      high_sync <= 2'b00;
      blank <= 2'd0;
      clean <= '0;
      strikes <= 2'd0;
      lockclr <= 1'b1;
      lock <= 1'b0;
      loss <= 1'b0;
    end else begin
      late_sync <= {late_sync[0], late};
      low_sync <= {low_sync[0], low};
      high_sync <= {high_sync[0], high};
      loss <= 1'b0;

      if (!enable) begin
        // hold the window detector clear while the loop is open
        lockclr <= 1'b1;
        blank <= 2'(LATE_BLANK);
        clean <= '0;
        strikes <= 2'd0;
        lock <= 1'b0;
      end else begin
        lockclr <= late_read;
        if (late_read) begin
          blank <= 2'(LATE_BLANK);
        end else if (blank != 2'd0) begin
          blank <= blank - 1'b1;
        end

        // two late reads without a clean lock interval between them lose lock
        if (late_read) begin
          clean <= '0;
          if (strikes != 2'd2) strikes <= strikes + 1'b1;
        end else if (outside) begin
          clean <= '0;
        end else if (blank == 2'd0) begin
          if (clean != CLEAN_BITS'(LOCK_CLEAN_CYCLES)) begin
            clean <= clean + 1'b1;
          end else begin
            strikes <= 2'd0;
          end
        end

        if (lock) begin
          if (outside || (late_read && strikes != 2'd0)) begin
            lock <= 1'b0;
            loss <= 1'b1;
          end
        end else if (!outside && !late_read && blank == 2'd0
                     && clean == CLEAN_BITS'(LOCK_CLEAN_CYCLES)) begin
          lock <= 1'b1;
          strikes <= 2'd0;
        end
      end
    end
  end

endmodule
