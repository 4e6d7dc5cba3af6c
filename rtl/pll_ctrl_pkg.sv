package pll_ctrl_pkg;

  // windows as exponents of two, in clk cycles
  localparam int TRIM_STEP_EXP = 6;
  localparam int TRIM_FINAL_EXP = 7;
  localparam int BAND_STEP_EXP = 7;
  localparam int BAND_FINAL_EXP = 8;

  // accepted distance of the kept count from its window
  localparam int TRIM_TOLERANCE = 8;
  localparam int BAND_TOLERANCE = 4;

  // waits in clk cycles
  localparam int START_SETTLE = 64;
  localparam int TRIM_SETTLE = 8;
  localparam int BAND_SETTLE = 16;

  // lock after this many reference cycles with no late flag
  localparam int LOCK_REF_CYCLES = 64;

  localparam int TRIM_BITS = 6;
  localparam int BAND_BITS = 4;
  localparam int COUNT_BITS = 10;

endpackage
