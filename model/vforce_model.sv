`timescale 1ps/1fs

module vforce_model (
  input  logic [1:0] sel,
  output real        tap_voltage,
  output real        tap_conductance
);
  real tap [1:3];
  real resistance = 1.2e3;

  initial begin
    tap[1] = 0.45;
    tap[2] = 0.85;
    tap[3] = 1.24;
    tap_voltage = 0.0;
    tap_conductance = 0.0;
  end

  task automatic update();
    if (sel === 2'b01 || sel === 2'b10 || sel === 2'b11) begin
      tap_voltage = tap[sel];
      tap_conductance = 1.0 / resistance;
    end else begin
      tap_voltage = 0.0;
      tap_conductance = 0.0;
    end
  endtask

  always @(sel) update();

  task automatic configure(input real low, input real middle, input real high, input real r);
    tap[1] = low;
    tap[2] = middle;
    tap[3] = high;
    resistance = r;
    update();
  endtask

endmodule
