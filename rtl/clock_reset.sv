module clock_reset (
  input  logic clk_ref,
  input  logic rst_n,
  output logic pclk,
  output logic rst_pclk_n,
  output logic rst_ref_n
);

  reset_sync ref_reset (.clk(clk_ref), .rst_n, .rst_sync_n(rst_ref_n));

  // the divider takes its reset on a reference edge, where a high phase ends anyway, so an
  // assertion of rst_n never shortens a pclk pulse
  always_ff @(posedge clk_ref)
    pclk <= rst_ref_n ? ~pclk : 1'b0;

  // the pclk and clk_cnt domains take their reset from rst_ref_n, which falls with rst_n. Their own
  // clocks stop in reset, and a simulation with rst_n low from time zero gives them a reset edge
  // only through this copy, on the first reference edge.
  reset_sync pclk_reset (.clk(pclk), .rst_n(rst_ref_n), .rst_sync_n(rst_pclk_n));

endmodule
