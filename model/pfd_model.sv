`timescale 1ps/1fs

module pfd_model (
  input  logic ref_clk,
  input  logic fb,
  input  logic enable,
  output logic up,
  output logic dn
);
  real reset_delay = 150e-12;
  int reset_id = 0;
  int reset_fire = 0;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_clk)
    if (enable === 1'b1)
      up <= 1'b1;

  always @(posedge fb)
    if (enable === 1'b1)
      dn <= 1'b1;

  // both set: clear both after the reset delay, unless the enable clears them first
  always @(up or dn)
    if (up && dn) begin
      reset_id++;
      reset_fire <= #(reset_delay * 1e12) reset_id;
    end

  always @(reset_fire)
    if (reset_fire == reset_id) begin
      up <= 1'b0;
      dn <= 1'b0;
    end

  always @(enable)
    if (enable !== 1'b1) begin
      reset_id++;
      up <= 1'b0;
      dn <= 1'b0;
    end

  task automatic configure(input real delay);
    reset_delay = delay;
  endtask

endmodule
