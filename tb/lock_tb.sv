`timescale 1ps/1fs
module lock_tb;

  // twice the specification's 50 us at 125 MHz
  localparam int BOUND_CYCLES = 12500;

  logic       clk_ref = 1'b0;
  logic       rst_n   = 1'b1;
  logic       pclk;
  logic       psel    = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite  = 1'b0;
  logic [3:0] paddr   = '0;
  logic [7:0] pwdata  = '0;
  logic [7:0] prdata;
  logic       bias_en, vco_en, pfd_en, lock, cal_fail;
  logic [2:0] band;
  logic [3:0] icode;
  logic [1:0] force_sel;
  logic       clk_cnt;
  logic       fb;
  real        vctrl;

  pll_ctrl dut (
    .clk_ref, .clk_cnt, .rst_n, .pclk,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .bias_en, .vco_en, .band, .icode, .pfd_en, .force_sel, .lock, .cal_fail
  );

  dhole_model plant (
    .ref_clk(clk_ref), .bias_en, .vco_en, .band, .icode, .pfd_en, .force_sel, .lock,
    .out_gate(3'b000), .bypass(1'b0), .clk_cnt, .fb, .vctrl
  );

  string params;
  real   fref;
  real   period;

  initial begin
    wait (period > 0.0);
    forever #(period / 2.0) clk_ref = ~clk_ref;
  end

  initial begin
    realtime start;
    int      cycles;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "lock_tb needs +params=FILE");
    if (!$value$plusargs("fref=%f", fref) || fref <= 0.0) $fatal(1, "lock_tb needs +fref=HZ");
    plant.load(params);
    period = 1e12 / fref;

    #1000.0;
    rst_n = 1'b0;
    repeat (8) @(posedge clk_ref);
    rst_n = 1'b1;
    repeat (8) @(posedge clk_ref);

    // CTRL.enable; the write takes effect on the edge of its access phase
    @(posedge pclk);
    psel   <= 1'b1;
    pwrite <= 1'b1;
    paddr  <= 4'h0;
    pwdata <= 8'h01;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    start = $realtime;
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;

    cycles = 0;
    while (!lock && !cal_fail && cycles < BOUND_CYCLES) begin
      @(posedge clk_ref);
      cycles++;
    end

    if (lock) begin
      $display("lock_time_us = %0.3f", ($realtime - start) * 1e-6);
      $display("lock_band = %0d", band);
      $display("lock_icode = %0d", icode);
      $finish;
    end
    $display("lock_time_us = fail");
    if (cal_fail) $fatal(1, "calibration failed with band %0d", band);
    $fatal(1, "no lock within %0d reference cycles", BOUND_CYCLES);
  end

endmodule
