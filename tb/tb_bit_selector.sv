`timescale 1ps/1ps

module tb_bit_selector;

  localparam int MAX_WORDS   = 320;
  localparam int MAX_SAMPLES = 32 * (MAX_WORDS + 1);
  localparam int MAX_BITS    = 4096;
  localparam int RESET_WORDS = 2;       // words taken by the selector while in reset

  // wraps allowed in a case
  localparam int WRAP_NONE  = 0;
  localparam int WRAP_NINE  = 1;        // 0 to 3 only, positive offset
  localparam int WRAP_SEVEN = 2;        // 3 to 0 only, negative offset
  localparam int WRAP_ANY   = 3;

  // DESIGN
  logic        clk_word = 1'b1;
  logic        rst_n    = 1'b0;
  logic [15:0] d16      = 16'd0;
  logic [31:0] samples;
  logic [15:0] edge_counts;
  logic [1:0]  position;
  logic        no_edge;
  logic [8:0]  data;
  logic [3:0]  count;
  logic [1:0]  phase;

  deser_1to2 deser (.clk_word, .d16, .samples);

  ospd detector (.clk_word, .samples, .edge_counts, .position, .no_edge);

  bit_selector selector (
    .clk_word, .rst_n, .samples, .edge_counts, .position, .no_edge, .centre(1'b0), .data, .count,
    .phase
  );

  // SENT STREAM AND SAMPLES
  // Bit n of the sent stream spans [n + edge_jitter[n], n + 1 + edge_jitter[n + 1]) in UI, and
  // sample k is taken at sample_time[k].
  bit  prbs         [127];
  real edge_jitter  [MAX_BITS];
  real sample_time  [MAX_SAMPLES];
  int  sample_bit   [MAX_SAMPLES];
  bit  sample_value [MAX_SAMPLES];

  int data_start, gap_start, gap_length;

  function automatic bit sent_value(input int n);
    if (n < data_start || (n >= gap_start && n < gap_start + gap_length))
      return 1'b0;
    return prbs[(n - data_start) % 127];
  endfunction

  function automatic int bit_at(input real t);
    int n;
    n = $rtoi($floor(t));
    if (t < n + edge_jitter[n])
      n = n - 1;
    else if (t >= n + 1 + edge_jitter[n + 1])
      n = n + 1;
    return n;
  endfunction

  function automatic real margin_of(input int k);
    real after_edge, before_edge;
    after_edge  = sample_time[k] - (sample_bit[k] + edge_jitter[sample_bit[k]]);
    before_edge = sample_bit[k] + 1 + edge_jitter[sample_bit[k] + 1] - sample_time[k];
    return (after_edge < before_edge) ? after_edge : before_edge;
  endfunction

  function automatic logic [15:0] half_word(input int w, input int first);
    logic [15:0] half;
    for (int n = 0; n < 16; n++)
      half[n] = sample_value[32*w + first + n];
    return half;
  endfunction

  // Edge counts of word w by class, from the model's own samples.
  function automatic logic [15:0] model_counts(input int w);
    logic [15:0] counts;
    counts = 16'd0;
    for (int m = 0; m < 32; m++)
      if (sample_value[32*w + m] != sample_value[32*w + m - 1])
        counts[4*(m%4) +: 4] = counts[4*(m%4) +: 4] + 4'd1;
    return counts;
  endfunction

  function automatic logic [1:0] model_vote(input logic [15:0] counts);
    logic [1:0] best;
    best = 2'd0;
    for (int b = 1; b < 4; b++)
      if (counts[4*b +: 4] > counts[4*best +: 4])
        best = 2'(b);
    return best;
  endfunction

  // Phase rule, written from its statement: hold while the most edges sit in class s-2 or s-1,
  // step to s+1 on class s and to s-1 on class s+1.
  function automatic logic [1:0] model_next_phase(input logic [1:0] s, input logic [15:0] counts);
    logic [3:0] at, after, zone;
    logic [1:0] next, early, late;
    next  = s + 2'd1;
    early = s + 2'd2;
    late  = s + 2'd3;
    at    = counts[4*s +: 4];
    after = counts[4*next +: 4];
    zone  = counts[4*early +: 4];
    if (counts[4*late +: 4] > zone)
      zone = counts[4*late +: 4];
    if (zone >= at && zone >= after)
      return s;
    return (at >= after) ? s + 2'd1 : s - 2'd1;
  endfunction

  // CASE STATE
  int    failed_cases, passed_cases;
  string failed_names;
  int    seed;

  int    bits_checked, bit_errors, drops, repeats, stray_bits, rule_errors, path_errors, unknowns;
  int    words_seven, words_nine, phase_moves, vote_changes, idle_words, quiet_words, next_bit;
  real   worst_margin;
  bit    model_acquired;
  logic [1:0] model_phase, last_phase, last_vote;
  int    acquired_word, first_move_word;

  task automatic check_word(input int w);
    int          v, k, n;
    logic [15:0] counts;
    logic [1:0]  expected_phase;
    int          expected_count, positions [9];

    if ((^{data, count, phase}) === 1'bx && w >= 1)
      unknowns++;

    // deser and ospd on word w
    if (samples !== {half_word(w, 16), half_word(w, 0)})
      path_errors++;
    if (w >= 1) begin
      counts = model_counts(w);
      if (edge_counts !== counts || no_edge !== (counts == 16'd0) ||
          (counts != 16'd0 && position !== model_vote(counts)))
        path_errors++;
    end

    // selector on word w - 1
    v = w - 1;
    if (v < RESET_WORDS) begin
      if (w >= 1 && (count !== 4'd0 || data !== 9'd0))
        rule_errors++;
      return;
    end

    counts = model_counts(v);
    if (!model_acquired && counts == 16'd0) begin
      idle_words++;
      if (count !== 4'd0 || data !== 9'd0)
        rule_errors++;
      return;
    end

    if (!model_acquired) begin
      expected_phase = model_vote(counts) + 2'd2;
      expected_count = 8;
      acquired_word  = v;
    end else begin
      expected_phase = (counts == 16'd0) ? model_phase : model_next_phase(model_phase, counts);
      expected_count = (model_phase == 2'd3 && expected_phase == 2'd0) ? 7 :
                       (model_phase == 2'd0 && expected_phase == 2'd3) ? 9 : 8;
      if (counts != 16'd0 && model_vote(counts) != last_vote)
        vote_changes++;
      if (counts == 16'd0)
        quiet_words++;
    end
    if (counts != 16'd0)
      last_vote = model_vote(counts);
    if (phase !== expected_phase || count !== 4'(expected_count))
      rule_errors++;

    // positions of the emitted bits, from the outputs
    if (count == 4'd7) begin
      words_seven++;
      for (int i = 0; i < 7; i++)
        positions[i] = 4*i + 4;
    end else if (count == 4'd9) begin
      words_nine++;
      positions[0] = -1;
      for (int i = 1; i < 9; i++)
        positions[i] = 4*i - 1;
    end else if (count == 4'd8) begin
      for (int i = 0; i < 8; i++)
        positions[i] = 4*i + phase;
    end else begin
      rule_errors++;
      return;
    end
    if (model_acquired && phase != last_phase) begin
      phase_moves++;
      if (first_move_word < 0)
        first_move_word = v;
    end

    // recovered bits against the sent stream
    for (int i = 0; i < count; i++) begin
      k = 32*v + positions[i];
      n = sample_bit[k];
      if (next_bit < 0)
        next_bit = n;
      if (n > next_bit)
        drops += n - next_bit;
      else if (n < next_bit)
        repeats += next_bit - n;
      if (data[i] !== sent_value(next_bit))
        bit_errors++;
      if (margin_of(k) < worst_margin)
        worst_margin = margin_of(k);
      next_bit = n + 1;
      bits_checked++;
    end
    for (int i = count; i < 9; i++)
      if (data[i] !== 1'b0)
        stray_bits++;

    model_acquired = 1'b1;
    model_phase    = expected_phase;
    last_phase     = phase;
  endtask

  // One case. The sample grid starts start_phase UI after a bit edge and is moved by plus or
  // minus toggle_step UI on alternate words. Every selected sample must sit at least margin_limit
  // UI inside its bit.
  task automatic run_case(
    input string name, input int words, input real start_phase, input real offset_ppm,
    input real jitter_rms, input real toggle_step, input int idle_bits, input int gap_at,
    input int gap_bits, input int wraps, input real margin_limit
  );
    string reasons, verdict, detail;
    int    w;
    real   t;

    if (words > MAX_WORDS)
      $fatal(1, "FAIL %s: %0d words is more than the bench holds", name, words);

    // stream
    data_start = idle_bits;
    gap_start  = gap_at;
    gap_length = gap_bits;
    for (int n = 0; n < MAX_BITS; n++) begin
      edge_jitter[n] = (jitter_rms > 0.0) ? jitter_rms * $dist_normal(seed, 0, 1_000_000) / 1.0e6 : 0.0;
      if (edge_jitter[n] > 0.4) edge_jitter[n] = 0.4;
      if (edge_jitter[n] < -0.4) edge_jitter[n] = -0.4;
    end
    for (int k = 0; k < 32 * (words + 1); k++) begin
      t = 2.0 + start_phase + 0.25 * k * (1.0 + offset_ppm * 1.0e-6);
      if (toggle_step != 0.0)
        t = t + (((k / 32) % 2 == 1) ? toggle_step : -toggle_step);
      sample_time[k]  = t;
      sample_bit[k]   = bit_at(t);
      sample_value[k] = sent_value(sample_bit[k]);
    end

    // counters
    bits_checked = 0; bit_errors = 0; drops = 0; repeats = 0; stray_bits = 0;
    rule_errors = 0; path_errors = 0; unknowns = 0; words_seven = 0; words_nine = 0;
    phase_moves = 0; vote_changes = 0; idle_words = 0; quiet_words = 0; next_bit = -1; worst_margin = 1.0;
    model_acquired = 1'b0; model_phase = 2'd0; last_phase = 2'd0; last_vote = 2'd0;
    acquired_word = -1; first_move_word = -1;

    // drive: d16 changes halfway between clk_word edges
    for (w = 0; w <= words; w++) begin
      d16 = half_word(w, 0);
      #250 clk_word = 1'b0;
      #250 d16 = half_word(w, 16);
      rst_n = (w > RESET_WORDS);
      #250 clk_word = 1'b1;
      #1 check_word(w);
      #249;
    end
    rst_n = 1'b0;

    // verdict
    reasons = "";
    if (bit_errors != 0)     reasons = {reasons, " bit errors"};
    if (drops != 0)          reasons = {reasons, " dropped bits"};
    if (repeats != 0)        reasons = {reasons, " repeated bits"};
    if (stray_bits != 0)     reasons = {reasons, " bits above count"};
    if (rule_errors != 0)    reasons = {reasons, " phase or count off the rule"};
    if (path_errors != 0)    reasons = {reasons, " deser or ospd mismatch"};
    if (unknowns != 0)       reasons = {reasons, " unknown outputs"};
    if (bits_checked < 7 * (words - RESET_WORDS - idle_bits / 8 - 2))
      reasons = {reasons, " too few bits checked"};
    if (worst_margin < margin_limit)
      reasons = {reasons, " sample too close to an edge"};
    if (wraps == WRAP_NONE && (words_seven != 0 || words_nine != 0))
      reasons = {reasons, " unexpected wrap"};
    if (wraps == WRAP_NINE && (words_nine == 0 || words_seven != 0))
      reasons = {reasons, " wrong wraps for a positive offset"};
    if (wraps == WRAP_SEVEN && (words_seven == 0 || words_nine != 0))
      reasons = {reasons, " wrong wraps for a negative offset"};
    // on a toggling boundary one correction right after acquisition is allowed, none later
    if (toggle_step != 0.0 && (vote_changes < words / 2 || phase_moves > 1 ||
                               (phase_moves == 1 && first_move_word != acquired_word + 1)))
      reasons = {reasons, " phase not held on a toggling boundary"};
    if (idle_bits >= 16 && idle_words == 0)
      reasons = {reasons, " no idle word seen before acquisition"};
    if (gap_bits >= 16 && quiet_words == 0)
      reasons = {reasons, " no word without edges in the gap"};

    verdict = "PASS";
    detail  = "";
    if (reasons != "") begin
      verdict = "FAIL";
      detail  = {" ->", reasons};
    end
    $display("%s %s: words %0d, bits %0d, errors %0d, drops %0d, repeats %0d, 7-bit words %0d, 9-bit words %0d, phase moves %0d, vote changes %0d, idle words %0d, quiet words %0d, worst margin %.3f UI%s",
             verdict, name, words, bits_checked, bit_errors, drops,
             repeats, words_seven, words_nine, phase_moves, vote_changes, idle_words, quiet_words,
             worst_margin, detail);
    if (reasons == "") begin
      passed_cases++;
    end else begin
      failed_cases++;
      failed_names = {failed_names, " ", name};
    end
  endtask

  // CASES
  initial begin
    logic [6:0] lfsr;
    string      name;

    lfsr = 7'h7f;
    for (int n = 0; n < 127; n++) begin
      prbs[n] = lfsr[6];
      lfsr    = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    end
    seed = 1234;
    failed_cases = 0;
    passed_cases = 0;
    failed_names = "";

    // static phases at 0 ppm
    for (int p = 0; p < 8; p++) begin
      name = $sformatf("static_phase_%0d_of_8", p);
      run_case(name, 80, 0.125 * p, 0.0, 0.0, 0.0, 0, 0, 0, WRAP_NONE, 0.2);
    end

    // frequency offset
    run_case("offset_plus_5000ppm", 300, 0.3, 5000.0, 0.0, 0.0, 0, 0, 0, WRAP_NINE, 0.2);
    run_case("offset_minus_5000ppm", 300, 0.3, -5000.0, 0.0, 0.0, 0, 0, 0, WRAP_SEVEN, 0.2);

    // edges on a sample, toggling class word by word
    // The one correction allowed after acquisition may be a wrap, so either width is accepted.
    run_case("toggle_classes_0_1", 120, 0.0, 0.0, 0.0, 0.02, 0, 0, 0, WRAP_ANY, 0.2);
    run_case("toggle_classes_1_2", 120, 0.75, 0.0, 0.0, 0.02, 0, 0, 0, WRAP_ANY, 0.2);
    run_case("toggle_classes_3_0", 120, 0.25, 0.0, 0.0, 0.02, 0, 0, 0, WRAP_ANY, 0.2);

    // wake from idle and an idle gap
    run_case("wake_from_idle", 100, 0.4, 0.0, 0.0, 0.0, 48, 0, 0, WRAP_NONE, 0.2);
    run_case("idle_gap_0ppm", 150, 0.6, 0.0, 0.0, 0.0, 0, 400, 40, WRAP_NONE, 0.2);
    run_case("idle_gap_plus_5000ppm", 300, 0.6, 5000.0, 0.0, 0.0, 0, 700, 24, WRAP_NINE, 0.2);

    // random edge jitter, 0.018 UI rms, fixed seed
    run_case("jitter_0ppm", 300, 0.45, 0.0, 0.018, 0.0, 0, 0, 0, WRAP_ANY, 0.125);
    run_case("jitter_edges_on_sample_0ppm", 300, 0.0, 0.0, 0.018, 0.0, 0, 0, 0, WRAP_ANY, 0.125);
    run_case("jitter_plus_5000ppm", 300, 0.1, 5000.0, 0.018, 0.0, 0, 0, 0, WRAP_ANY, 0.125);
    run_case("jitter_minus_5000ppm", 300, 0.8, -5000.0, 0.018, 0.0, 0, 0, 0, WRAP_ANY, 0.125);

    if (failed_cases != 0)
      $fatal(1, "FAIL tb_bit_selector: %0d of %0d cases failed:%s", failed_cases,
             failed_cases + passed_cases, failed_names);
    $display("PASS tb_bit_selector: %0d cases", passed_cases);
    $finish;
  end

endmodule
