module registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [7:0]  pwdata,
  output logic [7:0]  prdata,
  output logic        enable,
  output logic        auto_recal,
  output logic        manual,
  output logic [2:0]  manual_band,
  output logic [3:0]  manual_icode,
  output logic [2:0]  out_en,
  output logic        bypass_request,
  input  logic [2:0]  band,
  input  logic [3:0]  icode,
  input  logic        lock,
  input  logic        loss,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        trim_saturated,
  input  logic [13:0] count
);

  localparam logic [3:0] CTRL       = 4'h0;
  localparam logic [3:0] BAND       = 4'h1;
  localparam logic [3:0] ICODE      = 4'h2;
  localparam logic [3:0] STATUS     = 4'h3;
  localparam logic [3:0] COUNT_LOW  = 4'h4;
  localparam logic [3:0] COUNT_HIGH = 4'h5;
  localparam logic [3:0] OUTPUTS    = 4'h6;

  logic       loss_of_lock;
  logic [5:0] count_high;
  logic       write;
  logic       read;
  logic [7:0] count_low;

  assign write = psel && penable && pwrite;
  assign read  = psel && penable && !pwrite;
  assign count_low = count[7:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable         <= 1'b0;
      auto_recal     <= 1'b0;
      manual         <= 1'b0;
      manual_band    <= 3'd4;
      manual_icode   <= 4'd6;
      loss_of_lock   <= 1'b0;
      count_high     <= '0;
      out_en         <= 3'b111;
      bypass_request <= 1'b0;
    end else begin
      if (write) begin
        case (paddr)
          CTRL:    {manual, auto_recal, enable} <= pwdata[2:0];
          BAND:    manual_band  <= pwdata[2:0];
          ICODE:   manual_icode <= pwdata[3:0];
          OUTPUTS: {bypass_request, out_en} <= pwdata[3:0];
          default: ;
        endcase
      end

      // a new loss wins over a clear in the same cycle
      if (loss)
        loss_of_lock <= 1'b1;
      else if (write && paddr == STATUS && pwdata[1])
        loss_of_lock <= 1'b0;

      // the high byte is held from the read of the low byte
      if (read && paddr == COUNT_LOW)
        count_high <= count[13:8];
    end

  always_comb begin
    prdata = '0;
    if (psel && !pwrite)
      case (paddr)
        CTRL:       prdata = {5'b0, manual, auto_recal, enable};
        BAND:       prdata = {5'b0, band};
        ICODE:      prdata = {4'b0, icode};
        STATUS:     prdata = {3'b0, trim_saturated, cal_fail, cal_done, loss_of_lock, lock};
        COUNT_LOW:  prdata = count_low;
        COUNT_HIGH: prdata = {2'b0, count_high};
        OUTPUTS:    prdata = {4'b0, bypass_request, out_en};
        default:    prdata = '0;
      endcase
  end

endmodule
