`timescale 1ps/1fs

module step_tb;
  localparam real REFERENCE_PERIOD = 8e-9;
  localparam real ENABLE_LEAD = 1e-9;

  logic       ref_clk = 1'b0;
  logic       pfd_en = 1'b0;
  logic       lock = 1'b0;
  logic [2:0] band;
  logic [3:0] icode;
  logic       clk_cnt, fb;
  real        vctrl;

  dhole_model dut (
    .ref_clk(ref_clk), .bias_en(1'b1), .vco_en(1'b1), .band(band), .icode(icode),
    .pfd_en(pfd_en), .force_sel(2'b00), .lock(lock), .out_gate(3'b000), .bypass(1'b0),
    .clk_cnt(clk_cnt), .fb(fb), .vctrl(vctrl)
  );

  string params;
  int band_value, icode_value, cycles;
  real vc1, vc2, first_fb, step, first_reference;
  real reference_edges [$];
  real feedback_edges [$];

  task automatic required_real(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "step_tb: +%s=... is required", name);
  endtask

  task automatic required_int(input string name, output int value);
    if (!$value$plusargs({name, "=%d"}, value))
      $fatal(1, "step_tb: +%s=... is required", name);
  endtask

  always @(posedge fb)
    feedback_edges.push_back($realtime * 1e-12);

  initial begin
    if (!$value$plusargs("params=%s", params))
      $fatal(1, "step_tb: +params=FILE is required");
    required_int("band", band_value);
    required_int("icode", icode_value);
    required_real("vc1", vc1);
    required_real("vc2", vc2);
    required_real("first_fb", first_fb);
    required_int("cycles", cycles);
    if (!$value$plusargs("step=%f", step))
      step = 200e-12;
    if (band_value < 0 || band_value > 7 || icode_value < 0 || icode_value > 15 || cycles < 1)
      $fatal(1, "step_tb: band %0d, icode %0d or cycles %0d out of range", band_value, icode_value, cycles);

    // the reference reaches the detector step seconds ahead of the first feedback edge
    first_reference = first_fb - step;
    if (first_reference - ENABLE_LEAD < 0.0)
      $fatal(1, "step_tb: first reference edge at %g s leaves no time to enable the detector", first_reference);

    dut.load(params);
    band = band_value;
    icode = icode_value;
    dut.preset(vc1, vc2, first_fb);

    // the detector is held in reset until shortly before the first reference edge
    #((first_reference - ENABLE_LEAD) * 1e12);
    pfd_en = 1'b1;
    lock = 1'b1;
    #(ENABLE_LEAD * 1e12);
    for (int k = 0; k < cycles; k++) begin
      ref_clk = 1'b1;
      reference_edges.push_back($realtime * 1e-12);
      #(REFERENCE_PERIOD / 2 * 1e12);
      ref_clk = 1'b0;
      #(REFERENCE_PERIOD / 2 * 1e12);
    end

    report();
    if (dut.errors != 0)
      $fatal(1, "step_tb: %0d model errors", dut.errors);
    $finish(0);
  end

  // each reference edge against its nearest feedback edge, which must lie within a quarter period
  task automatic report();
    real error, best;
    $display("# cycle phase_error_ps");
    for (int k = 0; k < reference_edges.size(); k++) begin
      best = 1.0;
      foreach (feedback_edges[n]) begin
        error = feedback_edges[n] - reference_edges[k];
        if ((error < 0.0 ? -error : error) < (best < 0.0 ? -best : best))
          best = error;
      end
      if ((best < 0.0 ? -best : best) > REFERENCE_PERIOD / 4)
        $fatal(1, "step_tb: no feedback edge within a quarter period of reference edge %0d", k);
      $display("%0d %.3f", k, best * 1e12);
    end
  endtask

endmodule
