// pll_ctrl_pkg: register addresses of pll_ctrl
package pll_ctrl_pkg;

  localparam logic [3:0] ADDR_CTRL       = 4'd0;
  localparam logic [3:0] ADDR_BAND_SET   = 4'd1;
  localparam logic [3:0] ADDR_STATUS     = 4'd2;
  localparam logic [3:0] ADDR_COUNT_LOW  = 4'd3;
  localparam logic [3:0] ADDR_COUNT_HIGH = 4'd4;
  localparam logic [3:0] ADDR_SETTLE     = 4'd5;
  localparam logic [3:0] ADDR_LOCK_CFG   = 4'd6;
  localparam logic [3:0] ADDR_CAL_TOL    = 4'd7;

endpackage
