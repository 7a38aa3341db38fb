module freq_counter #(
  parameter int WIDTH = 14,
  parameter int READ_DELAY = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clk_cnt,
  input  logic             rst_cnt_n,
  input  logic             mark,
  output logic [WIDTH-1:0] count,
  output logic             count_valid
);

  logic             cnt_rst_n;
  logic [WIDTH-1:0] cycles;
  logic [WIDTH-1:0] capture;
  logic             mark_toggle;
  logic             mark_sync;
  logic             mark_seen;

  // counting domain
  reset_sync cnt_reset (.clk(clk_cnt), .rst_n(rst_cnt_n), .rst_sync_n(cnt_rst_n));
  bit_sync mark_cross (.clk(clk_cnt), .rst_n(cnt_rst_n), .d(mark_toggle), .q(mark_sync));

  always_ff @(posedge clk_cnt or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      cycles    <= '0;
      capture   <= '0;
      mark_seen <= 1'b0;
    end else begin
      cycles    <= cycles + 1'b1;
      mark_seen <= mark_sync;
      if (mark_sync != mark_seen) capture <= cycles;
    end

  // logic domain
  // capture is taken within three clk_cnt cycles of the mark and then holds for the rest of the
  // window, so it is read as a quiet bus READ_DELAY pclk cycles after the mark
  logic [READ_DELAY-1:0] read_pipe;
  logic [WIDTH-1:0]      last_capture;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mark_toggle  <= 1'b0;
      read_pipe    <= '0;
      last_capture <= '0;
      count        <= '0;
      count_valid  <= 1'b0;
    end else begin
      if (mark) mark_toggle <= ~mark_toggle;
      read_pipe   <= {read_pipe[READ_DELAY-2:0], mark};
      count_valid <= read_pipe[READ_DELAY-1];
      if (read_pipe[READ_DELAY-1]) begin
        count        <= capture - last_capture;
        last_capture <= capture;
      end
    end

endmodule
