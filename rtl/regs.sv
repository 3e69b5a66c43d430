// Control and status registers on a synchronous port of clk_word.
module regs (
  input  logic               clk_word,
  input  logic               rst_n,
  input  logic [5:0]         reg_addr,
  input  logic [15:0]        reg_wdata,
  input  logic               reg_write,
  output logic [15:0]        reg_rdata,
  // control
  output logic               cal_enable,
  output logic               gain_override,
  output logic               pi_override,
  output logic               trim_override,
  output logic               recalibrate,  // pulse with the write
  output logic               prbs_clear,   // pulse with the write
  output logic [2:0]         k1_override,
  output logic [2:0]         k2_override,
  output logic [6:0]         pi_code,
  output logic [15:0]        cal_timeout,
  output logic [15:0]        acq_timeout,
  output logic [7:0]         quiet_words,
  output logic [55:0]        trim_codes,   // sampler j in [7j+6:7j]
  // status
  input  logic [2:0]         state,
  input  logic               cal_done,
  input  logic               cal_fail,
  input  logic               cal_timed_out,
  input  logic               acq_timed_out,
  input  logic               locked_once,
  input  logic               estimate_done,
  input  logic               small_offset,
  input  logic               centred,
  input  logic               wake_sync,
  input  logic               prbs_lock,
  input  logic [1:0]         phase,
  input  logic [7:0]         cal_fail_mask,
  input  logic signed [11:0] preset,
  input  logic signed [10:0] integral,
  input  logic [14:0]        phase_acc,
  input  logic [2:0]         k1,
  input  logic [2:0]         k2,
  input  logic [15:0]        prbs_errors,
  input  logic [55:0]        cal_codes
);

  // ADDRESSES
  localparam logic [5:0] CONTROL       = 6'h00;
  localparam logic [5:0] COMMAND       = 6'h01;
  localparam logic [5:0] GAIN          = 6'h02;
  localparam logic [5:0] PI_CODE       = 6'h03;
  localparam logic [5:0] CAL_TIMEOUT   = 6'h04;
  localparam logic [5:0] ACQ_TIMEOUT   = 6'h05;
  localparam logic [5:0] QUIET_WORDS   = 6'h06;
  localparam logic [5:0] TRIM_CODE     = 6'h08;    // to 0x0b, two samplers each
  localparam logic [5:0] STATUS        = 6'h10;
  localparam logic [5:0] CAL_FAIL_MASK = 6'h11;
  localparam logic [5:0] ESTIMATE      = 6'h12;
  localparam logic [5:0] INTEGRAL      = 6'h13;
  localparam logic [5:0] PHASE_ACC     = 6'h14;
  localparam logic [5:0] LOOP_GAIN     = 6'h15;
  localparam logic [5:0] PRBS_ERRORS   = 6'h16;
  localparam logic [5:0] CAL_CODE      = 6'h18;    // to 0x1b, two samplers each

  localparam logic [15:0] CAL_TIMEOUT_RESET = 16'd1024;
  localparam logic [15:0] ACQ_TIMEOUT_RESET = 16'd512;
  localparam logic [7:0]  QUIET_WORDS_RESET = 8'd24;

  // WRITES
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      cal_enable    <= 1'b1;
      gain_override <= 1'b0;
      pi_override   <= 1'b0;
      trim_override <= 1'b0;
      k1_override   <= 3'd2;
      k2_override   <= 3'd1;
      pi_code       <= 7'd0;
      cal_timeout   <= CAL_TIMEOUT_RESET;
      acq_timeout   <= ACQ_TIMEOUT_RESET;
      quiet_words   <= QUIET_WORDS_RESET;
      trim_codes    <= {8{7'd64}};
    end else if (reg_write) begin
      case (reg_addr)
        CONTROL:     {trim_override, pi_override, gain_override, cal_enable} <= reg_wdata[3:0];
        GAIN:        {k2_override, k1_override} <= {reg_wdata[6:4], reg_wdata[2:0]};
        PI_CODE:     pi_code <= reg_wdata[6:0];
        CAL_TIMEOUT: cal_timeout <= reg_wdata;
        ACQ_TIMEOUT: acq_timeout <= reg_wdata;
        QUIET_WORDS: quiet_words <= reg_wdata[7:0];
        default:
          if (reg_addr[5:2] == TRIM_CODE[5:2])
            trim_codes[14*reg_addr[1:0] +: 14] <= {reg_wdata[14:8], reg_wdata[6:0]};
      endcase
    end
  end

  assign recalibrate = reg_write && reg_addr == COMMAND && reg_wdata[0];
  assign prbs_clear  = reg_write && reg_addr == COMMAND && reg_wdata[1];

  // READS
  always_comb begin
    reg_rdata = 16'd0;
    case (reg_addr)
      CONTROL:       reg_rdata = {12'd0, trim_override, pi_override, gain_override, cal_enable};
      GAIN:          reg_rdata = {9'd0, k2_override, 1'b0, k1_override};
      PI_CODE:       reg_rdata = {9'd0, pi_code};
      CAL_TIMEOUT:   reg_rdata = cal_timeout;
      ACQ_TIMEOUT:   reg_rdata = acq_timeout;
      QUIET_WORDS:   reg_rdata = {8'd0, quiet_words};
      STATUS:        reg_rdata = {1'b0, centred, phase, wake_sync, prbs_lock, small_offset, estimate_done,
                                  locked_once, acq_timed_out, cal_timed_out, cal_fail, cal_done, state};
      CAL_FAIL_MASK: reg_rdata = {8'd0, cal_fail_mask};
      ESTIMATE:      reg_rdata = {{4{preset[11]}}, preset};
      INTEGRAL:      reg_rdata = {{5{integral[10]}}, integral};
      PHASE_ACC:     reg_rdata = {1'b0, phase_acc};
      LOOP_GAIN:     reg_rdata = {9'd0, k2, 1'b0, k1};
      PRBS_ERRORS:   reg_rdata = prbs_errors;
      default:
        if (reg_addr[5:2] == TRIM_CODE[5:2])
          reg_rdata = {1'b0, trim_codes[14*reg_addr[1:0] + 7 +: 7], 1'b0, trim_codes[14*reg_addr[1:0] +: 7]};
        else if (reg_addr[5:2] == CAL_CODE[5:2])
          reg_rdata = {1'b0, cal_codes[14*reg_addr[1:0] + 7 +: 7], 1'b0, cal_codes[14*reg_addr[1:0] +: 7]};
    endcase
  end

endmodule
