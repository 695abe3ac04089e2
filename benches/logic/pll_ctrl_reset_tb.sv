// pll_ctrl_reset_tb: reset test, every output of pll_ctrl known while rst_n is low and after release
`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

  localparam int OUTPUTS = 17;
  localparam int CYCLES_AFTER_RELEASE = 256;

  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic       clk_div;
  logic       vlo = 1'b0;
  logic       vhi = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       en, pfd_en, hold, locked, cal_done, cal_fail;
  logic [2:0] band;

  pll_ctrl dut (
    .clk_ref, .rst_n, .clk_div, .vlo, .vhi, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .en, .pfd_en, .hold, .band, .locked, .cal_done, .cal_fail
  );

  always #25 clk_ref = !clk_ref;

  // clk_div unknown at power-up, then running unrelated to clk_ref
  initial begin
    clk_div = 1'bx;
    #317 clk_div = 1'b0;
    forever #23.7 clk_div = !clk_div;
  end

  logic [OUTPUTS-1:0] outputs, unknown;
  string names [OUTPUTS] = '{"reg_rdata[0]", "reg_rdata[1]", "reg_rdata[2]", "reg_rdata[3]",
                             "reg_rdata[4]", "reg_rdata[5]", "reg_rdata[6]", "reg_rdata[7]",
                             "en", "pfd_en", "hold", "band[0]", "band[1]", "band[2]", "locked",
                             "cal_done", "cal_fail"};

  assign outputs = {cal_fail, cal_done, locked, band, hold, pfd_en, en, reg_rdata};

  task automatic check_outputs();
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endtask

  initial begin
    int count;
    unknown = '0;
    rst_n = 1'bx;
    #40 rst_n = 1'b0;

    // held in reset, every register address read
    for (int i = 0; i < 40; i++) begin
      @(negedge clk_ref);
      reg_addr = 4'(i);
      #1 check_outputs();
    end

    // released between clock edges, then the first cycles
    #7 rst_n = 1'b1;
    #1 check_outputs();
    for (int i = 0; i < CYCLES_AFTER_RELEASE; i++) begin
      @(posedge clk_ref);
      #1 check_outputs();
      @(negedge clk_ref);
      reg_addr = 4'(i);
      #1 check_outputs();
    end

    count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i]) begin
        count++;
        $display("unknown after reset: %s", names[i]);
      end
    $display("unknown_outputs = %0d", count);
    $display("checked_outputs = %0d", OUTPUTS);
    $finish;
  end

endmodule
