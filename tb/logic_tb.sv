`timescale 1ps/1fs
module logic_tb;

  localparam logic [3:0] CTRL       = 4'h0;
  localparam logic [3:0] BAND       = 4'h1;
  localparam logic [3:0] ICODE      = 4'h2;
  localparam logic [3:0] STATUS     = 4'h3;
  localparam logic [3:0] COUNT_LOW  = 4'h4;
  localparam logic [3:0] COUNT_HIGH = 4'h5;
  localparam logic [3:0] OUTPUTS    = 4'h6;

  localparam logic [7:0] ENABLE     = 8'h01;
  localparam logic [7:0] AUTO_RECAL = 8'h02;
  localparam logic [7:0] MANUAL     = 8'h04;
  localparam logic [7:0] BYPASS     = 8'h08;
  localparam logic [7:0] ALL_OUTPUTS = 8'h07;

  localparam logic [1:0] FORCE_OFF  = 2'b00;
  localparam logic [1:0] FORCE_LOW  = 2'b01;
  localparam logic [1:0] FORCE_MID  = 2'b10;
  localparam logic [1:0] FORCE_HIGH = 2'b11;

  localparam real LOCK_LIMIT_US = 50.0;
  localparam real K             = 1460.0;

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
  logic [2:0] out_gate;
  logic       bypass;
  logic       clk_2g0, clk_1g0, clk_0g5;
  logic       plant_clk_cnt;
  logic       clk_cnt = 1'b0;
  logic       fb;
  real        vctrl;

  pll_ctrl dut (
    .clk_ref, .clk_cnt, .rst_n, .pclk,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .bias_en, .vco_en, .band, .icode, .pfd_en, .force_sel, .out_gate, .bypass, .lock, .cal_fail
  );

  dhole_model plant (
    .ref_clk(clk_ref), .bias_en, .vco_en, .band, .icode, .pfd_en, .force_sel, .lock, .out_gate, .bypass,
    .clk_cnt(plant_clk_cnt), .fb, .clk_2g0, .clk_1g0, .clk_0g5, .vctrl
  );

  // case setup
  string case_name;
  string plant_file;
  real   target_hz;
  real   ref_period;
  int    failures = 0;
  int    excused_errors = 0;
  int    seed = 1;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s at %0.3f us", case_name, message, $realtime * 1e-6);
    end
  endtask

  // reference clock
  initial begin
    wait (ref_period > 0.0);
    forever #(ref_period / 2.0) clk_ref = ~clk_ref;
  end

  // counter clock placement: delay and random jitter on every clk_cnt edge
  real cnt_delay  = 0.0;
  real cnt_jitter = 0.0;

  always @(plant_clk_cnt) begin
    real delay;
    delay = cnt_delay + cnt_jitter * ($urandom_range(2000) / 1000.0 - 1.0);
    clk_cnt <= #(delay) plant_clk_cnt;
  end

  // APB master on pclk, out of reset on the same edge as pll_ctrl
  logic [1:0] master_reset;
  logic       master_ready;
  realtime    write_time;

  always @(posedge pclk or negedge rst_n)
    if (!rst_n) master_reset <= 2'b00;
    else        master_reset <= {master_reset[0], 1'b1};
  assign master_ready = master_reset[1];

  `include "apb_master.svh"

  task automatic read_count(output int value);
    logic [7:0] low, high;
    apb_read(COUNT_LOW, low);
    apb_read(COUNT_HIGH, high);
    value = {high, low};
  endtask

  task automatic wait_ref(input int cycles);
    repeat (cycles) @(posedge clk_ref);
  endtask

  // plant file, read on its own so that the expected codes do not come from the model
  real plant_vdd;
  real plant_v[0:63];
  real plant_f[0:7][0:63];
  int  plant_points;
  real plant_tap[1:3];
  real plant_shift = 0.0;

  task automatic read_plant(input string path);
    int    file, index, band_index, status;
    string token, key;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    key = "";
    index = 0;
    while ($fscanf(file, "%s", token) == 1) begin
      if (token.substr(0, 0) == "#") begin
        status = $fgets(token, file);
      end else if (token[0] >= "a" && token[0] <= "z") begin
        key = token;
        index = 0;
      end else begin
        if ($sscanf(token, "%f", value) != 1) $fatal(1, "bad number %s in %s", token, path);
        if (key == "vdd") plant_vdd = value;
        else if (key == "vco_vctrl") begin plant_v[index] = value; plant_points = index + 1; end
        else if (key.len() == 9 && key.substr(0, 7) == "vco_band") begin
          status = $sscanf(key, "vco_band%d", band_index);
          plant_f[band_index][index] = value;
        end
        else if (key == "vforce_tap") plant_tap[index + 1] = value;
        index++;
      end
    end
    $fclose(file);
    if (plant_points < 2 || plant_vdd == 0.0 || plant_tap[3] == 0.0) $fatal(1, "incomplete plant file %s", path);
  endtask

  function automatic real plant_frequency(input int b, input real v);
    int i;
    for (i = 0; i < plant_points - 2; i++)
      if (v < plant_v[i + 1]) break;
    return plant_f[b][i] + (plant_f[b][i + 1] - plant_f[b][i]) * (v - plant_v[i]) / (plant_v[i + 1] - plant_v[i])
           + plant_shift;
  endfunction

  function automatic real plant_gain(input int b, input real v);
    return (plant_frequency(b, v - 0.05) - plant_frequency(b, v + 0.05)) / 0.1;
  endfunction

  function automatic bit reaches(input int b, input real hz);
    return hz <= plant_frequency(b, plant_tap[1]) && hz >= plant_frequency(b, plant_tap[3]);
  endfunction

  // expected band: the nearest middle tap within two counts of the last search window, or its
  // neighbour toward the target when the nearest cannot reach it
  function automatic bit band_expected(input int b);
    real nearest, distance, tolerance;
    int  best;
    tolerance = 2.0 * 16.0 / (512.0 * ref_period * 1e-12);
    nearest = 1e30;
    best = 0;
    for (int i = 0; i < 8; i++) begin
      distance = plant_frequency(i, plant_tap[2]) - target_hz;
      if (distance < 0) distance = -distance;
      if (distance < nearest) begin nearest = distance; best = i; end
    end
    if (reaches(best, target_hz)) begin
      distance = plant_frequency(b, plant_tap[2]) - target_hz;
      if (distance < 0) distance = -distance;
      return reaches(b, target_hz) && distance <= nearest + tolerance;
    end
    return reaches(b, target_hz) && (b == best - 1 || b == best + 1);
  endfunction

  // expected pump code from the trim difference, with two counts either way
  function automatic int code_for(input real difference);
    return $rtoi(K / difference + 0.5) - 14;
  endfunction

  task automatic code_range(input int b, output int low, output int high);
    real difference;
    int  a, c;
    difference = (plant_frequency(b, plant_tap[1]) - plant_frequency(b, plant_tap[3])) * 96.0 * ref_period * 1e-12;
    a = code_for(difference + 2.0);
    c = code_for(difference - 2.0);
    low  = a < c ? a : c;
    high = a < c ? c : a;
  endtask

  function automatic int clamp_code(input int code);
    return code < 0 ? 0 : (code > 15 ? 15 : code);
  endfunction

  // sequence monitor
  realtime enable_time, vco_time, trim_time, hold_time, release_time, lock_time;
  int      low_force_count;
  int      invariant_failures;
  logic [1:0] last_force;

  always @(posedge pclk) begin
    if (pfd_en && force_sel != FORCE_OFF) invariant_failed("loop closed with vctrl forced");
    if (vco_en && !bias_en)               invariant_failed("oscillator enabled without bias");
    if (lock && !pfd_en)                  invariant_failed("lock with the loop open");
    if (cal_fail && (pfd_en || force_sel != FORCE_MID)) invariant_failed("calibration failure without middle tap");
    if (force_sel == FORCE_LOW && last_force != FORCE_LOW) begin
      low_force_count++;
      if (low_force_count == 1) trim_time = $realtime;
    end
    if (force_sel == FORCE_MID && last_force == FORCE_HIGH) hold_time = $realtime;
    last_force <= force_sel;
  end

  always @(posedge vco_en)  vco_time = $realtime;
  always @(posedge pfd_en)  release_time = $realtime;
  always @(posedge lock)    lock_time = $realtime;

  // after a loss with the loop closed, lock stays low for 3N windows (at most 256), N being the
  // windows from the lock to the loss
  realtime lock_rise, lock_fall;
  bit      closed_since_fall = 0;
  real     relock_windows = -1.0;

  always @(negedge lock) begin
    lock_fall = $realtime;
    closed_since_fall = 1;
  end

  always @(posedge pclk) if (!pfd_en) closed_since_fall = 0;

  always @(posedge lock) begin
    real window, taken, low, least;
    window = 256.0 * ref_period;
    if (closed_since_fall) begin
      taken = (lock_fall - lock_rise) / window;
      low = ($realtime - lock_fall) / window;
      least = 3.0 * $floor(taken + 0.5) < 256.0 ? 3.0 * $floor(taken + 0.5) : 256.0;
      relock_windows = low;
      $display("%s: lock again %0.1f windows after a loss that took %0.1f", case_name, low, taken);
      check(low > least - 0.5, $sformatf("lock again after %0.1f windows, %0.0f expected", low, least));
    end
    lock_rise = $realtime;
    closed_since_fall = 0;
  end

  task automatic invariant_failed(input string message);
    invariant_failures++;
    if (invariant_failures <= 5) check(0, message);
    else failures++;
  endtask

  // phase of the feedback at the detector, worst over a watch interval
  real last_ref_edge = 0.0;
  real worst_phase = 0.0;
  bit  watch_phase = 0;

  always @(posedge clk_ref) last_ref_edge = $realtime;
  always @(posedge fb) if (watch_phase) begin
    real error;
    error = $realtime - last_ref_edge;
    if (error > ref_period / 2.0) error -= ref_period;
    if (error < 0) error = -error;
    if (error > worst_phase) worst_phase = error;
  end

  // order of the gates against the loop, from the outputs of pll_ctrl. Outside bypass the gates must
  // have been closed for 4 pclk cycles before an analog enable falls or the forcing moves, and bypass
  // moves only behind gates closed for 4 cycles that stay closed 4 cycles after it.
  localparam real QUIET_CYCLES = 4.0;

  bit      order_armed = 0;
  realtime gates_closed_time = 0.0;
  realtime bypass_time = -1e12;
  real     least_closing = 1e9;
  real     least_switch = 1e9;
  real     least_reopen = 1e9;
  int      order_failures = 0;

  function automatic real pclk_cycles(input realtime since);
    return ($realtime - since) / (2.0 * ref_period);
  endfunction

  function automatic real closed_cycles();
    return out_gate == 3'b000 ? pclk_cycles(gates_closed_time) : -1.0;
  endfunction

  task automatic order_failed(input string message);
    order_failures++;
    if (order_failures <= 5) check(0, message);
    else failures++;
  endtask

  int gate_moves = 0;

  always @(out_gate) if (order_armed) begin
    real cycles;
    gate_moves++;
    if (out_gate == 3'b000) gates_closed_time = $realtime;
    if (|out_gate && !bypass && !lock) order_failed("output gate opened without lock");
    cycles = pclk_cycles(bypass_time);
    if (|out_gate && cycles < least_reopen) least_reopen = cycles;
    if (|out_gate && cycles < QUIET_CYCLES - 0.01)
      order_failed($sformatf("output gate opened %0.1f pclk cycles after bypass switched", cycles));
  end

  always @(bypass) if (order_armed) begin
    real cycles;
    cycles = closed_cycles();
    if (cycles < least_switch) least_switch = cycles;
    if (cycles < QUIET_CYCLES - 0.01)
      order_failed($sformatf("bypass switched with the gates closed for %0.1f pclk cycles", cycles));
    bypass_time = $realtime;
  end

  task automatic check_closed(input string what);
    real cycles;
    if (!order_armed || bypass) return;
    cycles = closed_cycles();
    if (cycles < least_closing) least_closing = cycles;
    if (cycles < QUIET_CYCLES - 0.01)
      order_failed($sformatf("%s with the gates closed for %0.1f pclk cycles", what, cycles));
  endtask

  task automatic report_order();
    if (least_closing < 1e6)
      $display("%s: gates closed at least %0.1f pclk cycles before an analog enable fell or the forcing moved",
               case_name, least_closing);
    if (least_switch < 1e6)
      $display("%s: bypass switched at least %0.1f pclk cycles after the gates closed", case_name, least_switch);
    if (least_reopen < 1e6)
      $display("%s: gates opened at least %0.1f pclk cycles after bypass switched", case_name, least_reopen);
  endtask

  always @(negedge bias_en) check_closed("bias_en fell");
  always @(negedge vco_en)  check_closed("vco_en fell");
  always @(negedge pfd_en)  check_closed("pfd_en fell");
  always @(force_sel)       check_closed("force_sel moved");

  // the gates follow lock with one pclk cycle of delay
  logic lock_before = 1'b0;
  always @(posedge pclk) if (order_armed) begin
    if (|out_gate && !bypass && !(lock_before && pfd_en && force_sel == FORCE_OFF))
      order_failed("output gate open without lock in the run state");
    lock_before <= lock;
  end

  // the outputs, when the model gives them: every pulse at least half its period high and low, a
  // closed output low from one period after its gate closed, and every whole period with its gate
  // open measured outside bypass
  bit       outputs_on = 0;
  real      passed_offset = 0.0;
  int       passed_periods = 0;
  real      shortest_share = 10.0;
  int       output_rises [3];
  int       unlocked_rises = 0;
  int       pulse_failures = 0;
  localparam real PULSE_SHARE = 0.98;

  function automatic real output_period(input int index);
    return bypass ? ref_period : ref_period / 32.0 * (2 << index);
  endfunction

  task automatic pulse_failed(input string message);
    pulse_failures++;
    if (pulse_failures <= 5) check(0, message);
    else failures++;
  endtask

  logic [2:0] clock_out;
  assign clock_out = {clk_0g5, clk_1g0, clk_2g0};

  for (genvar i = 0; i < 3; i++) begin : watch
    realtime last_rise = -1.0;
    realtime last_fall = -1.0;
    realtime gate_fall = 0.0;
    bit      broken = 1;

    always @(negedge out_gate[i]) gate_fall = $realtime;
    always @(negedge plant.gate_pass[i] or bypass) broken = 1;

    always @(clock_out[i]) if (outputs_on) begin
      real half, width, period, offset;
      half = output_period(i) / 2.0;
      width = $realtime - (clock_out[i] ? last_fall : last_rise);
      if ((clock_out[i] ? last_fall : last_rise) >= 0.0) begin
        if (width / half < shortest_share) shortest_share = width / half;
        if (width < PULSE_SHARE * half)
          pulse_failed($sformatf("output %0d %s for %0.1f ps, half its period is %0.1f ps",
                                 i, clock_out[i] ? "low" : "high", width, half));
      end
      if (clock_out[i]) begin
        output_rises[i]++;
        if (!lock && !bypass) unlocked_rises++;
        if (!out_gate[i] && $realtime - gate_fall > 3.0 * half)
          pulse_failed($sformatf("output %0d pulses %0.1f ns after its gate closed",
                                 i, ($realtime - gate_fall) * 1e-3));
        if (!broken && last_rise >= 0.0) begin
          period = $realtime - last_rise;
          if (bypass) begin
            if (period > ref_period + 1.0 || period < ref_period - 1.0)
              pulse_failed($sformatf("output %0d period %0.1f ps in bypass", i, period));
          end else begin
            offset = 100.0 * (output_period(i) / period - 1.0);
            if (offset < 0.0) offset = -offset;
            if (offset > passed_offset) passed_offset = offset;
            passed_periods++;
          end
        end
        last_rise = $realtime;
        broken = 0;
      end else begin
        last_fall = $realtime;
      end
    end
  end

  // outputs seen over a window after the gates settle: the expected ones at their period, no
  // other; the retiming needs at most three of the slowest periods
  task automatic expect_outputs(input logic [2:0] mask, input bit bypassed, input string what);
    int expected;
    repeat (16) @(posedge pclk);
    check(out_gate == mask && bypass == bypassed,
          $sformatf("gates %03b and bypass %0d %s, %03b and %0d expected", out_gate, bypass, what, mask, bypassed));
    if (!outputs_on) return;
    wait_ref(3);
    for (int i = 0; i < 3; i++) output_rises[i] = 0;
    wait_ref(128);
    for (int i = 0; i < 3; i++) begin
      expected = $rtoi(128.0 * ref_period / output_period(i));
      if (mask[i])
        check(output_rises[i] >= expected - 1 && output_rises[i] <= expected + 1,
              $sformatf("output %0d gave %0d pulses %s, %0d expected", i, output_rises[i], what, expected));
      else
        check(output_rises[i] == 0,
              $sformatf("output %0d gave %0d pulses %s with its gate closed", i, output_rises[i], what));
    end
  endtask

  task automatic write_outputs(input logic [7:0] value);
    logic [7:0] read_back;
    apb_write(OUTPUTS, value);
    apb_read(OUTPUTS, read_back);
    check(read_back == value, $sformatf("OUTPUTS reads %02h after %02h was written", read_back, value));
  endtask

  // common steps
  task automatic start_case();
    plant.load(plant_file);
    read_plant(plant_file);
    ref_period = 1e12 * 32.0 / target_hz;
    #1000.0;
    rst_n = 1'b0;
    wait_ref(8);
    rst_n = 1'b1;
    wait (master_ready);
    order_armed = 1;
  endtask

  task automatic enable(input logic [7:0] control);
    apb_write(CTRL, control | ENABLE);
    enable_time = write_time;
    low_force_count = 0;
    unlocked_rises = 0;
  endtask

  task automatic wait_lock_or_fail(input real limit_us);
    realtime deadline;
    deadline = $realtime + limit_us * 1e6;
    while (!lock && !cal_fail && $realtime < deadline) @(posedge pclk);
  endtask

  task automatic check_status(input logic [7:0] expected, input string what);
    logic [7:0] value;
    apb_read(STATUS, value);
    check(value == expected, $sformatf("STATUS reads %02h, %02h expected %s", value, expected, what));
  endtask

  // trim_saturated aside
  task automatic check_status_locked(input string what);
    logic [7:0] value;
    apb_read(STATUS, value);
    check(value[3:0] == 4'b0101, $sformatf("STATUS reads %02h %s", value, what));
  endtask

  task automatic check_codes_read();
    logic [7:0] value;
    apb_read(BAND, value);
    check(value == {5'b0, band}, $sformatf("BAND reads %0d against band %0d", value, band));
    apb_read(ICODE, value);
    check(value == {4'b0, icode}, $sformatf("ICODE reads %0d against icode %0d", value, icode));
  endtask

  // lock after calibration, with the codes and the flags that the plant calls for
  task automatic check_calibrated_lock();
    int  low, high;
    bit  saturation_expected, saturation_possible;
    real lock_us;
    logic [7:0] status;
    wait_lock_or_fail(2.0 * LOCK_LIMIT_US);
    lock_us = (lock_time - enable_time) * 1e-6;
    check(!cal_fail, "calibration failed");
    check(lock, "no lock");
    check(unlocked_rises == 0, $sformatf("%0d output pulses before lock", unlocked_rises));
    if (!lock) return;

    // a second trim is never needed on a good part and adds its two windows to the budget
    check(lock_us <= LOCK_LIMIT_US + (low_force_count - 1) * 3200.0 * ref_period * 1e-6,
          $sformatf("lock after %0.2f us", lock_us));
    $display("%s: lock %0.2f us, band %0d, icode %0d, bias %0.0f, search %0.0f, trim %0.0f, hold %0.0f, acquisition %0.0f cycles",
             case_name, lock_us, band, icode, (vco_time - enable_time) / ref_period, (trim_time - vco_time) / ref_period,
             (hold_time - trim_time) / ref_period, (release_time - hold_time) / ref_period,
             (lock_time - release_time) / ref_period);
    check(band_expected(band), $sformatf("band %0d is not the band for %0.4f GHz", band, target_hz * 1e-9));
    code_range(band, low, high);
    check(icode >= clamp_code(low) && icode <= clamp_code(high),
          $sformatf("icode %0d outside %0d to %0d", icode, clamp_code(low), clamp_code(high)));
    saturation_expected = (low < 0 && high < 0) || (low > 15 && high > 15);
    saturation_possible = low < 0 || high > 15;
    check((vco_time - enable_time) / ref_period >= 126.0 && (vco_time - enable_time) / ref_period <= 136.0,
          "oscillator start away from 128 cycles");
    check((trim_time - vco_time) / ref_period >= 1216.0 && (trim_time - vco_time) / ref_period <= 1280.0,
          "band search away from 1216 cycles");
    check((hold_time - trim_time) / ref_period >= 3200.0 * low_force_count
          && (hold_time - trim_time) / ref_period <= 3200.0 * low_force_count + 64.0,
          "gain trim away from two windows of 1536 cycles and their settling");
    check((release_time - hold_time) / ref_period >= 318.0 && (release_time - hold_time) / ref_period <= 330.0,
          "middle tap not held for 320 cycles before release");
    apb_read(STATUS, status);
    check(status[3:0] == 4'b0101, $sformatf("STATUS reads %02h in lock", status));
    check(status[4] || !saturation_expected, "trim_saturated clear with the code beyond its range");
    check(!status[4] || saturation_possible, "trim_saturated set with the code inside its range");
    check_codes_read();
  endtask

  // lock held over a number of windows, with the loop inside its range and the feedback aligned
  task automatic check_hold(input int windows);
    logic [7:0] value;
    int dropped;
    real low_v, high_v;
    worst_phase = 0.0;
    watch_phase = 1;
    dropped = 0;
    low_v = 10.0;
    high_v = -10.0;
    repeat (windows * 256) begin
      @(posedge clk_ref);
      if (!lock) dropped++;
      if (vctrl < low_v) low_v = vctrl;
      if (vctrl > high_v) high_v = vctrl;
    end
    watch_phase = 0;
    check(dropped == 0, $sformatf("lock dropped for %0d cycles", dropped));
    check(low_v >= 0.40 && high_v <= 1.30, $sformatf("vctrl %0.3f to %0.3f V in lock", low_v, high_v));
    $display("%s: feedback within %0.1f ps of the reference, vctrl %0.3f to %0.3f V", case_name, worst_phase, low_v, high_v);
    check(worst_phase < 100.0, $sformatf("feedback %0.0f ps from the reference in lock", worst_phase));
    apb_read(STATUS, value);
    check(!value[1], "loss of lock flagged while locked");
  endtask

  task automatic run_lock_case(input int hold_windows);
    start_case();
    enable(8'h00);
    check_calibrated_lock();
    if (lock) check_hold(hold_windows);
  endtask

  // a reference no band reaches, a plant with no gain, or a target between two bands' reach
  task automatic run_failure_case();
    int locked, trims;
    start_case();
    enable(8'h00);
    wait_lock_or_fail(2.0 * LOCK_LIMIT_US);
    $display("cal_fail_flag = %0d", cal_fail);
    $display("%s: calibration failure after %0d trims with band %0d", case_name, low_force_count, band);
    check(cal_fail, "no calibration failure");
    check(!lock, "lock");
    if ($value$plusargs("trims=%d", trims))
      check(low_force_count == trims, $sformatf("%0d trims, %0d expected", low_force_count, trims));
    locked = 0;
    repeat (2048) begin
      @(posedge clk_ref);
      if (lock || pfd_en) locked++;
      if (force_sel != FORCE_MID || !vco_en) locked++;
    end
    check(locked == 0, "loop closed or middle tap released after the failure");
    check(cal_fail && !pfd_en && force_sel == FORCE_MID && vco_en, "loop not held open at the middle tap");
    check_status(8'h08, "after a calibration failure");
  endtask

  // slow drift of every band, 0.25 MHz each 16 reference cycles (about 2 MHz/us)
  task automatic drift(input real hz);
    real step;
    int  steps;
    steps = $rtoi((hz < 0 ? -hz : hz) / 0.25e6) + 1;
    step = hz / steps;
    repeat (steps) begin
      plant.shift_frequency(step);
      plant_shift += step;
      wait_ref(16);
    end
  endtask

  // reference cycles until lock reaches a level, at most limit
  task automatic wait_lock_level(input bit level, input int limit, output int cycles);
    cycles = 0;
    while (lock !== level && cycles < limit) begin
      @(posedge clk_ref);
      cycles++;
    end
  endtask

  // the oscillator pushed 10 MHz past the floor until the loss of lock
  task automatic push_past_floor(output int cycles);
    fork
      drift(-10e6);
    join_none
    wait_lock_level(1'b0, 12 * 256, cycles);
    wait fork;
    check(!lock, "no loss of lock with the oscillator 10 MHz past the range");
  endtask

  // the oscillator drifts with the loop following to 0.45 V, then another 10 MHz past the 0.40 V floor
  task automatic run_drift_case(input bit recalibrate);
    real gain;
    int  old_band, old_icode, windows, recalibrated, opened, excused;
    logic [7:0] value;
    start_case();
    enable(recalibrate ? AUTO_RECAL : 8'h00);
    check_calibrated_lock();
    if (!lock) return;
    check_hold(2);
    expect_outputs(3'b111, 0, "in lock");

    gain = plant_gain(band, vctrl);
    drift(gain * (0.45 - vctrl));
    wait_ref(2 * 256);
    check(lock, "lock lost on a drift inside the control range");
    check(vctrl > 0.43 && vctrl < 0.47, $sformatf("vctrl %0.3f V after the drift, 0.45 V expected", vctrl));
    check_status_locked("after a drift inside the range");

    // vctrl leaves the range by design from here until the loss of lock, and for good with
    // auto_recal clear, so the model's range errors are not counted there
    excused = plant.errors;
    drift(gain * (0.40 - 0.45));
    old_band = band;
    old_icode = icode;
    push_past_floor(windows);
    $display("%s: loss of lock %0.1f windows into the last 10 MHz of drift", case_name, windows / 256.0);

    if (recalibrate) begin
      opened = 0;
      repeat (16) begin
        @(posedge pclk);
        if (!pfd_en && force_sel == FORCE_MID) opened = 1;
      end
      check(opened, "no recalibration after the loss of lock");
      excused_errors += plant.errors - excused;
      enable_time = $realtime;
      low_force_count = 0;
      unlocked_rises = 0;
      wait_lock_or_fail(2.0 * LOCK_LIMIT_US);
      check(lock, "no lock after recalibration");
      check(unlocked_rises <= 3 * 16, $sformatf("%0d output pulses between the loss and the new lock", unlocked_rises));
      if (lock) begin
        check((lock_time - enable_time) * 1e-6 <= LOCK_LIMIT_US, "recalibration slower than the lock budget");
        check(band_expected(band), $sformatf("band %0d after recalibration", band));
        apb_read(STATUS, value);
        check(value[1:0] == 2'b11 && value[2], $sformatf("STATUS %02h after recalibration", value));
        apb_write(STATUS, 8'h02);
        check_status_locked("after the loss of lock was cleared");
        check_hold(4);
        expect_outputs(3'b111, 0, "after recalibration");
      end
    end else begin
      recalibrated = 0;
      repeat (8 * 256) begin
        @(posedge clk_ref);
        if (!pfd_en || force_sel != FORCE_OFF || band != old_band || icode != old_icode || cal_fail) recalibrated++;
      end
      check(recalibrated == 0, "loop opened or codes changed with auto_recal clear");
      check(!lock, "lock declared while the feedback slips");
      check_status(8'h06, "with the feedback slipping");
      apb_write(STATUS, 8'h02);
      check_status(8'h04, "after the loss of lock was cleared");
      excused_errors += plant.errors - excused;
    end
  endtask

  // windows with lock high over an interval
  task automatic watch_lock(input int windows, output int locked_windows);
    int high;
    high = 0;
    repeat (windows * 256) begin
      @(posedge clk_ref);
      if (lock) high++;
    end
    locked_windows = (high + 255) / 256;
  endtask

  // the oscillator held a little past the 0.40 V floor after a loss, with the loop left closed:
  // lock must stay low. With auto_recal set later, the next slip recalibrates; without it, the
  // drift is removed and the loop must lock again by itself.
  task automatic run_slip_case(input real past_hz, input bit recalibrate, input int watch_windows);
    real gain, relock_us;
    int  excused, locked_windows, cycles;
    logic [7:0] value;
    start_case();
    enable(8'h00);
    check_calibrated_lock();
    if (!lock) return;
    check_hold(2);

    gain = plant_gain(band, vctrl);
    excused = plant.errors;
    drift(gain * (0.40 - vctrl));

    // a loss first, then the slip of the case
    if (past_hz > 2e6) begin
      push_past_floor(cycles);
      drift(10e6 - past_hz);
    end else begin
      drift(-past_hz);
      wait_lock_level(1'b0, 64 * 256, cycles);
      $display("%s: loss of lock %0.1f windows into the slip", case_name, cycles / 256.0);
      check(!lock, "no loss of lock in 64 windows of the slip");
    end

    watch_lock(watch_windows, locked_windows);
    $display("%s: lock high in %0d of %0d windows with the oscillator %0.1f MHz past the range",
             case_name, locked_windows, watch_windows, past_hz * 1e-6);
    check(locked_windows == 0, $sformatf("lock declared in %0d windows while the feedback slips", locked_windows));
    check(pfd_en && force_sel == FORCE_OFF, "loop opened with auto_recal clear");
    apb_read(STATUS, value);
    check(value[1] && !value[0], $sformatf("STATUS reads %02h with the feedback slipping", value));

    if (recalibrate) begin
      apb_write(CTRL, ENABLE | AUTO_RECAL);
      wait (!pfd_en || $realtime > write_time + 32.0 * 256.0 * ref_period);
      check(!pfd_en, "no recalibration after auto_recal was set");
      excused_errors += plant.errors - excused;
      enable_time = $realtime;
      low_force_count = 0;
      wait_lock_or_fail(2.0 * LOCK_LIMIT_US);
      check(lock, "no lock after recalibration");
      if (!lock) return;
      relock_us = (lock_time - enable_time) * 1e-6;
      $display("%s: lock %0.2f us after the recalibration started", case_name, relock_us);
      check(relock_us <= LOCK_LIMIT_US, $sformatf("lock %0.2f us after recalibration", relock_us));
      check(band_expected(band), $sformatf("band %0d after recalibration", band));
      apb_write(STATUS, 8'h02);
      check_status_locked("after recalibration");
      check_hold(4);
    end else begin
      relock_windows = -1.0;
      drift(gain * (0.60 - 0.40) + past_hz);
      excused_errors += plant.errors - excused;
      wait_lock_level(1'b1, 300 * 256, cycles);
      $display("%s: lock %0.1f windows after the drift was removed", case_name, cycles / 256.0);
      check(lock, "no lock after the drift was removed");
      check(relock_windows >= 0.0, "lock returned without a loss before it");
      if (!lock) return;
      apb_write(STATUS, 8'h02);
      check_status_locked("after the drift was removed");
      check_hold(4);
    end
  endtask

  // CTRL.manual written while a calibrated sequence runs: the calibration goes on with its own codes,
  // and the mode changes at the next enable
  localparam logic [7:0] MANUAL_BAND  = 8'd2;
  localparam logic [7:0] MANUAL_ICODE = 8'd15;

  task automatic wait_phase(input string phase);
    if (phase == "bias") begin
      wait (bias_en && !vco_en);
    end else if (phase == "search") begin
      wait (vco_en);
      wait_ref(300);
    end else if (phase == "trim") begin
      wait (force_sel == FORCE_LOW);
    end else if (phase == "hold") begin
      wait (force_sel == FORCE_HIGH);
      wait (force_sel == FORCE_MID);
    end else if (phase == "acquire") begin
      wait (pfd_en);
      wait_ref(100);
    end else if (phase == "lock") begin
      wait (lock);
    end else begin
      $fatal(1, "unknown phase %s", phase);
    end
  endtask

  task automatic check_manual_lock(input logic [7:0] manual_band, input logic [7:0] manual_icode);
    wait_lock_or_fail(LOCK_LIMIT_US);
    if (lock) $display("%s: lock %0.2f us", case_name, (lock_time - enable_time) * 1e-6);
    check(lock, "no lock in manual mode");
    check(low_force_count == 0, "trim taps forced in manual mode");
    check(band == manual_band[2:0] && icode == manual_icode[3:0],
          $sformatf("band %0d icode %0d in manual mode, %0d and %0d written", band, icode, manual_band, manual_icode));
    check_status(8'h01, "in manual mode");
    if (lock) check_hold(2);
  endtask

  task automatic run_mode_write_case(input string phase);
    int  seen;
    logic [7:0] value;
    start_case();
    apb_write(BAND, MANUAL_BAND);
    apb_write(ICODE, MANUAL_ICODE);
    enable(8'h00);
    wait_phase(phase);
    apb_write(CTRL, ENABLE | MANUAL);
    apb_read(CTRL, value);
    check(value == (ENABLE | MANUAL), $sformatf("CTRL reads %02h", value));

    seen = 0;
    fork
      wait_lock_or_fail(2.0 * LOCK_LIMIT_US);
      while (!lock && !cal_fail) begin
        @(posedge pclk);
        if (band == MANUAL_BAND[2:0] && icode == MANUAL_ICODE[3:0]) seen++;
      end
    join
    check(seen == 0, $sformatf("manual codes on the outputs for %0d cycles of the calibration", seen));
    check_calibrated_lock();
    if (!lock) return;
    check_hold(2);

    // the new mode at the next enable
    apb_write(CTRL, MANUAL);
    wait_ref(16);
    enable(MANUAL);
    check_manual_lock(MANUAL_BAND, MANUAL_ICODE);
  endtask

  // the other way: CTRL.manual cleared while a manual sequence holds the middle tap
  task automatic run_mode_clear_case();
    logic [7:0] value;
    start_case();
    apb_write(BAND, MANUAL_BAND);
    apb_write(ICODE, MANUAL_ICODE);
    enable(MANUAL);
    wait (vco_en);
    wait_ref(100);
    apb_write(CTRL, ENABLE);
    check_manual_lock(MANUAL_BAND, MANUAL_ICODE);
    apb_read(CTRL, value);
    check(value == ENABLE, $sformatf("CTRL reads %02h", value));

    apb_write(CTRL, 8'h00);
    wait_ref(16);
    enable(8'h00);
    check_calibrated_lock();
    if (lock) check_hold(2);
  endtask

  // clk_cnt edges on the strobe edge of the synchroniser, jittered, for 64 windows in lock
  task automatic run_jitter_case();
    realtime edge_ref, edge_cnt;
    real offset;
    int  count, moved, outside;
    logic [7:0] value;
    start_case();
    enable(8'h00);
    wait (pfd_en);
    wait_ref(190);
    @(posedge pclk);
    edge_ref = $realtime;
    @(posedge plant_clk_cnt);
    edge_cnt = $realtime;
    offset = (edge_cnt - edge_ref) - 4000.0 * $floor((edge_cnt - edge_ref) / 4000.0);
    cnt_jitter = 100.0;
    cnt_delay = 4000.0 - offset;
    if (cnt_delay < cnt_jitter) cnt_delay += 4000.0;
    wait_lock_or_fail(LOCK_LIMIT_US);
    check(lock, "no lock with clk_cnt on the strobe edge");
    if (!lock) return;
    moved = 0;
    outside = 0;
    for (int window = 0; window < 66; window++) begin
      wait_ref(256);
      read_count(count);
      if (count != 512) moved++;
      if (count < 511 || count > 513) outside++;
      check(lock, $sformatf("lock lost in window %0d", window));
      if (!lock) break;
    end
    $display("%s: %0d of 66 windows read 511 or 513", case_name, moved);
    check(moved >= 8, "captures never moved, so the edges were not on the strobe edge");
    check(outside == 0, "a window read more than one count from 512");
    apb_read(STATUS, value);
    check(!value[1], "loss of lock flagged");
  endtask

  // writes at every phase of the reference and pclk after reset
  task automatic run_apb_case();
    logic [7:0] value;
    plant.load(plant_file);
    ref_period = 8000.0;
    #1000.0;
    for (int phase = 0; phase < 16; phase++)
      for (int delay = 0; delay < 4; delay++) begin
        logic [2:0] band_value;
        logic [3:0] code_value;
        band_value = 3'(phase + delay);
        code_value = 4'(3 * phase + delay);
        rst_n = 1'b0;
        wait_ref(6);
        #(phase * 1000.0);
        rst_n = 1'b1;
        wait (master_ready);
        repeat (delay) @(posedge pclk);
        apb_write(BAND, {5'b0, band_value});
        apb_write(ICODE, {4'b0, code_value});
        apb_write(CTRL, MANUAL | AUTO_RECAL);
        apb_read(CTRL, value);
        check(value == (MANUAL | AUTO_RECAL), $sformatf("CTRL %02h at phase %0d delay %0d", value, phase, delay));
        apb_read(BAND, value);
        check(value == band_value, $sformatf("BAND %0d at phase %0d delay %0d", value, phase, delay));
        apb_read(ICODE, value);
        check(value == code_value, $sformatf("ICODE %0d at phase %0d delay %0d", value, phase, delay));
        check(band == band_value && icode == code_value, "manual codes not on the outputs");
        check(!bias_en && !vco_en, "enabled without CTRL.enable");
      end
  endtask

  // codes from BAND and ICODE, no calibration; a write in lock waits for the loop to open
  task automatic run_manual_case();
    start_case();
    apb_write(BAND, 8'd3);
    apb_write(ICODE, 8'd6);
    enable(MANUAL | AUTO_RECAL);
    check_manual_lock(8'd3, 8'd6);

    apb_write(ICODE, 8'd9);
    apb_write(BAND, 8'd4);
    wait_ref(8);
    check(icode == 6 && band == 3, "ICODE or BAND write applied with the loop closed");
    check_hold(2);

    apb_write(CTRL, MANUAL);
    wait_ref(16);
    check(!bias_en && !vco_en && !pfd_en && !lock && force_sel == FORCE_OFF, "not off after enable was cleared");
    check(icode == 9 && band == 4, "ICODE or BAND write not applied with the loop open");
    check_status(8'h00, "after enable was cleared");

    enable(MANUAL);
    check_manual_lock(8'd4, 8'd9);
  endtask

  // each out_en bit cleared and set again in lock, then bypass entered and left with the loop locked
  task automatic run_outputs_case();
    start_case();
    enable(8'h00);
    check_calibrated_lock();
    if (!lock) return;
    expect_outputs(3'b111, 0, "in lock");
    for (int i = 0; i < 3; i++) begin
      write_outputs(ALL_OUTPUTS & ~(8'h01 << i));
      expect_outputs(3'b111 & ~(3'b001 << i), 0, $sformatf("with out_en %0d clear", i));
      write_outputs(ALL_OUTPUTS);
      expect_outputs(3'b111, 0, $sformatf("with out_en %0d set again", i));
    end
    write_outputs(BYPASS | ALL_OUTPUTS);
    expect_outputs(3'b111, 1, "in bypass");
    write_outputs(BYPASS | 8'h02);
    expect_outputs(3'b010, 1, "in bypass with out_en 1 alone");
    write_outputs(ALL_OUTPUTS);
    expect_outputs(3'b111, 0, "after bypass was left");
    check_status_locked("after the outputs were switched");
    check_hold(1);
  endtask

  // bypass from power-down through calibration to lock, left and entered again in lock, then
  // power-down in bypass and bypass left with the loop off
  task automatic run_bypass_case();
    int moves;
    start_case();
    write_outputs(BYPASS | ALL_OUTPUTS);
    expect_outputs(3'b111, 1, "in bypass while powered down");
    moves = gate_moves;
    enable(8'h00);
    check_calibrated_lock();
    if (!lock) return;
    check(gate_moves == moves, "gates moved in bypass during calibration");
    expect_outputs(3'b111, 1, "in bypass in lock");
    write_outputs(ALL_OUTPUTS);
    expect_outputs(3'b111, 0, "after bypass was left in lock");
    write_outputs(BYPASS | ALL_OUTPUTS);
    expect_outputs(3'b111, 1, "after bypass was entered in lock");
    check_status_locked("after bypass was left and entered");

    moves = gate_moves;
    apb_write(CTRL, 8'h00);
    wait_ref(16);
    check(!bias_en && !vco_en && !pfd_en && force_sel == FORCE_OFF, "loop not off after enable was cleared in bypass");
    expect_outputs(3'b111, 1, "in bypass after power-down");
    check(gate_moves == moves, "gates moved in bypass at power-down");
    write_outputs(ALL_OUTPUTS);
    expect_outputs(3'b000, 0, "after bypass was left in power-down");
  endtask

  // power-down during the gain trim and in lock; the outputs pass again after the next lock with
  // OUTPUTS never written
  realtime bias_fall_time;
  always @(negedge bias_en) bias_fall_time = $realtime;

  task automatic wait_power_down(input string phase);
    int cycles;
    cycles = 0;
    while ((bias_en || vco_en || pfd_en || force_sel != FORCE_OFF) && cycles < 64) begin
      @(posedge pclk);
      cycles++;
    end
    $display("%s: analog enables clear %0.1f pclk cycles after enable was cleared %s",
             case_name, pclk_cycles(write_time) - pclk_cycles(bias_fall_time), phase);
    check(!bias_en && !vco_en && !pfd_en && force_sel == FORCE_OFF && out_gate == 3'b000,
          $sformatf("not off after enable was cleared %s", phase));
    check_status(8'h00, $sformatf("after power-down %s", phase));
  endtask

  task automatic run_power_down_case();
    logic [7:0] value;
    start_case();
    enable(8'h00);
    wait_phase("trim");
    apb_write(CTRL, 8'h00);
    wait_power_down("in calibration");
    wait_ref(16);
    enable(8'h00);
    check_calibrated_lock();
    if (!lock) return;
    expect_outputs(3'b111, 0, "in lock after power-down in calibration");
    apb_write(CTRL, 8'h00);
    wait_power_down("in lock");
    expect_outputs(3'b000, 0, "after power-down in lock");
    apb_read(OUTPUTS, value);
    check(value == ALL_OUTPUTS, $sformatf("OUTPUTS reads %02h after CTRL writes", value));
  endtask

  // a stopped clock would otherwise hang the run
  initial begin
    #1e9;
    $display("FAIL %s: run did not finish", case_name);
    $display("failures = %0d", failures + 1);
    $finish;
  end

  // one run a case; the runner gives the kind, the plant and the target
  initial begin
    string kind, phase;
    real   past_hz;
    int    watch;
    if (!$value$plusargs("case=%s", kind)) $fatal(1, "no +case");
    if (!$value$plusargs("params=%s", plant_file)) $fatal(1, "no +params");
    if (!$value$plusargs("target=%f", target_hz)) $fatal(1, "no +target");
    if (!$value$plusargs("name=%s", case_name)) case_name = kind;
    if ($value$plusargs("seed=%d", seed)) seed = $urandom(seed);
    if (!$value$plusargs("past=%f", past_hz)) past_hz = 4e6;
    if (!$value$plusargs("watch=%d", watch)) watch = 64;
    if (!$value$plusargs("phase=%s", phase)) phase = "search";
    if ($test$plusargs("clock_outputs")) begin
      outputs_on = 1;
      plant.enable_outputs();
    end
    last_force = FORCE_OFF;

    if (kind == "lock")                   run_lock_case(8);
    else if (kind == "unreachable")       run_failure_case();
    else if (kind == "drift_recalibrate") run_drift_case(1);
    else if (kind == "drift_hold")        run_drift_case(0);
    else if (kind == "counter_jitter")    run_jitter_case();
    else if (kind == "apb_phase")         run_apb_case();
    else if (kind == "manual")            run_manual_case();
    else if (kind == "slip_hold")         run_slip_case(past_hz, 0, watch);
    else if (kind == "slip_recalibrate")  run_slip_case(past_hz, 1, watch);
    else if (kind == "mode_write")        run_mode_write_case(phase);
    else if (kind == "mode_clear")        run_mode_clear_case();
    else if (kind == "outputs")           run_outputs_case();
    else if (kind == "bypass")            run_bypass_case();
    else if (kind == "power_down")        run_power_down_case();
    else $fatal(1, "unknown case %s", kind);
    report_order();

    // the model's own checks count as well
    if (excused_errors > 0)
      $display("%s: %0d model errors with vctrl outside its range by design", case_name, excused_errors);
    check(plant.errors == excused_errors, $sformatf("%0d errors counted by the model", plant.errors - excused_errors));
    if (outputs_on) begin
      $display("%s: shortest output pulse %0.2f %% of half its period", case_name, 100.0 * shortest_share);
      $display("passed_periods = %0d", passed_periods);
      $display("passed_offset_pct = %0.4f", passed_offset);
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
