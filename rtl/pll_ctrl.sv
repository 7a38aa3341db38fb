module pll_ctrl (
  input  logic       clk_ref,
  input  logic       clk_cnt,
  input  logic       rst_n,
  output logic       pclk,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       bias_en,
  output logic       vco_en,
  output logic [2:0] band,
  output logic [3:0] icode,
  output logic       pfd_en,
  output logic [1:0] force_sel,
  output logic [2:0] out_gate,
  output logic       bypass,
  output logic       lock,
  output logic       cal_fail
);

  localparam logic [1:0] FORCE_OFF = 2'b00;
  localparam logic [1:0] FORCE_MID = 2'b10;

  logic        rst_pclk_n;
  logic        rst_ref_n;
  logic        enable;
  logic        auto_recal;
  logic        manual;
  logic [2:0]  manual_band;
  logic [3:0]  manual_icode;
  logic [13:0] count;
  logic        count_valid;
  logic        cal_mark;
  logic        lock_mark;
  logic [2:0]  cal_band;
  logic [3:0]  cal_icode;
  logic [1:0]  cal_force;
  logic        cal_ok;
  logic        cal_error;
  logic        trim_saturated;
  logic        loss;
  logic        seq_bias_en;
  logic        seq_vco_en;
  logic        seq_pfd_en;
  logic        hold_middle;
  logic        cal_start;
  logic        cal_active;
  logic        lock_enable;
  logic        cal_done;
  logic        mode_manual;
  logic [2:0]  out_en;
  logic        bypass_request;
  logic        released;
  logic        run;

  clock_reset clocks (
    .clk_ref,
    .rst_n,
    .pclk,
    .rst_pclk_n,
    .rst_ref_n
  );

  registers regs (
    .clk(pclk),
    .rst_n(rst_pclk_n),
    .psel,
    .penable,
    .pwrite,
    .paddr,
    .pwdata,
    .prdata,
    .enable,
    .auto_recal,
    .manual,
    .manual_band,
    .manual_icode,
    .out_en,
    .bypass_request,
    .band,
    .icode,
    .lock,
    .loss,
    .cal_done,
    .cal_fail,
    .trim_saturated,
    .count
  );

  sequencer control (
    .clk(pclk),
    .rst_n(rst_pclk_n),
    .enable,
    .auto_recal,
    .manual,
    .cal_ok,
    .cal_error,
    .loss,
    .released,
    .bias_en(seq_bias_en),
    .vco_en(seq_vco_en),
    .pfd_en(seq_pfd_en),
    .hold_middle,
    .cal_start,
    .cal_active,
    .lock_enable,
    .run,
    .cal_done,
    .cal_fail,
    .mode_manual
  );

  freq_counter counter (
    .clk(pclk),
    .rst_n(rst_pclk_n),
    .clk_cnt,
    .rst_cnt_n(rst_ref_n),
    .mark(cal_mark || lock_mark),
    .count,
    .count_valid
  );

  calibration cal (
    .clk(pclk),
    .rst_n(rst_pclk_n),
    .start(cal_start),
    .active(cal_active),
    .count,
    .count_valid,
    .mark(cal_mark),
    .band(cal_band),
    .icode(cal_icode),
    .force_sel(cal_force),
    .done(cal_ok),
    .fail(cal_error),
    .saturated(trim_saturated)
  );

  output_gate gates (
    .clk(pclk),
    .rst_n(rst_pclk_n),
    .out_en,
    .bypass_request,
    .loop_ready(run && lock),
    .out_gate,
    .bypass,
    .released
  );

  lock_detector detector (
    .clk(pclk),
    .rst_n(rst_pclk_n),
    .enable(lock_enable),
    .count,
    .count_valid,
    .mark(lock_mark),
    .lock,
    .loss
  );

  // registered outputs, so the analog controls never see a decode glitch. The codes change only with
  // the loop open, and a write to BAND or ICODE in lock waits until the loop next opens.
  always_ff @(posedge pclk or negedge rst_pclk_n)
    if (!rst_pclk_n) begin
      bias_en   <= 1'b0;
      vco_en    <= 1'b0;
      pfd_en    <= 1'b0;
      force_sel <= FORCE_OFF;
      band      <= '0;
      icode     <= '0;
    end else begin
      bias_en   <= seq_bias_en;
      vco_en    <= seq_vco_en;
      pfd_en    <= seq_pfd_en;
      force_sel <= cal_active ? cal_force : (hold_middle ? FORCE_MID : FORCE_OFF);
      if (!seq_pfd_en) begin
        band  <= mode_manual ? manual_band : cal_band;
        icode <= mode_manual ? manual_icode : cal_icode;
      end
    end

endmodule
