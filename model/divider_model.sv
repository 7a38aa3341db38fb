`timescale 1ps/1fs

module divider_model (
  input  logic       phase,
  output logic       clk_cnt,
  output logic       fb,
  output logic [2:0] divided
);
  // a longer segment means that the oscillator stopped in it
  localparam real LONGEST_SEGMENT = 16e-9;

  real delay = 0.0;
  real spread = 100e-12;
  int unsigned seed;
  real last_phase_edge = -1.0;
  real half_period = 2e-9;
  real last_rise = 0.0;
  bit outputs_on = 1'b0;
  real last_segment = -1.0;

  initial begin
    clk_cnt = 1'b0;
    fb = 1'b0;
    divided = 3'b000;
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

  // VCO/2, VCO/4 and VCO/8 cost 28 events a segment, so they stay off unless a bench asks for them.
  // The next phase edge is not known yet, and each segment's cycles are spread over the length of
  // the last one. The outputs rise together at every phase edge and end low before the next.
  always @(phase) if (outputs_on) begin
    real now, cycle;
    now = $realtime * 1e-12;
    if (last_segment >= 0.0 && now - last_segment < LONGEST_SEGMENT) begin
      cycle = (now - last_segment) / 16.0;
      for (int j = 0; j < 16; j++) begin
        divided[0] <= #((delay + j * cycle) * 1e12) j % 2 == 0;
        if (j % 2 == 0) divided[1] <= #((delay + j * cycle) * 1e12) j % 4 == 0;
        if (j % 4 == 0) divided[2] <= #((delay + j * cycle) * 1e12) j % 8 == 0;
      end
    end
    last_segment = now;
  end

  task enable_outputs();
    outputs_on = 1'b1;
  endtask

  task configure(input real divider_delay);
    delay = divider_delay;
  endtask

endmodule
