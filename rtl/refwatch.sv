module refwatch
  import pll_ctrl_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic cnt_clk,
  input  logic cnt_rst_n,
  output logic reference_lost
);

  localparam int SILENT_BITS = $clog2(REF_SILENT_LIMIT + 1);
  localparam int RETURN_BITS = $clog2(REF_RETURN_EDGES + 1);

  // heartbeat at clk / 8, so a cnt_clk near clk / 2 cannot alias it into silence
  logic [2:0] beat;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) beat <= '0;
    else beat <= beat + 1'b1;
  end

  logic [2:0] beat_sync;
  logic [SILENT_BITS-1:0] silent;
  logic [RETURN_BITS-1:0] returned;
  logic edge_seen;

  assign edge_seen = beat_sync[2] != beat_sync[1];

  always_ff @(posedge cnt_clk or negedge cnt_rst_n) begin
    if (!cnt_rst_n) begin
      beat_sync <= '0;
      silent <= '0;
      returned <= '0;
      reference_lost <= 1'b0;
    end else begin
      beat_sync <= {beat_sync[1:0], beat[2]};

      if (edge_seen) begin
        silent <= '0;
      end else if (silent != SILENT_BITS'(REF_SILENT_LIMIT)) begin
        silent <= silent + 1'b1;
      end

      // stay lost until the clk domain has had time to see it
      if (!reference_lost) begin
        returned <= '0;
        if (silent == SILENT_BITS'(REF_SILENT_LIMIT)) reference_lost <= 1'b1;
      end else if (edge_seen) begin
        if (returned == RETURN_BITS'(REF_RETURN_EDGES - 1)) reference_lost <= 1'b0;
        else returned <= returned + 1'b1;
      end
    end
  end

endmodule
