`timescale 1ns/1ps

module tb_ami_words;

  localparam int MAX_WORDS   = 8192;
  localparam int RESET_WORDS = 2;

  logic        clk_word = 1'b0;
  logic        rst_n    = 1'b0;
  logic        wake     = 1'b0;
  logic [31:0] samples  = 32'd0;
  logic [35:0] stimulus [MAX_WORDS];   // {3'b0, wake, samples}

  // settings
  logic        gain_override = 1'b0;
  logic [2:0]  k1_override   = 3'd2;
  logic [2:0]  k2_override   = 3'd1;
  logic [15:0] acq_timeout   = 16'd512;
  logic [7:0]  quiet_words   = 8'd24;

  // DESIGN
  logic [15:0]        edge_counts;
  logic [1:0]         position, phase;
  logic               no_edge, up, down;
  logic [2:0]         state;
  logic               estimate_clear, estimate_run, load_estimate, load_default, track_start, track, coast;
  logic               estimate_done, small_offset, centred;
  logic signed [11:0] preset;
  logic [2:0]         k1_estimate, k2_estimate, k1, k2;
  logic [14:0]        phase_acc;
  logic signed [10:0] integral;
  logic [8:0]         data;
  logic [3:0]         count;

  ospd detector (.clk_word, .samples, .edge_counts, .position, .no_edge);

  bbpd phase_detector (.clk_word, .samples, .up, .down);

  wake_seq sequencer (
    .clk_word, .rst_n, .wake, .cal_enable(1'b0), .recalibrate(1'b0), .cal_done(1'b0), .cal_fail(1'b0),
    .estimate_done, .cal_timeout(16'd1024), .acq_timeout, .state, .wake_sync(), .cal_start(), .cal_run(),
    .estimate_clear, .estimate_run, .load_estimate, .load_default, .track_start, .track, .coast,
    .locked_once(), .cal_timed_out(), .acq_timed_out()
  );

  freq_estimator estimator (
    .clk_word, .rst_n, .clear(estimate_clear), .run(estimate_run), .position, .no_edge, .quiet_words,
    .done(estimate_done), .small_offset, .preset, .k1(k1_estimate), .k2(k2_estimate)
  );

  loop_filter filter (
    .clk_word, .rst_n, .clear(estimate_clear), .track_start, .track, .coast, .load_estimate,
    .load_default, .up, .down, .position, .no_edge, .preset, .k1_estimate, .k2_estimate, .gain_override,
    .k1_override, .k2_override, .phase_acc, .integral, .k1, .k2, .centred
  );

  bit_selector selector (
    .clk_word, .rst_n, .samples, .edge_counts, .position, .no_edge, .centre(track && centred), .data,
    .count, .phase
  );

  // RUN
  string stimulus_path, out_path;
  int    words, out, override_gains;
  int    word_position, word_no_edge, word_up, word_down, word_estimator_slip, word_loop_slip;

  task automatic clock_word();
    #400 clk_word = 1'b1;
    #500 clk_word = 1'b0;
    #100;
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("out=%s", out_path)
        || !$value$plusargs("words=%d", words))
      $fatal(1, "tb_ami_words needs +stimulus=, +out= and +words=");
    if (words < 1 || words > MAX_WORDS)
      $fatal(1, "%0d words is outside 1 .. %0d", words, MAX_WORDS);
    if ($value$plusargs("gains=%d", override_gains)) begin
      gain_override = 1'b1;
      k1_override   = 3'(override_gains / 10);
      k2_override   = 3'(override_gains % 10);
    end
    for (int n = 0; n < MAX_WORDS; n++)
      stimulus[n] = 36'hx;
    $readmemh(stimulus_path, stimulus, 0, words - 1);
    for (int n = 0; n < words; n++)
      if ($isunknown(stimulus[n]))
        $fatal(1, "%s: word %0d is missing or not hexadecimal", stimulus_path, n);
    out = $fopen(out_path, "w");
    if (out == 0)
      $fatal(1, "cannot write %s", out_path);

    // The detectors keep the last word's samples in flops without reset, so zero words are
    // clocked in under reset to give them a defined value.
    repeat (RESET_WORDS)
      clock_word();
    rst_n = 1'b1;

    for (int n = 0; n < words; n++) begin
      wake    = stimulus[n][32];
      samples = stimulus[n][31:0];
      #200;
      word_position       = position;
      word_no_edge        = no_edge;
      word_up             = up;
      word_down           = down;
      word_estimator_slip = estimator.slip;
      word_loop_slip      = filter.slip;
      clock_word();
      $fdisplay(out, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                n, word_position, word_no_edge, word_up, word_down, word_estimator_slip, word_loop_slip,
                state, estimate_done, small_offset, preset, k1_estimate, k2_estimate, phase_acc, integral,
                k1, k2, centred, phase, data, count);
    end
    $fclose(out);
    $finish;
  end

endmodule
