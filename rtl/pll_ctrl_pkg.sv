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

  // a register exponent is held to this range, so a window fits the counter
  localparam int WINDOW_EXP_MIN = 3;
  localparam int WINDOW_EXP_MAX = 9;

  // clk cycles a count may take beyond its window before it times out and reads 0
  localparam int COUNT_TIMEOUT_MARGIN = 64;

  // clk cycles from closing the loop to the lock flag before the close fails
  localparam int LOCK_TIMEOUT = 1024;

  // clk cycles after a late read in which late is ignored while its clear crosses back
  localparam int LATE_BLANK = 3;

  // cnt_clk cycles without a heartbeat edge that mark the reference as stopped
  localparam int REF_SILENT_LIMIT = 64;

  // heartbeat edges that must be seen before a stopped reference is cleared
  localparam int REF_RETURN_EDGES = 4;

  typedef enum logic [2:0] {
    STATE_IDLE = 3'd0,
    STATE_SETTLE = 3'd1,
    STATE_TRIM = 3'd2,
    STATE_BAND = 3'd3,
    STATE_CLOSE = 3'd4,
    STATE_LOCKED = 3'd5,
    STATE_FAILED = 3'd6
  } state_t;

  typedef enum logic [2:0] {
    FAIL_NONE = 3'd0,
    FAIL_TRIM_RANGE = 3'd1,
    FAIL_TRIM_STOPPED = 3'd2,
    FAIL_BAND_RANGE = 3'd3,
    FAIL_BAND_STOPPED = 3'd4,
    FAIL_NO_LOCK = 3'd5
  } failure_t;

  // register addresses
  localparam logic [4:0] REG_CONTROL = 5'h00;
  localparam logic [4:0] REG_STATUS = 5'h01;
  localparam logic [4:0] REG_FAILURE = 5'h02;
  localparam logic [4:0] REG_PRESET_DAC = 5'h03;
  localparam logic [4:0] REG_PRESET_BAND = 5'h04;
  localparam logic [4:0] REG_TRIM_WINDOWS = 5'h05;
  localparam logic [4:0] REG_BAND_WINDOWS = 5'h06;
  localparam logic [4:0] REG_DAC = 5'h07;
  localparam logic [4:0] REG_BAND = 5'h08;
  localparam logic [4:0] REG_TRIM_COUNT_LOW = 5'h09;
  localparam logic [4:0] REG_TRIM_COUNT_HIGH = 5'h0a;
  localparam logic [4:0] REG_BAND_COUNT_LOW = 5'h0b;
  localparam logic [4:0] REG_BAND_COUNT_HIGH = 5'h0c;
  localparam logic [4:0] REG_LOSS_EVENTS = 5'h0d;

  localparam logic [5:0] PRESET_DAC_RESET = 6'd32;
  localparam logic [3:0] PRESET_BAND_RESET = 4'd8;

endpackage
