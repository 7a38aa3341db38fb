`timescale 1ps/1fs

module pump_model (
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] icode,
  input  logic       enable,
  input  real        vctrl,
  output real        current
);
  localparam int MAX_POINTS = 256;

  real table_vctrl [0:MAX_POINTS-1];
  real table_source [0:15][0:MAX_POINTS-1];
  real table_sink [0:15][0:MAX_POINTS-1];
  int points = 0;

  initial current = 0.0;

  function automatic int interval(input real v);
    interval = 0;
    while (interval < points - 2 && v >= table_vctrl[interval + 1])
      interval++;
  endfunction

  function automatic real branch_current(input logic sink, input int code, input real v);
    int i;
    real low, high, value;
    i = interval(v);
    low = sink ? table_sink[code][i] : table_source[code][i];
    high = sink ? table_sink[code][i + 1] : table_source[code][i + 1];
    value = low + (high - low) * (v - table_vctrl[i]) / (table_vctrl[i + 1] - table_vctrl[i]);
    return value > 0.0 ? value : 0.0;
  endfunction

  // held from one input change to the next, at the current for vctrl at the change
  task automatic update();
    current = 0.0;
    if (enable === 1'b1 && !$isunknown(icode) && points >= 2) begin
      if (up === 1'b1)
        current += branch_current(1'b0, icode, vctrl);
      if (dn === 1'b1)
        current -= branch_current(1'b1, icode, vctrl);
    end
  endtask

  always @(up or dn or icode or enable) update();

  task automatic set_size(input int n);
    if (n < 2 || n > MAX_POINTS)
      $fatal(1, "pump_model: %0d table points, 2 to %0d allowed", n, MAX_POINTS);
    points = n;
  endtask

  task automatic set_point(input int index, input real v);
    table_vctrl[index] = v;
  endtask

  task automatic set_current(input int code, input int index, input real source, input real sink);
    table_source[code][index] = source;
    table_sink[code][index] = sink;
  endtask

endmodule
