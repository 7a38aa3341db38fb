module output_gate (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] out_en,
  input  logic       bypass_request,
  input  logic       loop_ready,
  output logic [2:0] out_gate,
  output logic       bypass,
  output logic       released
);

  localparam logic [2:0] QUIET_CYCLES = 3'd4;

  // cycles that every gate has been closed and cycles since bypass switched, both held at 4
  logic [2:0] closed_cycles;
  logic [2:0] switched_cycles;
  logic       closed;
  logic       settled;

  assign closed   = closed_cycles == QUIET_CYCLES;
  assign settled  = bypass == bypass_request && switched_cycles == QUIET_CYCLES;

  // the outputs stop following the loop once the gates have been closed for 4 cycles, or in bypass
  assign released = closed || bypass;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      out_gate        <= '0;
      bypass          <= 1'b0;
      closed_cycles   <= QUIET_CYCLES;
      switched_cycles <= QUIET_CYCLES;
    end else begin
      out_gate <= settled && (bypass || loop_ready) ? out_en : '0;

      if (|out_gate)   closed_cycles <= '0;
      else if (!closed) closed_cycles <= closed_cycles + 1'b1;

      // bypass moves only behind gates closed for 4 cycles, and they stay closed 4 cycles after
      if (bypass != bypass_request && closed) begin
        bypass          <= bypass_request;
        switched_cycles <= '0;
      end else if (switched_cycles != QUIET_CYCLES) begin
        switched_cycles <= switched_cycles + 1'b1;
      end
    end

endmodule
