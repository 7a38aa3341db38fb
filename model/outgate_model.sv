`timescale 1ps/1fs

module outgate_model (
  input  logic pll,
  input  logic ref_clk,
  input  logic bypass,
  input  logic en,
  input  logic vco_en,
  output logic clk,
  output logic pass
);
  logic sampled = 1'b0;
  logic clear;

  initial pass = 1'b0;

  assign clk = bypass === 1'b1 ? ref_clk : pll;
  assign clear = vco_en !== 1'b1 && bypass !== 1'b1;

  // pass changes only while clk is low, so it never cuts a pulse
  always @(posedge clk or posedge clear)
    if (clear) sampled <= 1'b0;
    else       sampled <= en;

  always @(negedge clk or posedge clear)
    if (clear) pass <= 1'b0;
    else       pass <= sampled;

endmodule
