`timescale 1ps/1fs

module vco_model (
  input  logic       enable,
  input  logic       pumping,
  input  logic [2:0] band,
  input  int         solution,
  input  real        origin,
  input  real        rate [0:1],
  input  real        state [0:1],
  input  real        drive [0:1],
  output logic       phase
);
  localparam int MAX_POINTS = 256;
  localparam real CYCLES_PER_EDGE = 16.0;
  localparam int ITERATIONS = 60;
  // a Newton step below this ends the search, and the step is still applied
  localparam real TIME_TOLERANCE = 1e-15;

  // while the pump drives vctrl the segment seldom outlasts its pulse, so the edge is only
  // searched this far ahead, and the search is repeated there if the segment still holds
  localparam real PUMP_HORIZON = 250e-12;

  real table_vctrl [0:MAX_POINTS-1];
  real table_frequency [0:7][0:MAX_POINTS-1];
  int points = 0;
  real shift = 0.0;

  // tuning curve of the running band, f = intercept + gain v in each table interval
  real intercept [0:MAX_POINTS-1];
  real gain [0:MAX_POINTS-1];

  // copy of the filter segment that the phase is integrated over
  real segment_origin = 0.0;
  real mode_rate [0:1];
  real mode_state [0:1];
  real mode_drive [0:1];
  real turn_time = -1.0;

  logic running = 1'b0;
  logic [2:0] band_now = 3'd0;
  real last_time = 0.0;
  real remaining = CYCLES_PER_EDGE;
  real edge_time = -1.0;
  int edge_id = 0;
  int fire = 0;
  logic preset_pending = 1'b0;
  real preset_time;

  initial begin
    phase = 1'b0;
    for (int k = 0; k < 2; k++) begin
      mode_rate[k] = 0.0;
      mode_state[k] = 0.0;
      mode_drive[k] = 0.0;
    end
  end

  // vctrl and its integral from the segment origin, at segment time t. Each mode adds
  // state e^(r t) + drive phi and state phi + drive psi, with phi = (e^(r t) - 1) / r,
  // psi = (phi - t) / r, and their series where r t is small. Both are written out here, and
  // e^(r t) is skipped once it has underflowed, because Icarus spends most of a run in calls.
  real v_at, area_at;
  function void evaluate(input real t);
    real r, x, decay, p, q;
    v_at = 0.0;
    area_at = 0.0;
    for (int k = 0; k < 2; k++) begin
      r = mode_rate[k];
      x = r * t;
      if (r == 0.0) begin
        p = t;
        q = t * t / 2;
        decay = 1.0;
      end else if (x > -1e-3 && x < 1e-3) begin
        p = t * (1.0 + x * (1.0 / 2 + x * (1.0 / 6 + x * (1.0 / 24 + x / 120))));
        q = t * t * (1.0 / 2 + x * (1.0 / 6 + x * (1.0 / 24 + x * (1.0 / 120 + x / 720))));
        decay = 1.0 + r * p;
      end else begin
        decay = (x > -700.0) ? $exp(x) : 0.0;
        p = (decay - 1.0) / r;
        q = (p - t) / r;
      end
      v_at += mode_state[k] * decay + mode_drive[k] * p;
      area_at += mode_state[k] * p + mode_drive[k] * q;
    end
  endfunction

  function real voltage(input real t);
    evaluate(t);
    return v_at;
  endfunction

  function real voltage_slope(input real t);
    voltage_slope = 0.0;
    for (int k = 0; k < 2; k++)
      voltage_slope += (mode_state[k] * mode_rate[k] + mode_drive[k]) * $exp(mode_rate[k] * t);
  endfunction

  // the slope is w0 e^(r0 t) + w1 e^(r1 t), so it changes sign at most once, at
  // t = ln(-w1 / w0) / (r0 - r1)
  task find_turn();
    real w0, w1;
    w0 = mode_state[0] * mode_rate[0] + mode_drive[0];
    w1 = mode_state[1] * mode_rate[1] + mode_drive[1];
    if (w0 == 0.0 || w1 == 0.0 || mode_rate[0] == mode_rate[1] || -w1 / w0 <= 0.0)
      turn_time = -1.0;
    else
      turn_time = $ln(-w1 / w0) / (mode_rate[0] - mode_rate[1]);
  endtask

  // linear between table points, extrapolated from the end intervals
  task build_curve();
    for (int i = 0; i + 1 < points; i++) begin
      gain[i] = (table_frequency[band_now][i + 1] - table_frequency[band_now][i])
              / (table_vctrl[i + 1] - table_vctrl[i]);
      intercept[i] = table_frequency[band_now][i] - gain[i] * table_vctrl[i] + shift;
    end
  endtask

  // table interval holding v, searched from interval i
  function int interval(input real v, input int i);
    while (i > 0 && v < table_vctrl[i])
      i--;
    while (i < points - 2 && v >= table_vctrl[i + 1])
      i++;
    return i;
  endfunction

  // time in lo..hi at which a monotonic vctrl reaches target, by Newton steps kept in the bracket
  function real crossing_time(input real lo, input real hi, input real target);
    real t, step, error, lo_error, slope, v_lo;
    v_lo = voltage(lo);
    lo_error = v_lo - target;
    t = lo + (hi - lo) * (target - v_lo) / (voltage(hi) - v_lo);
    for (int n = 0; n < ITERATIONS; n++) begin
      error = voltage(t) - target;
      if (error == 0.0)
        break;
      if ((error < 0.0) == (lo_error < 0.0))
        lo = t;
      else
        hi = t;
      slope = voltage_slope(t);
      step = (slope != 0.0) ? error / slope : 0.0;
      if (slope != 0.0 && step < TIME_TOLERANCE && -step < TIME_TOLERANCE)
        return t - step;
      step = t - step;
      if (slope == 0.0 || step <= lo || step >= hi)
        step = (lo + hi) / 2;
      if (hi - lo < TIME_TOLERANCE)
        return step;
      t = step;
    end
    return t;
  endfunction

  // start of the last integral, kept because Newton steps integrate from the same time, with
  // the vctrl bounds of its table interval (open at the table ends)
  real anchor_time = -1.0;
  real anchor_voltage, anchor_area, anchor_low, anchor_high;
  int anchor_interval = 0;

  function void set_anchor(input real t, input real v, input real area);
    anchor_time = t;
    anchor_voltage = v;
    anchor_area = area;
    anchor_interval = interval(v, anchor_interval);
    anchor_low = (anchor_interval > 0) ? table_vctrl[anchor_interval] : -1e9;
    anchor_high = (anchor_interval < points - 2) ? table_vctrl[anchor_interval + 1] : 1e9;
  endfunction

  // end of the last integral
  real end_voltage, end_area;
  int end_interval;

  // cycles over ta..tb while vctrl moves one way: f is linear in vctrl inside a table interval,
  // so each interval contributes intercept (tb - ta) + gain (area_b - area_a)
  function real monotonic_cycles(input real ta, input real tb);
    int i;
    real t, area, crossing;
    if (ta != anchor_time) begin
      evaluate(ta);
      set_anchor(ta, v_at, area_at);
    end
    evaluate(tb);
    end_voltage = v_at;
    end_area = area_at;
    if (end_voltage >= anchor_low && end_voltage < anchor_high) begin
      end_interval = anchor_interval;
      return intercept[end_interval] * (tb - ta) + gain[end_interval] * (end_area - anchor_area);
    end

    end_interval = interval(end_voltage, anchor_interval);
    i = anchor_interval;
    monotonic_cycles = 0.0;
    t = ta;
    area = anchor_area;
    while (i != end_interval) begin
      crossing = crossing_time(t, tb, table_vctrl[(end_interval > i) ? i + 1 : i]);
      evaluate(crossing);
      monotonic_cycles += intercept[i] * (crossing - t) + gain[i] * (area_at - area);
      t = crossing;
      area = area_at;
      i += (end_interval > i) ? 1 : -1;
    end
    monotonic_cycles += intercept[i] * (tb - t) + gain[i] * (end_area - area);
  endfunction

  // phase integral, the cycles of f(vctrl(t)) over ta..tb
  function real cycles(input real ta, input real tb);
    real first;
    if (turn_time > ta && turn_time < tb) begin
      first = monotonic_cycles(ta, turn_time);
      return first + monotonic_cycles(turn_time, tb);
    end
    return monotonic_cycles(ta, tb);
  endfunction

  // segment time after t0 at which the phase has moved on by about needed cycles, negative when
  // never. The search stops at the first Newton step below TIME_TOLERANCE and returns the time it
  // evaluated, with its phase beyond needed in overshoot, so the phase itself is kept exactly.
  real overshoot;
  function real edge_after(input real t0, input real needed);
    real lo, hi, t, error, f, step;
    if (t0 != anchor_time) begin
      evaluate(t0);
      set_anchor(t0, v_at, area_at);
    end
    f = intercept[anchor_interval] + gain[anchor_interval] * anchor_voltage;
    if (f <= 0.0)
      return -1.0;
    lo = t0;
    hi = -1.0;
    t = t0 + needed / f;
    for (int n = 0; n < ITERATIONS; n++) begin
      error = cycles(t0, t) - needed;
      f = intercept[end_interval] + gain[end_interval] * end_voltage;
      step = (f > 0.0) ? error / f : 0.0;
      if (f > 0.0 && step < TIME_TOLERANCE && -step < TIME_TOLERANCE) begin
        overshoot = error;
        return t;
      end
      if (error < 0.0)
        lo = t;
      else
        hi = t;
      step = t - step;
      if (f <= 0.0 || step <= lo || (hi >= 0.0 && step >= hi))
        step = (hi >= 0.0) ? (lo + hi) / 2 : t0 + 2 * (t - t0);
      t = step;
    end
    return -1.0;
  endfunction

  function real elapsed();
    return $realtime * 1e-12 - segment_origin;
  endfunction

  real edge_voltage, edge_area, edge_overshoot;
  real wake_time = -1.0;
  task predict();
    real delay;
    edge_id++;
    edge_time = -1.0;
    wake_time = -1.0;
    if (running && pumping === 1'b1 && cycles(last_time, last_time + PUMP_HORIZON) < remaining)
      wake_time = last_time + PUMP_HORIZON;
    else if (running) begin
      edge_time = edge_after(last_time, remaining);
      wake_time = edge_time;
      edge_voltage = end_voltage;
      edge_area = end_area;
      edge_overshoot = overshoot;
    end
    if (wake_time >= 0.0) begin
      delay = (segment_origin + wake_time) * 1e12 - $realtime;
      fire <= #(delay > 0.0 ? delay : 0.0) edge_id;
    end
  endtask

  // move to segment time t, giving every edge on the way
  task advance(input real t);
    int guard;
    guard = 0;
    while (edge_time >= 0.0 && edge_time <= t && guard < 1000) begin
      phase = ~phase;
      remaining = CYCLES_PER_EDGE - edge_overshoot;
      last_time = edge_time;
      set_anchor(edge_time, edge_voltage, edge_area);
      predict();
      guard++;
    end
    if (running && t > last_time)
      remaining -= cycles(last_time, t);
    last_time = t;
  endtask

  always @(fire)
    if (fire == edge_id) begin
      if (edge_time >= 0.0)
        advance(edge_time);
      else begin
        advance(wake_time);
        predict();
      end
    end

  always @(solution) begin
    advance(elapsed());
    segment_origin = origin;
    for (int k = 0; k < 2; k++) begin
      mode_rate[k] = rate[k];
      mode_state[k] = state[k];
      mode_drive[k] = drive[k];
    end
    anchor_time = -1.0;
    find_turn();
    last_time = elapsed();
    follow_controls();
    if (preset_pending)
      place_edge();
    predict();
  end

  always @(enable or band) begin
    follow_controls();
    predict();
  end

  // also called on every new segment, because a control changed at time 0 can be missed here
  task follow_controls();
    logic on;
    on = enable === 1'b1 && !$isunknown(band) && points >= 2;
    if (on != running || (on && band != band_now)) begin
      advance(elapsed());
      band_now = band;
      running = on;
      build_curve();
    end
  endtask

  // the next rising phase edge is placed at preset_time
  task place_edge();
    real total;
    int earlier;
    preset_pending = 1'b0;
    if (!running)
      $fatal(1, "vco_model: preset with the oscillator stopped (enable %b, band %b)", enable, band);
    total = cycles(last_time, preset_time - segment_origin);
    if (!(total > 0.0))
      $fatal(1, "vco_model: preset edge at %g s is not ahead of the present time %g s",
             preset_time, $realtime * 1e-12);
    earlier = $rtoi($ceil(total / CYCLES_PER_EDGE)) - 1;
    remaining = total - CYCLES_PER_EDGE * earlier;
    phase = earlier % 2;
  endtask

  task request_edge(input real time_s);
    preset_pending = 1'b1;
    preset_time = time_s;
  endtask

  task shift_frequency(input real hz);
    advance(elapsed());
    shift += hz;
    build_curve();
    predict();
  endtask

  task hold();
    advance(elapsed());
  endtask

  task set_size(input int n);
    if (n < 2 || n > MAX_POINTS)
      $fatal(1, "vco_model: %0d table points, 2 to %0d allowed", n, MAX_POINTS);
    points = n;
  endtask

  task set_point(input int index, input real v);
    table_vctrl[index] = v;
  endtask

  task set_frequency(input int band_index, input int index, input real hz);
    table_frequency[band_index][index] = hz;
  endtask

  task restart();
    anchor_time = -1.0;
    anchor_interval = 0;
    build_curve();
    follow_controls();
    predict();
  endtask

endmodule
