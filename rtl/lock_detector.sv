module lock_detector (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [13:0] count,
  input  logic        count_valid,
  output logic        mark,
  output logic        lock,
  output logic        loss
);

  // 190 reference cycles of acquisition, then back-to-back windows of 256
  localparam int ACQUIRE_CYCLES = 95;
  localparam int WINDOW_CYCLES  = 128;
  localparam int TARGET        = 512;
  localparam int ERROR_LIMIT   = 64;

  logic [6:0]        timer;
  logic              running;
  logic              primed;
  logic              steady;
  logic signed [7:0] sum;

  logic signed [14:0] error_full;
  logic signed [7:0]  error;
  logic signed [7:0]  sum_next;
  logic               within_one;
  logic signed [7:0]  error_low;

  assign error_low = error_full[7:0];

  always_comb begin
    error_full = $signed({1'b0, count}) - TARGET;
    if (error_full > ERROR_LIMIT)       error = 8'(ERROR_LIMIT);
    else if (error_full < -ERROR_LIMIT) error = -8'(ERROR_LIMIT);
    else                                error = error_low;
    sum_next   = sum + error;
    within_one = sum_next >= -1 && sum_next <= 1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer   <= '0;
      running <= 1'b0;
      primed  <= 1'b0;
      steady  <= 1'b0;
      sum     <= '0;
      mark    <= 1'b0;
      lock    <= 1'b0;
      loss    <= 1'b0;
    end else if (!enable) begin
      timer   <= '0;
      running <= 1'b0;
      primed  <= 1'b0;
      steady  <= 1'b0;
      sum     <= '0;
      mark    <= 1'b0;
      lock    <= 1'b0;
      loss    <= 1'b0;
    end else begin
      loss <= 1'b0;

      // the 7-bit timer wraps once a window
      if (!running) begin
        mark  <= timer == ACQUIRE_CYCLES - 1;
        timer <= timer == ACQUIRE_CYCLES - 1 ? '0 : timer + 1'b1;
        if (timer == ACQUIRE_CYCLES - 1) running <= 1'b1;
      end else begin
        mark  <= timer == WINDOW_CYCLES - 1;
        timer <= timer + 1'b1;
      end

      // the first read only sets the boundary of the first window
      if (count_valid) begin
        primed <= 1'b1;
        if (primed) begin
          if (lock) begin
            if (within_one) begin
              sum <= sum_next;
            end else begin
              lock   <= 1'b0;
              loss   <= 1'b1;
              steady <= 1'b0;
              sum    <= '0;
            end
          end else if (within_one) begin
            // sum within one of its value at the start of two successive windows
            steady <= !steady;
            sum    <= steady ? '0 : sum_next;
            lock   <= steady;
          end else begin
            steady <= 1'b0;
            sum    <= '0;
          end
        end
      end
    end

endmodule
