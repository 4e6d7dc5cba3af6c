package pll_ctrl_pkg;
  localparam int TRIM_STEP_EXP = six;
endpackage
