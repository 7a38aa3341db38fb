`timescale 1ps/1fs
module reset_tb;

  localparam int OUTPUT_BITS = 27;

  logic       clk_ref = 1'b0;
  logic       clk_cnt = 1'b0;
  logic       rst_n = 1'b0;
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
  logic [2:0] out_gate;
  logic       bypass;

  pll_ctrl dut (
    .clk_ref, .clk_cnt, .rst_n, .pclk,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .bias_en, .vco_en, .band, .icode, .pfd_en, .force_sel, .out_gate, .bypass, .lock, .cal_fail
  );

  // clk_cnt free and unrelated to the reference
  always #4000.0 clk_ref = ~clk_ref;
  always #2057.0 clk_cnt = ~clk_cnt;

  int failures = 0;
  bit armed = 0;
  bit unknown_seen [OUTPUT_BITS];

  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {pclk, prdata, bias_en, vco_en, band, icode, pfd_en, force_sel, out_gate, bypass, lock, cal_fail};

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL reset: %s at %0.3f us", message, $realtime * 1e-6);
    end
  endtask

  // every output bit on every edge of either clock once the first reset has taken
  always @(clk_ref or clk_cnt) if (armed)
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_seen[i] = 1;

  // pclk pulses never shorter than one reference period
  realtime last_pclk_edge = 0;
  always @(pclk) if (armed) begin
    check($realtime - last_pclk_edge >= 7999.0,
          $sformatf("pclk pulse of %0.0f ps", $realtime - last_pclk_edge));
    last_pclk_edge = $realtime;
  end

  task automatic check_reset_values();
    check(pclk === 1'b0, "pclk not held low in reset");
    check(!bias_en && !vco_en && !pfd_en && force_sel == 2'b00 && out_gate == 3'b000 && !bypass && !lock && !cal_fail,
          "control outputs not at their reset values");
    check(prdata == 8'h00, "prdata not zero in reset");
  endtask

  realtime write_time;

  `include "apb_master.svh"

  // every address once after a reset release, so that a register without reset shows on prdata.
  // COUNT_HIGH is read before COUNT_LOW, whose read would load it. OUTPUTS must read its reset value.
  // BAND and ICODE read the codes in use, so manual mode is selected last to bring the manual codes out.
  int reads = 0;

  task automatic read_every_register(input string when);
    logic [7:0] value;
    for (int address = 15; address >= 0; address--) begin
      apb_read(4'(address), value);
      reads++;
      check(!$isunknown(value), $sformatf("address %0h reads %b %s", address, value, when));
      if (address == 6)
        check(value === 8'h07, $sformatf("OUTPUTS reads %b %s, 07 expected", value, when));
    end
    apb_write(4'h0, 8'h04);
    repeat (2) @(posedge pclk);
    apb_read(4'h1, value);
    check(value === 8'd4, $sformatf("BAND reads %b in manual mode %s, 4 expected", value, when));
    apb_read(4'h2, value);
    check(value === 8'd6, $sformatf("ICODE reads %b in manual mode %s, 6 expected", value, when));
    reads += 2;
  endtask

  function automatic int unknown_outputs();
    unknown_outputs = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown_seen[i]) unknown_outputs++;
  endfunction

  // a stopped pclk would otherwise hang the run
  initial begin
    #100e6;
    $display("FAIL reset: run did not finish");
    $display("unknown_outputs = %0d", unknown_outputs());
    $display("failures = %0d", failures + 1);
    $finish;
  end

  initial begin
    // power-up with rst_n low from the start and the reference running
    repeat (4) @(posedge clk_ref);
    #1.0;
    armed = 1;
    last_pclk_edge = $realtime;
    repeat (20) @(posedge clk_ref);
    check_reset_values();

    // release off the reference edge, run the sequence, then reset with pclk high
    #3300.0;
    rst_n = 1'b1;
    repeat (8) @(posedge pclk);
    read_every_register("after power-up");
    apb_write(4'h0, 8'h03);
    apb_write(4'h6, 8'h0f);
    repeat (3000) @(posedge clk_ref);
    check(bias_en && vco_en, "sequence not running after enable");
    check(bypass && out_gate == 3'b111, "outputs not in bypass after OUTPUTS was written");

    @(posedge pclk);
    #2500.0;
    rst_n = 1'b0;
    #1.0;
    check(!bias_en && !vco_en && !pfd_en && force_sel == 2'b00 && out_gate == 3'b000 && !bypass,
          "outputs not reset at once");
    repeat (10) @(posedge clk_ref);
    check_reset_values();

    // and again with pclk low
    rst_n = 1'b1;
    repeat (6) @(posedge pclk);
    read_every_register("after a reset with pclk high");
    apb_write(4'h0, 8'h01);
    repeat (200) @(posedge clk_ref);
    @(negedge pclk);
    #2500.0;
    rst_n = 1'b0;
    repeat (10) @(posedge clk_ref);
    check_reset_values();
    rst_n = 1'b1;
    repeat (6) @(posedge pclk);
    read_every_register("after a reset with pclk low");
    repeat (100) @(posedge clk_ref);

    check(reads == 54, $sformatf("%0d register reads, 54 expected", reads));
    $display("register reads = %0d", reads);
    $display("unknown_outputs = %0d", unknown_outputs());
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
