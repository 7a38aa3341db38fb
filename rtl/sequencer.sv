module sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic auto_recal,
  input  logic manual,
  input  logic cal_ok,
  input  logic cal_error,
  input  logic loss,
  input  logic released,
  output logic bias_en,
  output logic vco_en,
  output logic pfd_en,
  output logic hold_middle,
  output logic cal_start,
  output logic cal_active,
  output logic lock_enable,
  output logic run,
  output logic cal_done,
  output logic cal_fail,
  output logic mode_manual
);

  // 128 reference cycles of bias, 320 at the middle tap before a manual release
  localparam int BIAS_CYCLES   = 64;
  localparam int SETTLE_CYCLES = 160;

  typedef enum logic [2:0] {OFF, BIAS, SETTLE, CALIBRATE, RUN, CLOSE, FAILED} state_t;

  state_t     state;
  logic [7:0] timer;
  logic       stopping;

  // the mode is taken once, as the sequence starts, so a write to CTRL.manual during calibration
  // waits for the next enable
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)            mode_manual <= 1'b0;
    else if (state == OFF) mode_manual <= manual;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= OFF;
      timer     <= '0;
      stopping  <= 1'b0;
      cal_start <= 1'b0;
      cal_done  <= 1'b0;
      cal_fail  <= 1'b0;
    end else begin
      cal_start <= 1'b0;

      // on power-down the state holds, analog enables included, until the gates have been closed
      // for 4 cycles. An enable written back meanwhile still restarts from OFF.
      if (!enable || stopping) begin
        if (released) begin
          state    <= OFF;
          timer    <= '0;
          stopping <= 1'b0;
          cal_done <= 1'b0;
          cal_fail <= 1'b0;
        end else begin
          stopping <= 1'b1;
        end
      end else case (state)
        OFF:
          state <= BIAS;

        BIAS:
          if (timer == BIAS_CYCLES - 1) begin
            timer <= '0;
            if (mode_manual) begin
              state <= SETTLE;
            end else begin
              state     <= CALIBRATE;
              cal_start <= 1'b1;
            end
          end else begin
            timer <= timer + 1'b1;
          end

        SETTLE:
          if (timer == SETTLE_CYCLES - 1) state <= RUN;
          else                             timer <= timer + 1'b1;

        CALIBRATE:
          if (cal_ok) begin
            state    <= RUN;
            cal_done <= 1'b1;
          end else if (cal_error) begin
            state    <= FAILED;
            cal_fail <= 1'b1;
          end

        RUN:
          if (loss && auto_recal && !mode_manual) begin
            state    <= CLOSE;
            cal_done <= 1'b0;
          end

        // the loop stays closed until the gates have been shut for 4 cycles
        CLOSE:
          if (released) begin
            state     <= CALIBRATE;
            cal_start <= 1'b1;
          end

        default: ;
      endcase
    end

  assign bias_en     = state != OFF;
  assign vco_en      = state != OFF && state != BIAS;
  assign pfd_en      = state == RUN || state == CLOSE;
  assign hold_middle = state == BIAS || state == SETTLE || state == FAILED;
  assign cal_active  = state == CALIBRATE;
  assign lock_enable = state == RUN;
  assign run         = state == RUN && enable && !stopping;

endmodule
