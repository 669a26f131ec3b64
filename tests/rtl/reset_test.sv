// Reset test: every output of strobe_ctrl is known from reset on.
`timescale 1ps / 1ps

module reset_test;

  localparam int REF_HALF     = 1250;
  localparam int DIV_HALF     = 1310;
  localparam int RESET_CYCLES = 20;
  localparam int RUN_CYCLES   = 3000;

  logic       pg = 1'b0;
  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       reg_wr = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic [2:0] band;
  logic [2:0] code;
  logic       inj_en;
  logic [1:0] mod;
  logic [3:0] icp;
  logic       pump_en;
  logic       hold;
  logic [3:0] seg;
  logic       gate_en;
  logic       gate_rst_n;
  logic       lock;
  logic       lor;
  logic       cal_fail;

  int         unknowns = 0;
  int         checks = 0;

  strobe_ctrl dut (.*);

  always #REF_HALF ref_clk = !ref_clk;
  always #DIV_HALF div_clk = !div_clk;

  task automatic check(input string phase);
    logic [38:0] outputs;
    outputs = {reg_rdata, band, code, inj_en, mod, icp, pump_en, hold, seg, gate_en, gate_rst_n,
               lock, lor, cal_fail};
    checks++;
    if ($isunknown(outputs)) begin
      unknowns++;
      if (unknowns <= 10)
        $display("unknown output %s at %0t ps, addr %0d: rdata=%b band=%b code=%b inj_en=%b mod=%b icp=%b pump_en=%b hold=%b seg=%b gate_en=%b gate_rst_n=%b lock=%b lor=%b cal_fail=%b",
                 phase, $time, reg_addr, reg_rdata, band, code, inj_en, mod, icp, pump_en, hold,
                 seg, gate_en, gate_rst_n, lock, lor, cal_fail);
    end
  endtask

  // Each cycle reads every address once, on the falling edge of ref.
  task automatic check_cycle(input string phase);
    @(negedge ref_clk);
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #10;
      check(phase);
    end
  endtask

  initial begin
    repeat (2) @(posedge ref_clk);
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) check_cycle("in reset");

    @(negedge ref_clk);
    pg = 1'b1;
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) check_cycle("after reset");

    if (checks == 0) begin
      $display("RESET TEST FAIL: no check ran");
    end else if (unknowns != 0) begin
      $display("RESET TEST FAIL: %0d of %0d checks saw an unknown output", unknowns, checks);
    end else begin
      $display("RESET TEST PASS: %0d checks of all outputs at all 8 addresses, none unknown", checks);
    end
    $finish;
  end

endmodule
