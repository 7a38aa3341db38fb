`timescale 1ps/1fs

module unit_tb;
  localparam real PS = 1e-12;
  localparam real NS = 1e-9;
  localparam real REFERENCE_PERIOD = 8e-9;

  // nominal parameter file values that the checks use
  localparam real R = 8.66e3;
  localparam real C1 = 51e-12;
  localparam real C2 = 1.71e-12;
  localparam real SOURCE_R = 1.2e3;
  localparam real HIGH_TAP = 1.242;
  localparam real RESET = 150e-12;
  localparam real DIV_DELAY = 300e-12;
  localparam real SPREAD = 100e-12;

  string params;
  string only;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok)
      $display("pass %s: %s", name, detail);
    else begin
      $display("FAIL %s: %s", name, detail);
      failures++;
    end
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real now();
    return $realtime * PS;
  endfunction

  task automatic wait_until(input real time_s);
    if (time_s > now())
      #((time_s - now()) / PS);
  endtask

  // nominal tuning curve, band 3 at 4.0 GHz for 1.0375 V
  function automatic real nominal_frequency(input int band, input real v);
    return 4e9 + 45e6 * (3.5 - band) - 120e6 * (v - 0.85);
  endfunction

  // one instance of the model for each group of cases

  logic       open_vco_en = 1'b0;
  logic [2:0] open_band = 3'd3;
  logic       open_cnt, open_fb;
  real        open_vctrl;
  dhole_model open_dut (
    .ref_clk(1'b0), .bias_en(1'b1), .vco_en(open_vco_en), .band(open_band), .icode(4'd6),
    .pfd_en(1'b0), .force_sel(2'b00), .lock(1'b0), .out_gate(3'b000), .bypass(1'b0), .clk_cnt(open_cnt), .fb(open_fb),
    .vctrl(open_vctrl)
  );

  real open_fb_edges [$];
  real open_cnt_edges [$];
  always @(posedge open_fb) open_fb_edges.push_back(now());
  always @(posedge open_cnt) open_cnt_edges.push_back(now());

  logic       loop_ref = 1'b0;
  logic       loop_vco_en = 1'b0;
  logic       loop_pfd_en = 1'b0;
  logic [1:0] loop_force = 2'b00;
  logic       loop_cnt, loop_fb;
  real        loop_vctrl;
  dhole_model loop_dut (
    .ref_clk(loop_ref), .bias_en(1'b1), .vco_en(loop_vco_en), .band(3'd3), .icode(4'd6),
    .pfd_en(loop_pfd_en), .force_sel(loop_force), .lock(1'b0), .out_gate(3'b000), .bypass(1'b0),
    .clk_cnt(loop_cnt), .fb(loop_fb), .vctrl(loop_vctrl)
  );

  real loop_fb_edges [$];
  real loop_ref_edges [$];
  always @(posedge loop_fb) loop_fb_edges.push_back(now());
  always @(posedge loop_ref) loop_ref_edges.push_back(now());

  logic       check_vco_en = 1'b0;
  logic [2:0] check_band = 3'd3;
  logic [3:0] check_icode = 4'd6;
  logic       check_pfd_en = 1'b0;
  logic       check_lock = 1'b0;
  logic       check_cnt, check_fb;
  real        check_vctrl;
  dhole_model check_dut (
    .ref_clk(1'b0), .bias_en(1'b1), .vco_en(check_vco_en), .band(check_band), .icode(check_icode),
    .pfd_en(check_pfd_en), .force_sel(2'b00), .lock(check_lock), .out_gate(3'b000), .bypass(1'b0),
    .clk_cnt(check_cnt), .fb(check_fb), .vctrl(check_vctrl)
  );

  logic       kink_vco_en = 1'b0;
  logic [1:0] kink_force = 2'b00;
  logic       kink_cnt, kink_fb;
  real        kink_vctrl;
  dhole_model kink_dut (
    .ref_clk(1'b0), .bias_en(1'b1), .vco_en(kink_vco_en), .band(3'd2), .icode(4'd6),
    .pfd_en(1'b0), .force_sel(kink_force), .lock(1'b0), .out_gate(3'b000), .bypass(1'b0), .clk_cnt(kink_cnt),
    .fb(kink_fb), .vctrl(kink_vctrl)
  );

  real kink_fb_edges [$];
  always @(posedge kink_fb) kink_fb_edges.push_back(now());

  logic       gate_ref = 1'b0;
  logic       gate_vco_en = 1'b0;
  logic [2:0] gate_en = 3'b000;
  logic       gate_bypass = 1'b0;
  logic [2:0] gate_out;
  logic       gate_cnt, gate_fb;
  real        gate_vctrl;
  dhole_model gate_dut (
    .ref_clk(gate_ref), .bias_en(1'b1), .vco_en(gate_vco_en), .band(3'd3), .icode(4'd6),
    .pfd_en(1'b0), .force_sel(2'b00), .lock(1'b0), .out_gate(gate_en), .bypass(gate_bypass), .clk_cnt(gate_cnt),
    .fb(gate_fb), .clk_2g0(gate_out[0]), .clk_1g0(gate_out[1]), .clk_0g5(gate_out[2]), .vctrl(gate_vctrl)
  );

  // every output edge, as its time and the output's index and new level
  real gate_times [$];
  int  gate_edges [$];
  always @(gate_out[0]) begin gate_times.push_back(now()); gate_edges.push_back(gate_out[0]); end
  always @(gate_out[1]) begin gate_times.push_back(now()); gate_edges.push_back(2 + gate_out[1]); end
  always @(gate_out[2]) begin gate_times.push_back(now()); gate_edges.push_back(4 + gate_out[2]); end

  // filter and detector alone

  real        filter_current = 0.0;
  real        filter_tap = 0.0;
  real        filter_conductance = 0.0;
  logic [1:0] filter_sample = 2'b00;
  real        filter_vctrl, filter_c1;
  int         filter_solution;
  real        filter_origin;
  real        filter_rate [0:1];
  real        filter_state [0:1];
  real        filter_drive [0:1];
  lpf_model filter (
    .current(filter_current), .tap_voltage(filter_tap), .tap_conductance(filter_conductance),
    .sample(filter_sample), .vctrl(filter_vctrl), .v_c1(filter_c1), .solution(filter_solution),
    .origin(filter_origin), .rate(filter_rate), .state(filter_state), .drive(filter_drive)
  );

  // refreshes filter.vctrl and filter.v_c1 at the present time
  task automatic sample_filter();
    filter_sample[0] = 1'b1;
    #0;
    filter_sample[0] = 1'b0;
  endtask

  logic pfd_ref = 1'b0;
  logic pfd_fb = 1'b0;
  logic pfd_enable = 1'b0;
  logic pfd_up, pfd_dn;
  pfd_model pfd (.ref_clk(pfd_ref), .fb(pfd_fb), .enable(pfd_enable), .up(pfd_up), .dn(pfd_dn));

  real up_rise, up_fall, dn_rise, dn_fall;
  always @(posedge pfd_up) up_rise = now();
  always @(negedge pfd_up) up_fall = now();
  always @(posedge pfd_dn) dn_rise = now();
  always @(negedge pfd_dn) dn_fall = now();

  // cases

  // fb period 32/f and clk_cnt at VCO/16 with constant vctrl
  task automatic open_loop_case(input int band, input real v, input real shift);
    real start, f, period, worst, mean, offset, nominal, spread_sum, spread_square, sigma;
    int edges;

    open_band = band;
    open_vco_en = 1'b1;
    if (shift != 0.0)
      open_dut.shift_frequency(shift);
    start = now() + 5 * NS;
    open_dut.preset(v, v, start);
    wait_until(start - 1 * NS);
    open_fb_edges.delete();
    open_cnt_edges.delete();
    wait_until(start + 128 * REFERENCE_PERIOD);

    f = nominal_frequency(band, v) + shift;
    period = 32.0 / f;
    worst = magnitude(open_fb_edges[0] - start);
    for (int k = 1; k < open_fb_edges.size(); k++)
      if (magnitude(open_fb_edges[k] - open_fb_edges[k - 1] - period) > worst)
        worst = magnitude(open_fb_edges[k] - open_fb_edges[k - 1] - period);
    check($sformatf("open_loop_fb band %0d %.4f V shift %g", band, v, shift),
          open_fb_edges.size() >= $rtoi(128 * REFERENCE_PERIOD / period) && worst < 5e-15,
          $sformatf("%0d fb edges, period %.6f ps expected, worst error %.3g s", open_fb_edges.size(),
                    period / PS, worst));

    // rising clk_cnt at every fb edge and half way between, each moved by at most half the spread
    edges = 0;
    worst = 0.0;
    spread_sum = 0.0;
    spread_square = 0.0;
    for (int k = 0; k < open_cnt_edges.size(); k++) begin
      nominal = start + k * period / 2;
      offset = open_cnt_edges[k] - nominal;
      if (magnitude(offset) > worst)
        worst = magnitude(offset);
      spread_sum += offset;
      spread_square += offset * offset;
      edges++;
    end
    mean = spread_sum / edges;
    sigma = $sqrt(spread_square / edges - mean * mean);
    mean = (open_cnt_edges[edges - 1] - open_cnt_edges[0]) / (edges - 1);
    check($sformatf("open_loop_clk_cnt band %0d", band),
          edges >= 2 * open_fb_edges.size() - 1 && worst <= SPREAD / 2 + 2e-15 && sigma > 0.2 * SPREAD && sigma < 0.38 * SPREAD
          && magnitude(mean - 16.0 / f) < SPREAD / (edges - 1),
          $sformatf("%0d edges, mean period %.4f ps (16/f %.4f ps), largest move %.2f ps, rms %.2f ps",
                    edges, mean / PS, 16.0 / f / PS, worst / PS, sigma / PS));
    if (shift == 0.0 && band == 3)
      $display("clk_cnt_offsets_ps = %.6f %.6f %.6f", (open_cnt_edges[0] - start) / PS,
               (open_cnt_edges[1] - start - period / 2) / PS, (open_cnt_edges[2] - start - period) / PS);
  endtask

  // constant current into R-C1-C2 from rest: the charge ramps on C1 + C2, and vctrl - v_c1
  // settles to I R C1 / (C1 + C2) with tau = R C1 C2 / (C1 + C2)
  task automatic filter_current_case();
    real start, current, tau, t, ramp, difference, error_vctrl, error_c1, worst;
    real times [0:4];

    times[0] = 1 * NS;
    times[1] = 5 * NS;
    times[2] = 14 * NS;
    times[3] = 60 * NS;
    times[4] = 300 * NS;
    current = 400e-6;
    tau = R * C1 * C2 / (C1 + C2);
    filter.configure(R, C1, C2);
    start = now();
    filter.preset(0.9, 0.9);
    filter_current = current;
    worst = 0.0;
    for (int k = 0; k < 5; k++) begin
      wait_until(start + times[k]);
      sample_filter();
      t = times[k];
      ramp = 0.9 + current * t / (C1 + C2);
      difference = current * R * C1 / (C1 + C2) * (1.0 - $exp(-t / tau));
      error_vctrl = filter.vctrl - (ramp + difference * C1 / (C1 + C2));
      error_c1 = filter.v_c1 - (ramp - difference * C2 / (C1 + C2));
      if (magnitude(error_vctrl) > worst)
        worst = magnitude(error_vctrl);
      if (magnitude(error_c1) > worst)
        worst = magnitude(error_c1);
    end
    check("filter_current_ramp", worst < 1e-9,
          $sformatf("vctrl and v_c1 against the analytic ramp, worst %.3g V, tau %.4f ns", worst, tau / NS));

    // with the current off the difference decays with the same tau and the mean holds
    filter_current = 0.0;
    #0;
    sample_filter();
    start = now();
    difference = filter.vctrl - filter.v_c1;
    ramp = (C1 * filter.v_c1 + C2 * filter.vctrl) / (C1 + C2);
    wait_until(start + tau);
    sample_filter();
    check("filter_current_settle",
          magnitude((filter.vctrl - filter.v_c1) / difference - $exp(-1.0)) < 1e-7
          && magnitude((C1 * filter.v_c1 + C2 * filter.vctrl) / (C1 + C2) - ramp) < 1e-12,
          $sformatf("difference after one tau %.9f of its start, e^-1 expected", (filter.vctrl - filter.v_c1) / difference));
    filter_current = 0.0;
  endtask

  // forced tap through its source resistance, against a fourth-order Runge-Kutta run of the
  // same circuit and against the time constant (R + Rs) C1
  function automatic real forced_c1_slope(input real x1, input real x2);
    return (x2 - x1) / (R * C1);
  endfunction

  function automatic real forced_vctrl_slope(input real x1, input real x2);
    return ((HIGH_TAP - x2) / SOURCE_R - (x2 - x1) / R) / C2;
  endfunction

  task automatic filter_forced_case();
    real start, x1, x2, k1 [0:3], k2 [0:3], h, t, worst, ratio, tau;

    filter.configure(R, C1, C2);
    start = now();
    filter.preset(0.45, 0.45);
    filter_tap = HIGH_TAP;
    filter_conductance = 1.0 / SOURCE_R;

    // 10 ps steps while the fast mode lasts, then 1 ns
    x1 = 0.45;
    x2 = 0.45;
    t = 0.0;
    worst = 0.0;
    for (int n = 1; n <= 5000; n++) begin
      h = (n <= 2000) ? 10 * PS : 1 * NS;
      k1[0] = forced_c1_slope(x1, x2);
      k2[0] = forced_vctrl_slope(x1, x2);
      k1[1] = forced_c1_slope(x1 + h / 2 * k1[0], x2 + h / 2 * k2[0]);
      k2[1] = forced_vctrl_slope(x1 + h / 2 * k1[0], x2 + h / 2 * k2[0]);
      k1[2] = forced_c1_slope(x1 + h / 2 * k1[1], x2 + h / 2 * k2[1]);
      k2[2] = forced_vctrl_slope(x1 + h / 2 * k1[1], x2 + h / 2 * k2[1]);
      k1[3] = forced_c1_slope(x1 + h * k1[2], x2 + h * k2[2]);
      k2[3] = forced_vctrl_slope(x1 + h * k1[2], x2 + h * k2[2]);
      x1 += h / 6 * (k1[0] + 2 * k1[1] + 2 * k1[2] + k1[3]);
      x2 += h / 6 * (k2[0] + 2 * k2[1] + 2 * k2[2] + k2[3]);
      t += h;
      if (n == 50 || n == 500 || n == 2000 || n == 2100 || n == 2500 || n == 5000) begin
        wait_until(start + t);
        sample_filter();
        if (magnitude(filter.v_c1 - x1) > worst)
          worst = magnitude(filter.v_c1 - x1);
        if (magnitude(filter.vctrl - x2) > worst)
          worst = magnitude(filter.vctrl - x2);
      end
    end
    check("filter_forced_rk4", worst < 1e-7,
          $sformatf("v_c1 and vctrl against Runge-Kutta over 3 us, worst %.3g V", worst));

    tau = (R + SOURCE_R) * C1;
    filter.preset(0.45, 0.45);
    start = now();
    wait_until(start + tau);
    sample_filter();
    ratio = (filter.v_c1 - HIGH_TAP) / (0.45 - HIGH_TAP);
    check("filter_forced_tau", magnitude(ratio - $exp(-1.0)) < 0.01 * $exp(-1.0),
          $sformatf("v_c1 has %.5f of its step left after (R + Rs) C1 = %.1f ns, %.5f expected", ratio, tau / NS, $exp(-1.0)));
    filter_tap = 0.0;
    filter_conductance = 0.0;
  endtask

  // UP width is the phase difference plus the reset pulse, both orders
  task automatic detector_case(input real lead, input bit reference_first);
    real start;
    pfd.configure(RESET);
    pfd_enable = 1'b1;
    #1000;
    start = now();
    if (reference_first) begin
      pfd_ref = 1'b1;
      #(lead / PS) pfd_fb = 1'b1;
    end else begin
      pfd_fb = 1'b1;
      #(lead / PS) pfd_ref = 1'b1;
    end
    #1000;
    pfd_ref = 1'b0;
    pfd_fb = 1'b0;
    if (reference_first)
      check("detector_reference_first",
            magnitude(up_fall - up_rise - (lead + RESET)) < 2e-15 && magnitude(dn_fall - dn_rise - RESET) < 2e-15
            && magnitude(up_rise - start) < 2e-15,
            $sformatf("UP %.3f ps and DN %.3f ps for a %.1f ps lead", (up_fall - up_rise) / PS, (dn_fall - dn_rise) / PS, lead / PS));
    else
      check("detector_feedback_first",
            magnitude(dn_fall - dn_rise - (lead + RESET)) < 2e-15 && magnitude(up_fall - up_rise - RESET) < 2e-15
            && magnitude(dn_rise - start) < 2e-15,
            $sformatf("DN %.3f ps and UP %.3f ps for a %.1f ps lead", (dn_fall - dn_rise) / PS, (up_fall - up_rise) / PS, lead / PS));
  endtask

  task automatic detector_reset_case();
    pfd_enable = 1'b0;
    #1000;
    pfd_ref = 1'b1;
    #1000;
    check("detector_held_in_reset", pfd_up === 1'b0 && pfd_dn === 1'b0, $sformatf("up %b dn %b with enable low", pfd_up, pfd_dn));
    pfd_ref = 1'b0;
  endtask

  // one detector pulse pair from lock: the net charge is I times the lead, sunk when the
  // reference comes first, so vctrl falls and the frequency rises
  task automatic sign_case(input bit reference_first);
    real v0, first_fb, reference, settled, expected, period;
    v0 = 1.0375;
    loop_vco_en = 1'b1;
    first_fb = now() + 10 * NS;
    loop_dut.preset(v0, v0, first_fb);
    reference = reference_first ? first_fb - 200 * PS : first_fb + 200 * PS;
    wait_until(first_fb - 2 * NS);
    loop_pfd_en = 1'b1;
    wait_until(reference);
    loop_ref = 1'b1;
    wait_until((reference_first ? first_fb : reference) + RESET + 100 * PS);
    loop_pfd_en = 1'b0;
    loop_ref = 1'b0;
    wait_until(now() + 200 * NS);
    loop_fb_edges.delete();
    wait_until(now() + 3 * REFERENCE_PERIOD);
    settled = loop_dut.lpf.v_c1;
    expected = (reference_first ? -1.0 : 1.0) * 400e-6 * 200 * PS / (C1 + C2);
    period = loop_fb_edges[2] - loop_fb_edges[1];
    check(reference_first ? "sign_reference_first" : "sign_feedback_first",
          magnitude(settled - v0 - expected) < 1e-7 && magnitude(loop_vctrl - settled) < 1e-7
          && (reference_first ? period < REFERENCE_PERIOD - 0.2 * PS : period > REFERENCE_PERIOD + 0.2 * PS),
          $sformatf("vctrl moved %.4f mV (%.4f mV expected), fb period %.4f ps",
                    (settled - v0) * 1e3, expected * 1e3, period / PS));
  endtask

  // forced to the middle tap, then released: the loop must settle at the lock point
  task automatic closed_loop_case();
    real start, worst, period;
    int n;
    loop_vco_en = 1'b1;
    start = now();
    loop_dut.preset(1.0375, 1.0375, start + 5 * NS);
    loop_force = 2'b10;
    wait_until(start + 2e-6);
    fork
      begin
        for (int k = 0; k < 600; k++) begin
          loop_ref = 1'b1;
          #(REFERENCE_PERIOD / 2 / PS);
          loop_ref = 1'b0;
          #(REFERENCE_PERIOD / 2 / PS);
        end
      end
      begin
        #(REFERENCE_PERIOD / 4 / PS);
        loop_force = 2'b00;
        loop_pfd_en = 1'b1;
      end
    join
    loop_pfd_en = 1'b0;

    // the last 8 reference edges against their feedback edges
    worst = 0.0;
    n = loop_ref_edges.size();
    for (int k = n - 8; k < n; k++)
      foreach (loop_fb_edges[m])
        if (magnitude(loop_fb_edges[m] - loop_ref_edges[k]) < REFERENCE_PERIOD / 4
            && magnitude(loop_fb_edges[m] - loop_ref_edges[k]) > worst)
          worst = magnitude(loop_fb_edges[m] - loop_ref_edges[k]);
    period = loop_fb_edges[loop_fb_edges.size() - 1] - loop_fb_edges[loop_fb_edges.size() - 2];
    check("closed_loop_lock",
          magnitude(loop_vctrl - 1.0375) < 1e-3 && worst < 1 * PS && magnitude(period - REFERENCE_PERIOD) < 0.05 * PS
          && loop_dut.errors == 0,
          $sformatf("vctrl %.5f V (1.0375 V at lock), largest phase error %.3f ps, fb period %.4f ps, %0d model errors",
                    loop_vctrl, worst / PS, period / PS, loop_dut.errors));
    loop_vco_en = 1'b0;
  endtask

  // each assertion provoked once, and its neighbours left quiet
  task automatic assertion_case();
    int errors_before;
    check_vco_en = 1'b1;
    check_dut.preset(0.9, 0.9, now() + 5 * NS);
    #1000;

    errors_before = check_dut.errors;
    check_lock = 1'b1;
    #1000;
    check_dut.preset(0.9, 0.9, now() + 5 * NS);
    #1000;
    check("assert_vctrl_quiet", check_dut.errors == errors_before, "vctrl 0.9 V with lock high");
    $display("note: one vctrl error expected");
    check_dut.preset(1.35, 1.35, now() + 5 * NS);
    #1000;
    check("assert_vctrl_range", check_dut.errors == errors_before + 1, $sformatf("%0d errors for vctrl 1.35 V with lock high", check_dut.errors - errors_before));
    check_dut.preset(0.9, 0.9, now() + 5 * NS);
    check_lock = 1'b0;
    #1000;

    errors_before = check_dut.errors;
    check_band = 3'd4;
    check_icode = 4'd7;
    #1000;
    check_pfd_en = 1'b1;
    #1000;
    check_pfd_en = 1'b0;
    check_band = 3'd5;
    #1000;
    check("assert_codes_quiet", check_dut.errors == errors_before, "codes changed with pfd_en low, and on the edge that opens the loop");
    $display("note: two code errors expected");
    check_pfd_en = 1'b1;
    #1000;
    check_band = 3'd3;
    #1000;
    check_icode = 4'd6;
    #1000;
    check_pfd_en = 1'b0;
    check("assert_codes_closed", check_dut.errors == errors_before + 2, $sformatf("%0d errors for band and icode changed with pfd_en high", check_dut.errors - errors_before));

    errors_before = check_dut.errors;
    $display("note: one overlap error expected");
    force check_dut.pfd_up = 1'b1;
    force check_dut.pfd_dn = 1'b1;
    #1000;
    release check_dut.pfd_up;
    release check_dut.pfd_dn;
    #1000;
    check("assert_overlap", check_dut.errors == errors_before + 1, $sformatf("%0d errors for UP and DN both high for 1 ns", check_dut.errors - errors_before));
    check_vco_en = 1'b0;
  endtask

  // tuning curve with kinks, vctrl falling fast through one point between two edges and rising
  // slowly back through it, against a Runge-Kutta run of filter and phase
  real kink_vctrl_points [0:5];
  real kink_frequency_points [0:5];

  function automatic real kink_frequency(input real v);
    int i;
    i = 0;
    while (i < 4 && v >= kink_vctrl_points[i + 1])
      i++;
    return kink_frequency_points[i] + (kink_frequency_points[i + 1] - kink_frequency_points[i])
         * (v - kink_vctrl_points[i]) / (kink_vctrl_points[i + 1] - kink_vctrl_points[i]);
  endfunction

  task automatic write_kinked_file(input string path);
    int file;
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "unit_tb: cannot write %s", path);
    $fdisplay(file, "vdd 1.8");
    $fdisplay(file, "temp 27");
    $fdisplay(file, "vco_vctrl %g %g %g %g %g %g", kink_vctrl_points[0], kink_vctrl_points[1], kink_vctrl_points[2],
              kink_vctrl_points[3], kink_vctrl_points[4], kink_vctrl_points[5]);
    for (int b = 0; b < 8; b++)
      $fdisplay(file, "vco_band%0d %.9e %.9e %.9e %.9e %.9e %.9e", b,
                kink_frequency_points[0] + 45e6 * (2 - b), kink_frequency_points[1] + 45e6 * (2 - b),
                kink_frequency_points[2] + 45e6 * (2 - b), kink_frequency_points[3] + 45e6 * (2 - b),
                kink_frequency_points[4] + 45e6 * (2 - b), kink_frequency_points[5] + 45e6 * (2 - b));
    $fdisplay(file, "pump_vctrl 0.2 1.6");
    for (int code = 0; code < 16; code++)
      $fdisplay(file, "pump_source%0d %g %g", code, 20e-6 * (14 + code), 20e-6 * (14 + code));
    for (int code = 0; code < 16; code++)
      $fdisplay(file, "pump_sink%0d %g %g", code, 20e-6 * (14 + code), 20e-6 * (14 + code));
    $fdisplay(file, "filter_r %g", R);
    $fdisplay(file, "filter_c1 %g", C1);
    $fdisplay(file, "filter_c2 %g", C2);
    $fdisplay(file, "vforce_tap 0.45 0.846 %g", HIGH_TAP);
    $fdisplay(file, "vforce_r %g", SOURCE_R);
    $fdisplay(file, "pfd_reset %g", RESET);
    $fdisplay(file, "div_delay %g", DIV_DELAY);
    $fclose(file);
  endtask

  real predicted [$];

  task automatic kinked_curve_case();
    real start, first_fb, h, t, x1, x2, phase, f0, f1, worst, target, s, value;
    real k1 [0:3], k2 [0:3], k3 [0:3];
    real previous_phase, previous_frequency;
    int steps;

    kink_vctrl_points[0] = 0.2;
    kink_vctrl_points[1] = 0.5;
    kink_vctrl_points[2] = 0.8;
    kink_vctrl_points[3] = 1.0;
    kink_vctrl_points[4] = 1.2;
    kink_vctrl_points[5] = 1.4;
    kink_frequency_points[0] = 4.100e9;
    kink_frequency_points[1] = 4.070e9;
    kink_frequency_points[2] = 4.025e9;
    kink_frequency_points[3] = 4.000e9;
    kink_frequency_points[4] = 3.988e9;
    kink_frequency_points[5] = 3.928e9;
    write_kinked_file("kinked_params.txt");
    kink_dut.load("kinked_params.txt");

    kink_vco_en = 1'b1;
    start = now();
    first_fb = start + 1 * NS;
    kink_force = 2'b11;
    kink_dut.preset(0.45, 1.38, first_fb);
    wait_until(first_fb - 200 * PS);
    kink_fb_edges.delete();

    // phase in cycles from the preset time, Runge-Kutta with 5 ps steps through the fast
    // transient and 200 ps after it
    x1 = 0.45;
    x2 = 1.38;
    phase = 0.0;
    steps = 6950;
    target = -1.0;
    t = 0.0;
    for (int n = 1; n <= steps; n++) begin
      h = (n <= 2000) ? 5 * PS : 200 * PS;
      previous_phase = phase;
      previous_frequency = kink_frequency(x2);
      k1[0] = forced_c1_slope(x1, x2);
      k2[0] = forced_vctrl_slope(x1, x2);
      k3[0] = kink_frequency(x2);
      k1[1] = forced_c1_slope(x1 + h / 2 * k1[0], x2 + h / 2 * k2[0]);
      k2[1] = forced_vctrl_slope(x1 + h / 2 * k1[0], x2 + h / 2 * k2[0]);
      k3[1] = kink_frequency(x2 + h / 2 * k2[0]);
      k1[2] = forced_c1_slope(x1 + h / 2 * k1[1], x2 + h / 2 * k2[1]);
      k2[2] = forced_vctrl_slope(x1 + h / 2 * k1[1], x2 + h / 2 * k2[1]);
      k3[2] = kink_frequency(x2 + h / 2 * k2[1]);
      k1[3] = forced_c1_slope(x1 + h * k1[2], x2 + h * k2[2]);
      k2[3] = forced_vctrl_slope(x1 + h * k1[2], x2 + h * k2[2]);
      k3[3] = kink_frequency(x2 + h * k2[2]);
      x1 += h / 6 * (k1[0] + 2 * k1[1] + 2 * k1[2] + k1[3]);
      x2 += h / 6 * (k2[0] + 2 * k2[1] + 2 * k2[2] + k2[3]);
      phase += h / 6 * (k3[0] + 2 * k3[1] + 2 * k3[2] + k3[3]);

      // the phase at the first oscillator edge sets the phase of all later ones; crossings are
      // placed on the cubic through both ends and their slopes
      f0 = previous_frequency;
      f1 = kink_frequency(x2);
      if (target < 0.0 && t + h >= first_fb - DIV_DELAY - start) begin
        s = (first_fb - DIV_DELAY - start - t) / h;
        target = (2 * s * s * s - 3 * s * s + 1) * previous_phase + (s * s * s - 2 * s * s + s) * h * f0
               + (-2 * s * s * s + 3 * s * s) * phase + (s * s * s - s * s) * h * f1 + 32.0;
      end
      while (target >= 0.0 && phase >= target) begin
        s = (target - previous_phase) / (phase - previous_phase);
        for (int m = 0; m < 8; m++) begin
          value = (2 * s * s * s - 3 * s * s + 1) * previous_phase + (s * s * s - 2 * s * s + s) * h * f0
                + (-2 * s * s * s + 3 * s * s) * phase + (s * s * s - s * s) * h * f1 - target;
          s -= value / (((6 * s * s - 6 * s) * previous_phase + (3 * s * s - 4 * s + 1) * h * f0
                       + (-6 * s * s + 6 * s) * phase + (3 * s * s - 2 * s) * h * f1));
        end
        predicted.push_back(start + t + s * h + DIV_DELAY);
        target += 32.0;
      end
      t += h;
    end

    wait_until(start + t);
    worst = magnitude(kink_fb_edges[0] - first_fb);
    for (int k = 0; k < predicted.size() && k + 1 < kink_fb_edges.size(); k++)
      if (magnitude(kink_fb_edges[k + 1] - predicted[k]) > worst)
        worst = magnitude(kink_fb_edges[k + 1] - predicted[k]);
    check("kinked_curve_phase",
          predicted.size() > 120 && kink_fb_edges.size() >= predicted.size() + 1 && worst < 2e-15,
          $sformatf("%0d fb edges against Runge-Kutta over 1 us, worst %.3g s, vctrl ends at %.4f V",
                    predicted.size(), worst, x2));
    kink_vco_en = 1'b0;
    kink_force = 2'b00;
  endtask

  // phase integral over a segment that falls through two table points, turns and rises back
  // through one, against Simpson's rule between crossings found by bisection
  logic [2:0] integral_band = 3'd0;
  int         integral_solution = 0;
  real        integral_origin = 0.0;
  real        integral_rate [0:1];
  real        integral_state [0:1];
  real        integral_drive [0:1];
  logic       integral_phase;
  vco_model integral_vco (
    .enable(1'b0), .pumping(1'b0), .band(integral_band), .solution(integral_solution), .origin(integral_origin),
    .rate(integral_rate), .state(integral_state), .drive(integral_drive), .phase(integral_phase)
  );

  real integral_vctrl_points [0:4];
  real integral_frequency_points [0:4];

  function automatic real integral_voltage(input real t);
    return 1.0 + 0.3 * $exp(-1e9 * t) + 2e7 * t;
  endfunction

  function automatic real integral_frequency(input real t);
    real v;
    int i;
    v = integral_voltage(t);
    i = 0;
    while (i < 3 && v >= integral_vctrl_points[i + 1])
      i++;
    return integral_frequency_points[i] + (integral_frequency_points[i + 1] - integral_frequency_points[i])
         * (v - integral_vctrl_points[i]) / (integral_vctrl_points[i + 1] - integral_vctrl_points[i]);
  endfunction

  function automatic real simpson(input real ta, input real tb);
    real h, sum;
    h = (tb - ta) / 200;
    sum = integral_frequency(ta) + integral_frequency(tb);
    for (int k = 1; k < 200; k++)
      sum += (k % 2 == 1 ? 4.0 : 2.0) * integral_frequency(ta + k * h);
    return sum * h / 3;
  endfunction

  real crossings [$];

  function automatic real reference_cycles(input real ta, input real tb);
    real h, lo, hi, mid, total, t;
    crossings.delete();
    h = (tb - ta) / 1000;
    for (int k = 0; k < 1000; k++)
      for (int p = 1; p < 4; p++)
        if ((integral_voltage(ta + k * h) - integral_vctrl_points[p]) * (integral_voltage(ta + (k + 1) * h) - integral_vctrl_points[p]) < 0.0) begin
          lo = ta + k * h;
          hi = lo + h;
          for (int n = 0; n < 80; n++) begin
            mid = (lo + hi) / 2;
            if ((integral_voltage(lo) - integral_vctrl_points[p]) * (integral_voltage(mid) - integral_vctrl_points[p]) <= 0.0)
              hi = mid;
            else
              lo = mid;
          end
          crossings.push_back((lo + hi) / 2);
          for (int m = crossings.size() - 1; m > 0 && crossings[m] < crossings[m - 1]; m--) begin
            mid = crossings[m];
            crossings[m] = crossings[m - 1];
            crossings[m - 1] = mid;
          end
        end
    total = 0.0;
    t = ta;
    foreach (crossings[k]) begin
      total += simpson(t, crossings[k]);
      t = crossings[k];
    end
    return total + simpson(t, tb);
  endfunction

  task automatic phase_integral_case(input real ta, input real tb, input int expected_crossings);
    real model, reference;
    integral_vctrl_points[0] = 0.8;
    integral_vctrl_points[1] = 1.06;
    integral_vctrl_points[2] = 1.1;
    integral_vctrl_points[3] = 1.2;
    integral_vctrl_points[4] = 1.5;
    integral_frequency_points[0] = 4.050e9;
    integral_frequency_points[1] = 4.020e9;
    integral_frequency_points[2] = 4.015e9;
    integral_frequency_points[3] = 3.995e9;
    integral_frequency_points[4] = 3.965e9;
    integral_vco.set_size(5);
    for (int k = 0; k < 5; k++) begin
      integral_vco.set_point(k, integral_vctrl_points[k]);
      integral_vco.set_frequency(0, k, integral_frequency_points[k]);
    end
    integral_vco.restart();

    // vctrl = 1.0 + 0.3 e^(-t / 1 ns) + 2e7 t, lowest (1.074 V) at 2.7 ns
    integral_origin = now();
    integral_rate[0] = -1e9;
    integral_state[0] = 0.3;
    integral_drive[0] = 0.0;
    integral_rate[1] = 0.0;
    integral_state[1] = 1.0;
    integral_drive[1] = 2e7;
    integral_solution++;
    #0.001;

    model = integral_vco.cycles(ta, tb);
    reference = reference_cycles(ta, tb);
    check($sformatf("phase_integral %.1f to %.1f ns", ta / NS, tb / NS),
          magnitude(model - reference) < 1e-9 && crossings.size() == expected_crossings,
          $sformatf("%.12f cycles, Simpson %.12f cycles over %0d crossings", model, reference, crossings.size()));
  endtask

  // high and low times of one output from begin_time to end_time, between its first and last edge there
  task automatic gate_pulses(input int index, input real begin_time, input real end_time, output int rises,
                             output real shortest, output real longest, output real first, output real last);
    real previous;
    rises = 0;
    shortest = 1.0;
    longest = 0.0;
    first = -1.0;
    last = -1.0;
    previous = -1.0;
    foreach (gate_times[k])
      if (gate_edges[k] / 2 == index && gate_times[k] >= begin_time && gate_times[k] <= end_time) begin
        if (gate_edges[k] % 2 == 1)
          rises++;
        if (previous >= 0.0) begin
          if (gate_times[k] - previous < shortest)
            shortest = gate_times[k] - previous;
          if (gate_times[k] - previous > longest)
            longest = gate_times[k] - previous;
        end else begin
          first = gate_edges[k] % 2 == 1 ? gate_times[k] : -gate_times[k];
        end
        previous = gate_times[k];
        last = gate_edges[k] % 2 == 1 ? gate_times[k] : -gate_times[k];
      end
  endtask

  // the three outputs at 4.0 GHz through their gates, then the reference in bypass, and the gates
  // cleared with the oscillator off; an edge time is negative for a fall
  task automatic output_case();
    real start, opened, closed, half, shortest, longest, first, last;
    int  rises;
    bit  divided, whole, bypassed, cleared;
    fork
      forever #(REFERENCE_PERIOD / 2 / PS) gate_ref = ~gate_ref;
    join_none
    gate_dut.load(params);
    gate_dut.enable_outputs();
    gate_vco_en = 1'b1;
    start = now();
    gate_dut.preset(1.0375, 1.0375, start + 5 * NS);

    wait_until(start + 50.123 * NS);
    opened = now();
    gate_en = 3'b111;
    wait_until(start + 150.377 * NS);
    closed = now();
    gate_en = 3'b000;
    wait_until(start + 200 * NS);

    divided = 1'b1;
    whole = 1'b1;
    for (int i = 0; i < 3; i++) begin
      half = 250 * PS * (1 << i);
      gate_pulses(i, start, opened, rises, shortest, longest, first, last);
      divided &= rises == 0 && first < 0.0;
      gate_pulses(i, opened, closed, rises, shortest, longest, first, last);
      divided &= magnitude(shortest - half) < 0.01 * PS && magnitude(longest - half) < 0.01 * PS
                 && rises >= $rtoi((closed - opened) / (2 * half)) - 2;
      $display("output %0d: %0d rises, high and low %.4f to %.4f ps, first rise %.1f ps after the gate opened",
               i, rises, shortest / PS, longest / PS, (first - opened) / PS);
      gate_pulses(i, opened, start + 200 * NS, rises, shortest, longest, first, last);
      whole &= first > opened && first < opened + 4 * half + 0.5 * NS && last < 0.0 && -last > closed
               && -last < closed + 4 * half + 0.5 * NS && magnitude(shortest - half) < 0.01 * PS;
    end
    check("outputs_divided", divided, "VCO/2, VCO/4 and VCO/8 with the gates open, high and low half a period each");
    check("outputs_whole_pulses", whole, "first and last pulses whole, within two periods of the gate");

    gate_bypass = 1'b1;
    wait_until(start + 250 * NS);
    opened = now();
    gate_en = 3'b111;
    wait_until(start + 260 * NS);
    gate_vco_en = 1'b0;
    wait_until(start + 350 * NS);
    closed = now();
    gate_en = 3'b000;
    bypassed = 1'b1;
    for (int i = 0; i < 3; i++) begin
      gate_pulses(i, start + 200 * NS, closed, rises, shortest, longest, first, last);
      bypassed &= rises >= 10 && magnitude(shortest - REFERENCE_PERIOD / 2) < 0.01 * PS
                  && magnitude(longest - REFERENCE_PERIOD / 2) < 0.01 * PS && first > opened;
    end
    check("outputs_bypass", bypassed, "the reference on every output in bypass, the oscillator stopped after 10 ns");

    wait_until(start + 380 * NS);
    gate_bypass = 1'b0;
    wait_until(start + 400 * NS);
    gate_en = 3'b111;
    wait_until(start + 450 * NS);
    cleared = 1'b1;
    for (int i = 0; i < 3; i++) begin
      gate_pulses(i, closed + REFERENCE_PERIOD * 1.5, start + 450 * NS, rises, shortest, longest, first, last);
      cleared &= first == -1.0 && gate_dut.gate_pass[i] === 1'b0;
    end
    check("outputs_cleared", cleared, "outputs low with the gate open, the oscillator off and bypass clear");
    disable fork;
  endtask

  function automatic bit selected(input string name);
    return only == "" || only == name;
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", params))
      $fatal(1, "unit_tb: +params=FILE is required");
    if (!$value$plusargs("case=%s", only))
      only = "";
    open_dut.load(params);
    loop_dut.load(params);
    check_dut.load(params);
    #1000;

    if (selected("open_loop")) begin
      open_loop_case(3, 1.0375, 0.0);
      open_loop_case(6, 0.55, 0.0);
      open_loop_case(6, 0.55, 10e6);
      open_vco_en = 1'b0;
    end
    if (selected("filter")) begin
      filter_current_case();
      filter_forced_case();
    end
    if (selected("detector")) begin
      detector_case(300 * PS, 1'b1);
      detector_case(170 * PS, 1'b0);
      detector_reset_case();
    end
    if (selected("sign")) begin
      sign_case(1'b1);
      sign_case(1'b0);
      loop_vco_en = 1'b0;
    end
    if (selected("closed_loop"))
      closed_loop_case();
    if (selected("assertions"))
      assertion_case();
    if (selected("phase_integral")) begin
      phase_integral_case(0.0, 8 * NS, 3);
      phase_integral_case(1 * NS, 6 * NS, 2);
    end
    if (selected("kinked_curve"))
      kinked_curve_case();
    if (selected("outputs"))
      output_case();

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "unit_tb: %0d checks failed", failures);
    $finish(0);
  end

endmodule
