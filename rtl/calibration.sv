module calibration (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        active,
  input  logic [13:0] count,
  input  logic        count_valid,
  output logic        mark,
  output logic [2:0]  band,
  output logic [3:0]  icode,
  output logic [1:0]  force_sel,
  output logic        done,
  output logic        fail,
  output logic        saturated
);

  localparam logic [1:0] FORCE_LOW  = 2'b01;
  localparam logic [1:0] FORCE_MID  = 2'b10;
  localparam logic [1:0] FORCE_HIGH = 2'b11;

  // durations in pclk cycles, two reference cycles each
  localparam int SETTLE_CYCLES = 32;
  localparam int SEARCH_CYCLES = 128;
  localparam int LAST_CYCLES   = 256;
  localparam int TRIM_CYCLES   = 768;
  localparam int HOLD_CYCLES   = 160;

  // counts at f_vco = 32 fref over 256, 512 and 1536 reference cycles
  localparam int SEARCH_TARGET = 512;
  localparam int LAST_TARGET   = 1024;
  localparam int TRIM_TARGET   = 3072;

  // 14 + icode = K / D. The loop needs Icp |Kvco| = 2 pi fc N (b+1) / (b R)
  // = 2 pi * 2 MHz * 32 * 31/30 / 8.66 kOhm = 4.80e4 A Hz/V. D over 1536 cycles is
  // |Kvco| * 0.44 VDD * 1536 * 8 ns / 16 = 3.38e-7 |Kvco| VDD, and Icp = 20 uA * (VDD / 1.8 V) * (14 + icode),
  // so VDD cancels and K = 4.80e4 * 1.8 V * 3.38e-7 / 20 uA = 1459, taken as 1460 (20 units at D = 73).
  localparam int K = 1460;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, READ, CHECK, HOLD} state_t;
  typedef enum logic [1:0] {SEARCH, TRIM_LOW, TRIM_HIGH} step_t;

  state_t             state;
  step_t              step;
  logic [1:0]         search_index;
  logic [9:0]         timer;
  logic [9:0]         window;
  logic [2:0]         decided;
  logic [2:0]         best_band;
  logic signed [16:0] best_error;
  logic signed [16:0] previous_error;
  logic [13:0]        count_low;
  logic [13:0]        count_high;
  logic               second_trim;

  logic [15:0]        dividend;
  logic [15:0]        divisor;
  logic [15:0]        remainder;
  logic [15:0]        quotient;
  logic [4:0]         divide_steps;

  // search error on the scale of the 512-cycle window
  logic signed [16:0] count_error;
  logic signed [16:0] band0_error;
  logic               too_fast;
  logic [2:0]         bit_under_test;
  logic [2:0]         decided_next;
  logic [2:0]         best_next;
  logic signed [16:0] best_error_next;
  logic signed [15:0] difference;
  logic [16:0]        remainder_shifted;
  logic               dividend_msb;

  assign dividend_msb = dividend[15];

  function automatic logic [16:0] magnitude(input logic signed [16:0] value);
    return value < 0 ? -value : value;
  endfunction

  always_comb begin
    bit_under_test = 3'b100 >> search_index;
    if (search_index == 2'd2) begin
      count_error = $signed({3'b0, count}) - LAST_TARGET;
      too_fast    = count > LAST_TARGET;
    end else begin
      count_error = ($signed({3'b0, count}) - SEARCH_TARGET) <<< 1;
      too_fast    = count > SEARCH_TARGET;
    end
    decided_next    = too_fast ? (decided | bit_under_test) : decided;
    best_next       = best_band;
    best_error_next = best_error;
    if (magnitude(count_error) < magnitude(best_error)) begin
      best_next       = band;
      best_error_next = count_error;
    end

    // band 0 is never counted; its error is extrapolated from bands 1 and 2
    band0_error = count_error + (count_error - previous_error);

    difference = $signed({2'b0, count_low}) - $signed({2'b0, count_high});
    remainder_shifted = {remainder, dividend_msb};
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      step           <= SEARCH;
      search_index   <= '0;
      timer          <= '0;
      window         <= '0;
      decided        <= '0;
      best_band      <= 3'd4;
      best_error     <= '0;
      previous_error <= '0;
      count_low      <= '0;
      count_high     <= '0;
      second_trim    <= 1'b0;
      dividend       <= '0;
      divisor        <= '0;
      remainder      <= '0;
      quotient       <= '0;
      divide_steps   <= '0;
      mark           <= 1'b0;
      band           <= 3'd4;
      icode          <= 4'd6;
      force_sel      <= FORCE_MID;
      done           <= 1'b0;
      fail           <= 1'b0;
      saturated      <= 1'b0;
    end else begin
      mark <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;

      // the middle tap while idle, so that a calibration cut short by power-down never starts the next
      // one at the tap it left
      if (!active) begin
        state     <= IDLE;
        force_sel <= FORCE_MID;
      end else case (state)
        IDLE:
          if (start) begin
            step         <= SEARCH;
            search_index <= '0;
            decided      <= '0;
            best_error   <= 17'sh0ffff;
            second_trim  <= 1'b0;
            saturated    <= 1'b0;
            band         <= 3'd4;
            force_sel    <= FORCE_MID;
            timer        <= '0;
            window       <= SEARCH_CYCLES[9:0];
            state        <= SETTLE;
          end

        SETTLE:
          if (timer == SETTLE_CYCLES - 1) begin
            mark  <= 1'b1;
            timer <= '0;
            state <= COUNT;
          end else begin
            timer <= timer + 1'b1;
          end

        COUNT:
          if (timer == window - 1'b1) begin
            mark  <= 1'b1;
            timer <= '0;
            state <= READ;
          end else begin
            timer <= timer + 1'b1;
          end

        READ:
          if (count_valid) begin
            case (step)
              SEARCH: begin
                decided        <= decided_next;
                best_band      <= best_next;
                best_error     <= best_error_next;
                previous_error <= count_error;
                state          <= SETTLE;
                if (search_index == 2'd2) begin
                  step      <= TRIM_LOW;
                  force_sel <= FORCE_LOW;
                  window    <= TRIM_CYCLES[9:0];
                  if (decided_next == 3'd0 && magnitude(band0_error) < magnitude(best_error_next))
                    band <= 3'd0;
                  else
                    band <= best_next;
                end else begin
                  search_index <= search_index + 1'b1;
                  band         <= decided_next | (bit_under_test >> 1);
                  window       <= (search_index == 2'd1) ? LAST_CYCLES[9:0] : SEARCH_CYCLES[9:0];
                end
              end
              TRIM_LOW: begin
                count_low <= count;
                step      <= TRIM_HIGH;
                force_sel <= FORCE_HIGH;
                state     <= SETTLE;
              end
              TRIM_HIGH: begin
                count_high <= count;
                state      <= CHECK;
              end
              default: state <= IDLE;
            endcase
          end

        CHECK:
          // a second trim one band toward the target, then failure
          if (difference <= 0) begin
            fail      <= 1'b1;
            force_sel <= FORCE_MID;
            state     <= IDLE;
          end else if (count_low < TRIM_TARGET || count_high > TRIM_TARGET) begin
            if (second_trim || (count_low < TRIM_TARGET ? band == 3'd0 : band == 3'd7)) begin
              fail      <= 1'b1;
              force_sel <= FORCE_MID;
              state     <= IDLE;
            end else begin
              second_trim <= 1'b1;
              band        <= count_low < TRIM_TARGET ? band - 1'b1 : band + 1'b1;
              step        <= TRIM_LOW;
              force_sel   <= FORCE_LOW;
              state       <= SETTLE;
            end
          end else begin
            dividend     <= 16'(2 * K) + 16'(difference);
            divisor      <= 16'(difference) << 1;
            remainder    <= '0;
            quotient     <= '0;
            divide_steps <= 5'd16;
            force_sel    <= FORCE_MID;
            state        <= HOLD;
          end

        HOLD: begin
          // round(K / D) as floor((2K + D) / 2D), one quotient bit a cycle
          if (divide_steps != 0) begin
            divide_steps <= divide_steps - 1'b1;
            dividend     <= dividend << 1;
            if (remainder_shifted >= {1'b0, divisor}) begin
              remainder <= 16'(remainder_shifted - {1'b0, divisor});
              quotient  <= {quotient[14:0], 1'b1};
            end else begin
              remainder <= remainder_shifted[15:0];
              quotient  <= {quotient[14:0], 1'b0};
            end
          end

          if (timer == HOLD_CYCLES - 1) begin
            if (quotient < 14) begin
              icode     <= 4'd0;
              saturated <= 1'b1;
            end else if (quotient > 29) begin
              icode     <= 4'd15;
              saturated <= 1'b1;
            end else begin
              icode <= 4'(quotient - 14);
            end
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
