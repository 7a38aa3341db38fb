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
  localparam int HOLD_LIMIT    = 256;

  logic [6:0]        timer;
  logic              running;
  logic              primed;
  logic              steady;
  logic signed [7:0] sum;
  logic              holding;
  logic [7:0]        windows;
  logic [8:0]        hold_left;

  logic signed [14:0] error_full;
  logic signed [7:0]  error;
  logic signed [7:0]  sum_next;
  logic               within_one;
  logic signed [7:0]  error_low;
  logic [7:0]         windows_next;
  logic [8:0]         hold_length;

  assign error_low = error_full[7:0];

  always_comb begin
    error_full = $signed({1'b0, count}) - TARGET;
    if (error_full > ERROR_LIMIT)       error = 8'(ERROR_LIMIT);
    else if (error_full < -ERROR_LIMIT) error = -8'(ERROR_LIMIT);
    else                                error = error_low;
    sum_next   = sum + error;
    within_one = sum_next >= -1 && sum_next <= 1;

    // a slip that gathered two counts in N windows gathers two again in 3N
    windows_next = windows == 8'hff ? windows : windows + 1'b1;
    hold_length  = windows_next > HOLD_LIMIT / 3 ? 9'(HOLD_LIMIT) : 9'(3 * windows_next);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {timer, running, primed, steady, sum, holding, windows, hold_left, mark, lock, loss} <= '0;
    end else if (!enable) begin
      {timer, running, primed, steady, sum, holding, windows, hold_left, mark, lock, loss} <= '0;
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
              sum     <= sum_next;
              windows <= windows_next;
            end else begin
              lock      <= 1'b0;
              loss      <= 1'b1;
              steady    <= 1'b0;
              sum       <= '0;
              holding   <= 1'b1;
              windows   <= '0;
              hold_left <= hold_length;
            end

          // after a loss with the loop closed, lock returns only after 3N quiet windows, because a
          // slip below half a count a window passes the two-window rule. Every further slip is a
          // loss too, so auto_recal set during the hold still acts.
          end else if (holding) begin
            if (!within_one) begin
              loss      <= 1'b1;
              sum       <= '0;
              windows   <= '0;
              hold_left <= hold_length;
            end else if (hold_left == 9'd1) begin
              lock    <= 1'b1;
              sum     <= '0;
              holding <= 1'b0;
              windows <= '0;
            end else begin
              sum       <= sum_next;
              windows   <= windows_next;
              hold_left <= hold_left - 1'b1;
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
