`timescale 1ps/1fs

module divider_model (
  input  logic phase,
  output logic clk_cnt,
  output logic fb
);
  real delay = 0.0;
  real spread = 100e-12;
  int unsigned seed;
  real last_phase_edge = -1.0;
  real half_period = 2e-9;
  real last_rise = 0.0;

  initial begin
    clk_cnt = 1'b0;
    fb = 1'b0;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    // the first draws of a small seed are small, so they are dropped
    repeat (4) void'($urandom(seed));
  end

  function real uniform();
    int unsigned value;
    value = $urandom(seed);
    return value / 4294967296.0;
  endfunction

  // phase toggles every 16 oscillator cycles. fb follows it, and clk_cnt rises on each of its
  // edges, since the last TSPC stage toggles fb on a rising clk_cnt. clk_cnt falls half the
  // last period later, because its falling edge clocks nothing.
  always @(phase) begin
    real now, rise;
    now = $realtime * 1e-12;
    if (last_phase_edge >= 0.0)
      half_period = (now - last_phase_edge) / 2;
    last_phase_edge = now;
    fb <= #(delay * 1e12) phase;

    // rising clk_cnt edges move by a seeded random time so that a capture lands either side of
    // its sampling edge; they stay in order
    rise = now + delay + spread * (uniform() - 0.5);
    if (rise <= last_rise)
      rise = last_rise + 1e-15;
    last_rise = rise;
    clk_cnt <= #((rise - now) * 1e12) 1'b1;
    clk_cnt <= #((delay + half_period) * 1e12) 1'b0;
  end

  task configure(input real divider_delay);
    delay = divider_delay;
  endtask

endmodule
