// Receiver slice logic: data recovery, the clock recovery loop, calibration and registers.
module rx_logic (
  input  logic        clk_word,
  input  logic        rst_n,          // asynchronous
  input  logic        wake,           // asynchronous, from the link layer
  input  logic [15:0] d16,            // d16[n] from sampler (n + 4) mod 8
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  output logic [8:0]  data,           // data[0] is the earliest bit
  output logic [3:0]  count,
  output logic [27:0] pi_sel_wt,      // PI k in [7k+6:7k], launched on the falling edge
  output logic [55:0] trim,           // sampler j in [7j+6:7j]
  output logic [2:0]  state,
  output logic        cal_fail,
  output logic        acq_timeout
);

  logic               rst_int_n, rst_sync_n;
  logic [31:0]        samples;
  logic [15:0]        edge_counts;
  logic [1:0]         position, phase;
  logic               no_edge, up, down;
  logic               wake_sync, cal_start, cal_run, estimate_clear, estimate_run;
  logic               load_estimate, load_default, track_start, track, coast, locked_once, cal_timed_out;
  logic               centred, centre;
  logic               cal_done;
  logic [7:0]         cal_fail_mask;
  logic [55:0]        cal_codes;
  logic               estimate_done, small_offset;
  logic signed [11:0] preset;
  logic [2:0]         k1_estimate, k2_estimate, k1, k2;
  logic [14:0]        phase_acc;
  logic signed [10:0] integral;
  logic [15:0]        prbs_errors;
  logic               prbs_lock;

  // control fields
  logic               cal_enable, gain_override, pi_override, trim_override, recalibrate, prbs_clear;
  logic [2:0]         k1_override, k2_override;
  logic [6:0]         pi_code;
  logic [15:0]        cal_timeout, acq_timeout_words;
  logic [7:0]         quiet_words;
  logic [55:0]        trim_codes;

  // RESET
  reset_sync reset (.clk_word, .rst_n, .rst_int_n, .rst_sync_n);

  // DATA PATH
  deser_1to2 deser (.clk_word, .d16, .samples);

  ospd detector (.clk_word, .samples, .edge_counts, .position, .no_edge);

  // The selector centres sample 0 only once the loop has pulled it in.
  assign centre = track && centred;

  bit_selector selector (
    .clk_word, .rst_n(rst_sync_n), .samples, .edge_counts, .position, .no_edge, .centre, .data, .count,
    .phase
  );

  prbs_checker prbs (
    .clk_word, .rst_n(rst_int_n), .clear(prbs_clear), .data, .count, .errors(prbs_errors),
    .prbs_lock
  );

  // LOOP
  bbpd phase_detector (.clk_word, .samples, .up, .down);

  freq_estimator estimator (
    .clk_word, .rst_n(rst_int_n), .clear(estimate_clear), .run(estimate_run), .position, .no_edge,
    .quiet_words, .done(estimate_done), .small_offset, .preset, .k1(k1_estimate), .k2(k2_estimate)
  );

  loop_filter filter (
    .clk_word, .rst_n(rst_int_n), .clear(estimate_clear), .track_start, .track, .coast, .load_estimate,
    .load_default, .up, .down, .position, .no_edge, .preset, .k1_estimate, .k2_estimate, .gain_override,
    .k1_override, .k2_override, .phase_acc, .integral, .k1, .k2, .centred
  );

  pi_encoder encoder (
    .clk_word, .rst_n(rst_int_n), .code(pi_override ? pi_code : phase_acc[14:8]), .pi_sel_wt
  );

  // CALIBRATION AND SEQUENCE
  offset_cal calibration (
    .clk_word, .rst_n(rst_int_n), .start(cal_start), .run(cal_run), .samples, .trim_override,
    .override_codes(trim_codes), .trim, .cal_codes, .done(cal_done), .fail(cal_fail),
    .fail_mask(cal_fail_mask)
  );

  wake_seq sequencer (
    .clk_word, .rst_n(rst_int_n), .wake, .cal_enable, .recalibrate, .cal_done, .cal_fail,
    .estimate_done, .cal_timeout, .acq_timeout(acq_timeout_words), .state, .wake_sync, .cal_start,
    .cal_run, .estimate_clear, .estimate_run, .load_estimate, .load_default, .track_start, .track, .coast,
    .locked_once, .cal_timed_out, .acq_timed_out(acq_timeout)
  );

  // REGISTERS
  regs registers (
    .clk_word, .rst_n(rst_int_n), .reg_addr, .reg_wdata, .reg_write, .reg_rdata, .cal_enable,
    .gain_override, .pi_override, .trim_override, .recalibrate, .prbs_clear, .k1_override,
    .k2_override, .pi_code, .cal_timeout, .acq_timeout(acq_timeout_words), .quiet_words, .trim_codes,
    .state, .cal_done, .cal_fail, .cal_timed_out, .acq_timed_out(acq_timeout), .locked_once,
    .estimate_done, .small_offset, .centred, .wake_sync, .prbs_lock, .phase, .cal_fail_mask, .preset,
    .integral, .phase_acc, .k1, .k2, .prbs_errors, .cal_codes
  );

endmodule
