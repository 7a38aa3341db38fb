`timescale 1ps/1fs

module lpf_model (
  input  real        current,
  input  real        tap_voltage,
  input  real        tap_conductance,
  input  logic [1:0] sample,
  output real        vctrl,
  output real        v_c1,
  output int         solution,
  output real        origin,
  output real        rate [0:1],
  output real        state [0:1],
  output real        drive [0:1]
);
  real resistance = 8.66e3;
  real c1 = 51e-12;
  real c2 = 1.71e-12;

  // C1 part of each mode, as state and drive are for vctrl
  real state_c1 [0:1];
  real drive_c1 [0:1];

  initial begin
    solution = 0;
    origin = 0.0;
    for (int k = 0; k < 2; k++) begin
      rate[k] = 0.0;
      state[k] = 0.0;
      drive[k] = 0.0;
      state_c1[k] = 0.0;
      drive_c1[k] = 0.0;
    end
    vctrl = 0.0;
    v_c1 = 0.0;
  end

  function automatic real elapsed();
    return $realtime * 1e-12 - origin;
  endfunction

  // x(t) = sum over modes of P_k x0 e^(r t) + P_k u phi, with phi = (e^(r t) - 1) / r, which
  // tends to t as r t goes to 0
  real c1_at, vctrl_at;
  function void evaluate(input real t);
    real r, x, decay, p;
    c1_at = 0.0;
    vctrl_at = 0.0;
    for (int k = 0; k < 2; k++) begin
      r = rate[k];
      x = r * t;
      if (x > -1e-3 && x < 1e-3) begin
        p = t * (1.0 + x * (1.0 / 2 + x * (1.0 / 6 + x * (1.0 / 24 + x / 120))));
        decay = 1.0 + r * p;
      end else begin
        decay = (x > -700.0) ? $exp(x) : 0.0;
        p = (decay - 1.0) / r;
      end
      c1_at += state_c1[k] * decay + drive_c1[k] * p;
      vctrl_at += state[k] * decay + drive[k] * p;
    end
  endfunction

  // new segment from the state (x1, x2) = (v_c1, vctrl) at the present time, with
  //   C1 dx1/dt = (x2 - x1) / R
  //   C2 dx2/dt = i + G (v_tap - x2) - (x2 - x1) / R
  // and the input held until the next change
  task automatic start_segment(input real x1, input real x2);
    real a11, a12, a21, a22, trace, determinant, span, u2;
    real px1, px2, pu1, pu2;

    a11 = -1.0 / (resistance * c1);
    a12 = 1.0 / (resistance * c1);
    a21 = 1.0 / (resistance * c2);
    a22 = -(1.0 / resistance + tap_conductance) / c2;
    u2 = (current + tap_conductance * tap_voltage) / c2;

    // eigenvalues, the slow one from the product so that it is exactly 0 when not forced
    trace = a11 + a22;
    determinant = tap_conductance / (resistance * c1 * c2);
    rate[0] = trace / 2 - $sqrt(trace * trace / 4 - determinant);
    rate[1] = determinant / rate[0];

    // projection onto the fast mode, P0 = (A - rate1 I) / (rate0 - rate1), and P1 = I - P0
    span = rate[0] - rate[1];
    px1 = ((a11 - rate[1]) * x1 + a12 * x2) / span;
    px2 = (a21 * x1 + (a22 - rate[1]) * x2) / span;
    pu1 = a12 * u2 / span;
    pu2 = (a22 - rate[1]) * u2 / span;

    state_c1[0] = px1;
    state_c1[1] = x1 - px1;
    state[0] = px2;
    state[1] = x2 - px2;
    drive_c1[0] = pu1;
    drive_c1[1] = -pu1;
    drive[0] = pu2;
    drive[1] = u2 - pu2;

    origin = $realtime * 1e-12;
    vctrl = x2;
    v_c1 = x1;
    solution <= solution + 1;
  endtask

  task automatic restart();
    evaluate(elapsed());
    start_segment(c1_at, vctrl_at);
  endtask

  task automatic configure(input real r, input real c1_value, input real c2_value);
    evaluate(elapsed());
    resistance = r;
    c1 = c1_value;
    c2 = c2_value;
    start_segment(c1_at, vctrl_at);
  endtask

  task automatic preset(input real c1_start, input real vctrl_start);
    start_segment(c1_start, vctrl_start);
  endtask

  always @(current or tap_voltage or tap_conductance) restart();

  always @(posedge sample[0] or posedge sample[1]) begin
    evaluate(elapsed());
    vctrl = vctrl_at;
    v_c1 = c1_at;
  end

endmodule
