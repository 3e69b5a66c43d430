`timescale 1ps/1ps

module tb_logic;

  localparam real TRIM_STEP_MV      = 1.3;    // sampler trip point a trim code
  localparam real NOISE_MV          = 1.5;    // sampler noise, rms
  localparam int  TRIM_DELAY        = 2;      // words from a trim code to the samples it sets
  localparam int  CAL_WORDS         = 612;    // 9 rounds of 4 + 64 words
  localparam int  QUIET_WORDS_RESET = 24;     // register 0x06

  // wake_seq states
  localparam logic [2:0] RESET    = 3'd0;
  localparam logic [2:0] CAL      = 3'd1;
  localparam logic [2:0] CAL_FAIL = 3'd2;
  localparam logic [2:0] IDLE     = 3'd3;
  localparam logic [2:0] ACQUIRE  = 3'd4;
  localparam logic [2:0] TRACK    = 3'd5;
  localparam logic [2:0] COAST    = 3'd6;

  logic clk_word = 1'b0;
  always #500 clk_word = ~clk_word;

  int    seed = 20260101;
  int    passed, failed, module_failed;
  string module_name;

  // CHECKS
  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      module_failed++;
      $display("FAIL %s: %s", module_name, what);
    end
  endtask

  task automatic begin_module(input string name);
    module_name   = name;
    module_failed = 0;
  endtask

  task automatic end_module();
    $display("%s %s", (module_failed == 0) ? "PASS" : "FAIL", module_name);
  endtask

  // Inputs change 100 ps after a rising edge, and registered outputs are read there too.
  task automatic tick();
    @(posedge clk_word);
    #100;
  endtask

  // BBPD
  logic [31:0] pd_samples = 32'd0;
  logic        pd_up, pd_down;

  bbpd phase_detector (.clk_word, .samples(pd_samples), .up(pd_up), .down(pd_down));

  // A word whose sample k differs from sample k - 1 where bit k of `flips` is set.
  function automatic logic [31:0] word_with_flips(input bit first, input logic [31:0] flips);
    logic [31:0] word;
    bit          value;
    value = first;
    for (int k = 0; k < 32; k++) begin
      if (flips[k])
        value = !value;
      word[k] = value;
    end
    return word;
  endfunction

  function automatic logic [31:0] at(input int k);
    return 32'd1 << k;
  endfunction

  // The word before is taken on one edge, then the vote of the word after is read.
  task automatic vote_case(input string name, input logic [31:0] last_word, input logic [31:0] word,
                           input int expected);
    pd_samples = last_word;
    tick();
    pd_samples = word;
    #1;
    check({pd_up, pd_down} === ((expected > 0) ? 2'b10 : (expected < 0) ? 2'b01 : 2'b00),
          $sformatf("%s: up %b down %b, expected vote %0d", name, pd_up, pd_down, expected));
  endtask

  task automatic test_bbpd();
    begin_module("bbpd");
    // a flip at 4m lies after the edge sample 4m - 2, so the samples are early
    vote_case("early", 32'd0, word_with_flips(0, at(4)), 1);
    vote_case("late", 32'd0, word_with_flips(0, at(2)), -1);
    vote_case("late at a sample 1 flip", 32'd0, word_with_flips(0, at(1)), -1);
    vote_case("early at a sample 3 flip", 32'd0, word_with_flips(0, at(3)), 1);
    vote_case("tie", 32'd0, word_with_flips(0, at(4) | at(10)), 0);
    vote_case("no transition", 32'hffff_ffff, 32'hffff_ffff, 0);
    vote_case("flips between data samples only", 32'd0, word_with_flips(0, at(1) | at(3) | at(17) | at(19)), 0);
    vote_case("three early, two late", 32'd0, word_with_flips(0, at(4) | at(10) | at(16) | at(22) | at(27)), 1);
    vote_case("two early, three late", 32'd0, word_with_flips(0, at(4) | at(10) | at(14) | at(22) | at(27)), -1);
    // across the boundary: D(-1) is sample 28 and E(-1) sample 30 of the word before
    vote_case("boundary early", 32'd0, 32'hffff_ffff, 1);
    vote_case("boundary late", word_with_flips(0, at(29)), 32'hffff_ffff, -1);
    vote_case("boundary uses sample 28, not 31", word_with_flips(1, at(29)), 32'hffff_ffff, 0);
    vote_case("sample 28 of this word ends the last pair", 32'd0, word_with_flips(0, at(28)), 1);
    vote_case("sample 30 of this word waits for the next", 32'd0, word_with_flips(0, at(30)), 0);
    end_module();
  endtask

  // PI ENCODER
  logic        pi_rst_n = 1'b0;
  logic [6:0]  pi_code  = 7'd0;
  logic [27:0] pi_sel_wt;

  pi_encoder encoder (.clk_word, .rst_n(pi_rst_n), .code(pi_code), .pi_sel_wt);

  // Gray-coded quadrant, and the weight counting down in odd quadrants.
  function automatic logic [6:0] expected_pi(input int code);
    int         quadrant, step;
    logic [1:0] sel;
    quadrant = (code % 128) / 32;
    step     = code % 32;
    case (quadrant)
      0: sel = 2'b00;
      1: sel = 2'b01;
      2: sel = 2'b11;
      default: sel = 2'b10;
    endcase
    return {sel, 5'((quadrant % 2 == 1) ? 31 - step : step)};
  endfunction

  function automatic bit pi_bus_is(input int code);
    for (int k = 0; k < 4; k++)
      if (pi_sel_wt[7*k +: 7] !== expected_pi(code + 16*k))
        return 0;
    return 1;
  endfunction

  task automatic test_pi_encoder();
    int wrong;
    begin_module("pi_encoder");
    pi_rst_n = 1'b0;
    #1;
    check(pi_bus_is(0), $sformatf("reset value %h", pi_sel_wt));
    tick();
    pi_rst_n = 1'b1;

    wrong = 0;
    for (int c = 0; c < 128; c++) begin
      pi_code = 7'(c);
      @(negedge clk_word);
      #100;
      if (!pi_bus_is(c))
        wrong++;
    end
    check(wrong == 0, $sformatf("%0d of 128 codes encoded wrongly", wrong));

    // launch edge: a code set after the falling edge shows after the next falling edge only
    pi_code = 7'd40;
    @(negedge clk_word);
    #100;
    pi_code = 7'd77;
    @(posedge clk_word);
    #100;
    check(pi_bus_is(40), "bus moved before the falling edge");
    @(negedge clk_word);
    #100;
    check(pi_bus_is(77), "bus not moved on the falling edge");
    end_module();
  endtask

  // LOOP FILTER
  logic               lf_rst_n = 1'b0, lf_clear = 1'b0, lf_track_start = 1'b0;
  logic               lf_track = 1'b0, lf_coast = 1'b0, lf_load_estimate = 1'b0, lf_load_default = 1'b0;
  logic               lf_up = 1'b0, lf_down = 1'b0, lf_gain_override = 1'b0, lf_no_edge = 1'b0;
  logic [1:0]         lf_position = 2'd2;
  logic signed [11:0] lf_preset = 12'sd0;
  logic [2:0]         lf_k1_estimate = 3'd0, lf_k2_estimate = 3'd0, lf_k1_override = 3'd0;
  logic [2:0]         lf_k2_override = 3'd0;
  logic [14:0]        lf_phase_acc;
  logic signed [10:0] lf_integral;
  logic [2:0]         lf_k1, lf_k2;
  logic               lf_centred;
  logic signed [10:0] lf_wide_integral;

  loop_filter filter (
    .clk_word, .rst_n(lf_rst_n), .clear(lf_clear), .track_start(lf_track_start), .track(lf_track), .coast(lf_coast),
    .load_estimate(lf_load_estimate), .load_default(lf_load_default), .up(lf_up), .down(lf_down),
    .position(lf_position), .no_edge(lf_no_edge), .preset(lf_preset), .k1_estimate(lf_k1_estimate),
    .k2_estimate(lf_k2_estimate), .gain_override(lf_gain_override), .k1_override(lf_k1_override),
    .k2_override(lf_k2_override),
    .phase_acc(lf_phase_acc), .integral(lf_integral), .k1(lf_k1), .k2(lf_k2), .centred(lf_centred)
  );

  // The same inputs with slips limited at 512 units, where the correction follows the gap.
  localparam int WIDE_SLIP_LIMIT = 512;

  loop_filter #(.SLIP_LIMIT(WIDE_SLIP_LIMIT)) wide_filter (
    .clk_word, .rst_n(lf_rst_n), .clear(lf_clear), .track_start(lf_track_start), .track(lf_track), .coast(lf_coast),
    .load_estimate(lf_load_estimate), .load_default(lf_load_default), .up(lf_up), .down(lf_down),
    .position(lf_position), .no_edge(lf_no_edge), .preset(lf_preset), .k1_estimate(lf_k1_estimate),
    .k2_estimate(lf_k2_estimate), .gain_override(lf_gain_override), .k1_override(lf_k1_override),
    .k2_override(lf_k2_override), .phase_acc(), .integral(lf_wide_integral), .k1(), .k2(), .centred()
  );

  localparam int HOLD_MODE    = 0;
  localparam int TRACK_MODE   = 1;
  localparam int COAST_MODE   = 2;
  localparam int LOAD_MODE    = 3;
  localparam int DEFAULT_MODE = 4;
  localparam int CLEAR_MODE   = 5;       // a held word with the estimator clear
  localparam int K1_PULL      = 16;      // eighths of a code
  localparam int PULL         = 32 * K1_PULL;
  localparam int K2_FAST      = 4;
  localparam int FAST_WORDS   = 32;
  localparam int SLIP_LIMIT   = 16;      // units a slip
  localparam int GAP_FLOOR    = 4;       // words
  localparam int RANDOM_WORDS = 24000;

  function automatic int clamp(input int value, input int limit);
    return (value > limit) ? limit : (value < -limit) ? -limit : value;
  endfunction

  // 0.25 UI is 16 codes, 4096 units, over the gap + 1 words from the held move before.
  function automatic int slip_of(input int gap, input int limit = SLIP_LIMIT);
    int units;
    units = 4096 / ((gap + 1 < GAP_FLOOR) ? GAP_FLOOR : gap + 1);
    return (units > limit) ? limit : units;
  endfunction

  task automatic loop_word(input int mode, input int vote);
    lf_track         = mode == TRACK_MODE;
    lf_coast         = mode == COAST_MODE;
    lf_load_estimate = mode == LOAD_MODE;
    lf_load_default  = mode == DEFAULT_MODE;
    lf_clear         = mode == CLEAR_MODE;
    lf_up            = vote > 0;
    lf_down          = vote < 0;
    tick();
    lf_track = 1'b0; lf_coast = 1'b0; lf_load_estimate = 1'b0; lf_load_default = 1'b0; lf_clear = 1'b0;
    lf_track_start = 1'b0;
  endtask

  // A track word without a vote at the given edge position.
  task automatic slip_word(input int position);
    lf_position = 2'(position);
    loop_word(TRACK_MODE, 0);
  endtask

  function automatic string slip_text();
    return $sformatf("I %0d (%0d at the wide limit), t_pos %0d/%b, t_prev %0d/%b, t_dir %b/%b, gap %0d", lf_integral,
                     lf_wide_integral, filter.t_pos, filter.t_valid, filter.t_prev, filter.t_prev_valid, filter.t_dir,
                     filter.t_dir_valid, filter.gap);
  endfunction

  function automatic bit slips_cleared();
    return {filter.t_pos, filter.t_valid, filter.t_prev, filter.t_prev_valid, filter.t_dir, filter.t_dir_valid,
            filter.gap} === '0;
  endfunction

  function automatic bit loop_is(input int p, input int i, input int k1, input int k2);
    return lf_phase_acc === 15'(p) && lf_integral === 11'(i) && lf_k1 === 3'(k1) && lf_k2 === 3'(k2);
  endfunction

  function automatic string loop_text();
    return $sformatf("P %0d, I %0d, K1 %0d, K2 %0d, centred %b, fast %0d", lf_phase_acc, lf_integral, lf_k1,
                     lf_k2, lf_centred, filter.fast);
  endfunction

  task automatic test_loop_filter();
    int p, i, k1, k2, k1_use, k2_use, vote, mismatches, mode, origin, fast;
    int centrings, refused, fast_votes, slips, slips_in_pull_in, entries, delta, slip, wide_slip, i_wide;
    int t_pos, t_prev, gap, forgotten, dropped;
    int waiting, due, wide_waiting, wide_due;   // slip corrections on their way to I
    bit centred, last_up, last_valid, centring, t_valid, t_prev_valid, t_dir, t_dir_valid, start;
    begin_module("loop_filter");
    lf_rst_n = 1'b0;
    tick();
    check(loop_is(0, 0, 2, 1) && lf_centred === 1'b0, {"reset: ", loop_text()});
    lf_rst_n = 1'b1;

    // hold
    for (int n = 0; n < 4; n++)
      loop_word(HOLD_MODE, 1);
    check(loop_is(0, 0, 2, 1), {"hold moved: ", loop_text()});

    // pull-in at K1_PULL with the integral held
    loop_word(TRACK_MODE, -1);
    check(loop_is(-PULL, 0, 2, 1) && lf_centred === 1'b0, {"pull-in step: ", loop_text()});
    loop_word(TRACK_MODE, 0);
    check(loop_is(-PULL, 0, 2, 1) && lf_centred === 1'b0, {"no vote: ", loop_text()});
    loop_word(TRACK_MODE, -1);
    check(loop_is(-2 * PULL, 0, 2, 1) && lf_centred === 1'b0, {"same sign: ", loop_text()});

    // a change of sign centres only in a word with edges in class 2 or 3
    lf_position = 2'd1;
    loop_word(TRACK_MODE, 1);
    check(loop_is(-PULL, 0, 2, 1) && lf_centred === 1'b0, {"sign change in class 1: ", loop_text()});
    lf_position = 2'd0;
    loop_word(TRACK_MODE, -1);
    check(loop_is(-2 * PULL, 0, 2, 1) && lf_centred === 1'b0, {"sign change in class 0: ", loop_text()});
    lf_position = 2'd3;
    lf_no_edge  = 1'b1;
    loop_word(TRACK_MODE, 1);
    check(loop_is(-PULL, 0, 2, 1) && lf_centred === 1'b0, {"sign change without edges: ", loop_text()});
    lf_no_edge = 1'b0;
    loop_word(TRACK_MODE, -1);
    check(loop_is(-2 * PULL, 0, 2, 1) && lf_centred === 1'b1 && int'(filter.fast) == FAST_WORDS,
          {"sign change in class 3 centres: ", loop_text()});
    lf_position = 2'd2;
    loop_word(TRACK_MODE, 0);
    origin = -2 * PULL;
    check(loop_is(origin, 0, 2, 1) && int'(filter.fast) == FAST_WORDS - 1, {"centred: ", loop_text()});

    // K1 and the fast integral gain once centred, with the fast words counted in track only
    loop_word(TRACK_MODE, 1);
    check(loop_is(origin + 64, K2_FAST, 2, 1), {"K1 and K2_FAST once centred: ", loop_text()});
    for (int n = 0; n < 5; n++)
      loop_word(COAST_MODE, 1);
    check(loop_is(origin + 64 + 5 * K2_FAST, K2_FAST, 2, 1) && int'(filter.fast) == FAST_WORDS - 2,
          {"fast words held in coast: ", loop_text()});
    origin += 64 + 5 * K2_FAST;
    for (int n = 0; n < FAST_WORDS - 3; n++)
      loop_word(TRACK_MODE, 0);
    origin += (FAST_WORDS - 3) * K2_FAST;
    loop_word(TRACK_MODE, -1);
    check(loop_is(origin + K2_FAST - 64, 0, 2, 1) && filter.fast == 0, {"last fast word: ", loop_text()});
    origin += K2_FAST - 64;

    // one step at K1 2 is 64 units and the integral moves by K2
    loop_word(TRACK_MODE, 1);
    check(loop_is(origin + 64, 1, 2, 1), {"step: ", loop_text()});
    for (int n = 0; n < 9; n++)
      loop_word(TRACK_MODE, 1);
    check(loop_is(origin + 685, 10, 2, 1), {"ten up votes: ", loop_text()});
    loop_word(TRACK_MODE, 0);
    check(loop_is(origin + 695, 10, 2, 1), {"no vote moves by I only: ", loop_text()});
    loop_word(TRACK_MODE, -1);
    check(loop_is(origin + 641, 9, 2, 1), {"down vote: ", loop_text()});

    // load
    lf_preset      = -12'sd500;
    lf_k1_estimate = 3'd3;
    lf_k2_estimate = 3'd2;
    loop_word(LOAD_MODE, 1);
    check(loop_is(origin + 641, -500, 3, 2), {"load: ", loop_text()});
    loop_word(TRACK_MODE, -1);
    check(loop_is(origin + 641 - 500 - 96, -502, 3, 2), {"after load: ", loop_text()});

    // clamps
    lf_preset      = 12'sd1024;
    lf_k1_estimate = 3'd7;
    lf_k2_estimate = 3'd2;
    loop_word(LOAD_MODE, 0);
    check(loop_is(origin + 45, 1023, 7, 2), {"preset 1024 loads 1023: ", loop_text()});
    loop_word(TRACK_MODE, 1);
    check(loop_is(origin + 45 + 1024, 1023, 7, 2), {"step clamp at +1024 and integral at 1023: ", loop_text()});
    loop_word(TRACK_MODE, -1);
    check(loop_is(origin + 1069 + 1023 - 224, 1021, 7, 2), {"down from the clamp: ", loop_text()});
    lf_preset = -12'sd1024;
    loop_word(LOAD_MODE, 0);
    check(loop_is(origin + 1868, -1023, 7, 2), {"preset -1024 loads -1023: ", loop_text()});
    loop_word(TRACK_MODE, -1);
    check(loop_is(origin + 1868 - 1024, -1023, 7, 2), {"step clamp at -1024: ", loop_text()});

    // coast: P turns at I, votes ignored
    lf_preset = 12'sd300;
    loop_word(LOAD_MODE, 0);
    for (int n = 0; n < 5; n++)
      loop_word(COAST_MODE, (n % 2 == 0) ? 1 : -1);
    check(loop_is(origin + 844 + 1500, 300, 7, 2), {"coast: ", loop_text()});

    // default load and wrap of P
    loop_word(DEFAULT_MODE, 1);
    check(loop_is(origin + 2344, 0, 2, 1), {"default load: ", loop_text()});
    lf_preset      = 12'sd1000;
    lf_k1_estimate = 3'd2;
    lf_k2_estimate = 3'd1;
    loop_word(LOAD_MODE, 0);
    for (int n = 0; n < 31; n++)
      loop_word(COAST_MODE, 0);
    check(loop_is(origin + 2344 + 31000, 1000, 2, 1), {"wrap: ", loop_text()});
    check(lf_centred === 1'b1, "centred held through loads and coast");

    // gain override
    lf_gain_override = 1'b1;
    lf_k1_override   = 3'd5;
    lf_k2_override   = 3'd3;
    loop_word(TRACK_MODE, 1);
    check(loop_is(origin + 576 + 1024, 1003, 2, 1), {"gain override, step clamped: ", loop_text()});
    origin += 1600;

    // the clear ends centring, and the override still wins over the pull-in gain and the held integral
    loop_word(CLEAR_MODE, 1);
    check(loop_is(origin, 1003, 2, 1) && lf_centred === 1'b0, {"clear: ", loop_text()});
    lf_k1_override = 3'd1;
    lf_k2_override = 3'd1;
    loop_word(TRACK_MODE, -1);
    check(loop_is(origin + 971, 1002, 2, 1), {"override over the pull-in gain: ", loop_text()});
    lf_gain_override = 1'b0;
    loop_word(TRACK_MODE, -1);
    origin += 971 + 1002 - PULL;
    check(loop_is(origin, 1002, 2, 1) && lf_centred === 1'b0, {"pull-in after clear: ", loop_text()});

    // the last vote is kept through coast
    loop_word(COAST_MODE, 1);
    loop_word(TRACK_MODE, 1);
    origin += 1002 + clamp(1002 + PULL, 1024);
    check(loop_is(origin, 1002, 2, 1) && lf_centred === 1'b1 && int'(filter.fast) == FAST_WORDS,
          {"sign change across coast: ", loop_text()});

    // a clear also ends the fast words
    loop_word(TRACK_MODE, -1);
    check(loop_is(origin + 1002 - 64, 1002 - K2_FAST, 2, 1), {"fast gain after coast: ", loop_text()});
    loop_word(CLEAR_MODE, 0);
    check(lf_centred === 1'b0 && filter.fast == 0, {"clear ends the fast words: ", loop_text()});

    // random words against the rules, from a clear
    loop_word(CLEAR_MODE, 0);
    p  = lf_phase_acc;
    i  = lf_integral;
    i_wide = lf_wide_integral;
    k1 = lf_k1;
    k2 = lf_k2;
    centred    = 0;
    last_up    = 0;
    last_valid = 0;
    fast       = 0;
    mismatches = 0;
    centrings  = 0;
    refused    = 0;
    fast_votes = 0;
    slips      = 0;
    entries    = 0;
    slips_in_pull_in = 0;
    forgotten  = 0;
    dropped    = 0;
    {t_pos, t_valid, t_prev, t_prev_valid, t_dir, t_dir_valid, gap} = '0;
    {waiting, due, wide_waiting, wide_due} = '0;
    for (int n = 0; n < RANDOM_WORDS; n++) begin
      mode             = $urandom(seed) % 5;
      if (mode == LOAD_MODE || mode == DEFAULT_MODE)
        mode = ($urandom % 8 == 0) ? mode : TRACK_MODE;
      if (mode == HOLD_MODE && $urandom % 4 == 0)
        mode = CLEAR_MODE;
      vote             = int'($urandom % 3) - 1;
      lf_preset        = 12'(int'($urandom % 2400) - 1200);
      lf_k1_estimate   = 3'($urandom);
      lf_k2_estimate   = 3'($urandom);
      lf_gain_override = ($urandom % 4) == 0;
      lf_k1_override   = 3'($urandom);
      lf_k2_override   = 3'($urandom);
      // a walk of the edges, mostly by one class, so that held moves and slips come often
      case ($urandom % 12)
        0, 1:    lf_position = lf_position + 2'd1;
        2, 3:    lf_position = lf_position - 2'd1;
        4:       lf_position = lf_position + 2'd2;
        default: ;
      endcase
      lf_no_edge       = ($urandom % 8) == 0;
      start            = mode != TRACK_MODE && mode != CLEAR_MODE && $urandom % 16 == 0;
      lf_track_start   = start;
      k1_use = lf_gain_override ? int'(lf_k1_override) : centred ? k1 : K1_PULL;
      k2_use = lf_gain_override ? int'(lf_k2_override) : !centred ? 0 : (fast != 0) ? K2_FAST : k2;
      case (mode)
        TRACK_MODE: begin
          p = (p + clamp(i + 32 * k1_use * vote, 1024) + 32768) % 32768;
          slip      = 0;
          wide_slip = 0;
          if (!lf_no_edge && t_valid && t_prev_valid && lf_position == t_prev && lf_position != t_pos) begin
            delta = (int'(lf_position) - t_pos + 4) % 4;
            if (delta % 2 == 1) begin
              if (t_dir_valid && t_dir == (delta == 1)) begin
                slip      = (delta == 1) ? slip_of(gap) : -slip_of(gap);
                wide_slip = (delta == 1) ? slip_of(gap, WIDE_SLIP_LIMIT) : -slip_of(gap, WIDE_SLIP_LIMIT);
              end
              t_dir       = delta == 1;
              t_dir_valid = 1;
            end else begin
              t_dir_valid = 0;
            end
            t_pos = lf_position;
            gap   = 0;
          end else if (gap < 255) begin
            gap++;
          end
          if (!lf_no_edge) begin
            if (!t_valid && t_prev_valid && lf_position == t_prev) begin
              t_pos   = lf_position;
              t_valid = 1;
            end
            t_prev       = lf_position;
            t_prev_valid = 1;
          end
          if (slip != 0 && !centred)
            slips_in_pull_in++;
          if (due != 0)
            slips++;
          i            = clamp(i + k2_use * vote + due, 1023);
          i_wide       = clamp(i_wide + k2_use * vote + wide_due, 1023);
          due          = waiting;
          wide_due     = wide_waiting;
          waiting      = centred ? slip : 0;
          wide_waiting = centred ? wide_slip : 0;
          centring = 0;
          if (vote != 0) begin
            if (last_valid && last_up != (vote > 0) && !centred) begin
              if (!lf_no_edge && lf_position >= 2)
                centring = 1;
              else
                refused++;
            end
            last_up    = vote > 0;
            last_valid = 1;
          end
          if (vote != 0 && fast != 0 && !lf_gain_override)
            fast_votes++;
          if (centring) begin
            centred = 1;
            fast    = FAST_WORDS;
            centrings++;
            forgotten  += t_dir_valid;
            t_dir_valid = 0;
          end else if (fast != 0) begin
            fast--;
          end
        end
        COAST_MODE:
          p = (p + i + 32768) % 32768;
        LOAD_MODE: begin
          i      = clamp(int'(lf_preset), 1023);
          i_wide = i;
          k1     = lf_k1_estimate;
          k2     = lf_k2_estimate;
        end
        DEFAULT_MODE: begin
          i      = 0;
          i_wide = 0;
          k1     = 2;
          k2     = 1;
        end
        CLEAR_MODE: begin
          centred    = 0;
          last_valid = 0;
          fast       = 0;
        end
        default: ;
      endcase
      if (mode != TRACK_MODE) begin
        dropped += (waiting != 0) + (due != 0);
        {waiting, due, wide_waiting, wide_due} = '0;
      end
      if (mode == CLEAR_MODE || start) begin
        {t_pos, t_valid, t_prev, t_prev_valid, t_dir, t_dir_valid, gap} = '0;
        entries += start;
      end
      loop_word(mode, vote);
      if (!loop_is(p, i, k1, k2) || lf_centred !== centred || int'(filter.fast) != fast ||
          filter.t_pos !== 2'(t_pos) || filter.t_valid !== t_valid || filter.t_prev !== 2'(t_prev) ||
          filter.t_prev_valid !== t_prev_valid || filter.t_dir !== t_dir || filter.t_dir_valid !== t_dir_valid ||
          filter.gap !== 8'(gap) || lf_wide_integral !== 11'(i_wide))
        mismatches++;
    end
    check(mismatches == 0, $sformatf("%0d of %0d random words off the rules", mismatches, RANDOM_WORDS));
    check(centrings >= 20 && refused >= 20 && fast_votes >= 100 && slips >= 20 && slips_in_pull_in >= 5 &&
          entries >= 20 && forgotten >= 5 && dropped >= 10,
          $sformatf({"random words reached %0d centrings, %0d refused reversals, %0d votes at K2_FAST, %0d slips ",
                     "applied, %0d slips in the pull-in, %0d entries into track, %0d directions forgotten at ",
                     "centring, %0d corrections dropped"}, centrings, refused, fast_votes, slips, slips_in_pull_in,
                    entries, forgotten, dropped));
    lf_position = 2'd2;
    lf_no_edge  = 1'b0;
    lf_gain_override = 1'b0;
    end_module();
  endtask

  // SLIP CORRECTION
  function automatic bit integrals_are(input int shipped, input int wide);
    return lf_integral === 11'(shipped) && lf_wide_integral === 11'(wide);
  endfunction

  // The corrections on their way to I at the shipped limit, 0 for none.
  function automatic bit pending_is(input int waiting, input int due);
    return filter.waiting_valid === (waiting != 0) && filter.waiting_units === 11'(waiting) &&
           filter.due_valid === (due != 0) && filter.due_units === 11'(due);
  endfunction

  function automatic string pending_text();
    return $sformatf("%s, waiting %b/%0d, due %b/%0d", slip_text(), filter.waiting_valid, filter.waiting_units,
                     filter.due_valid, filter.due_units);
  endfunction

  task automatic test_slip_correction();
    logic [15:0] kept;
    begin_module("loop_filter slip correction");
    check(slip_of(0) == 16 && slip_of(255) == 16 && slip_of(2, 512) == 512 && slip_of(7, 512) == 512 &&
          slip_of(8, 512) == 455 && slip_of(31, 512) == 128 && slip_of(255, 512) == 16, "bench slip arithmetic");
    lf_gain_override = 1'b0;
    lf_no_edge       = 1'b0;

    // centred, then the entry from acquisition with I = 0
    loop_word(CLEAR_MODE, 0);
    check(slips_cleared(), {"the estimator clear clears the detector: ", slip_text()});
    lf_position = 2'd2;
    loop_word(TRACK_MODE, -1);
    loop_word(TRACK_MODE, 1);
    check(lf_centred === 1'b1, "centred for the slip cases");
    lf_preset      = 12'sd0;
    lf_k1_estimate = 3'd2;
    lf_k2_estimate = 3'd3;
    lf_track_start = 1'b1;
    loop_word(LOAD_MODE, 0);
    check(integrals_are(0, 0) && slips_cleared() && pending_is(0, 0), {"entry from acquisition: ", pending_text()});

    // the first held move takes a direction, and a slip up 32 words after it is worth 4096 / 32 units
    slip_word(2);
    slip_word(2);
    slip_word(3);
    check(filter.t_pos === 2'd2 && filter.t_valid === 1'b1 && filter.gap === 8'd3,
          {"a move not yet held: ", slip_text()});
    slip_word(3);
    check(filter.t_pos === 2'd3 && filter.t_dir === 1'b1 && filter.t_dir_valid === 1'b1 && filter.gap === 8'd0 &&
          integrals_are(0, 0), {"first move up: ", slip_text()});
    for (int n = 0; n < 30; n++)
      slip_word(3);
    slip_word(0);
    check(integrals_are(0, 0) && filter.gap === 8'd31, {"slip not yet held: ", slip_text()});
    slip_word(0);
    check(integrals_are(0, 0) && filter.gap === 8'd0 && pending_is(SLIP_LIMIT, 0) &&
          wide_filter.waiting_units === 11'sd128, {"slip up after 32 words waits: ", pending_text()});

    // it reaches I two track words later, here while a reversal is held
    slip_word(3);
    check(integrals_are(0, 0) && pending_is(0, SLIP_LIMIT), {"slip due: ", pending_text()});
    slip_word(3);
    check(integrals_are(SLIP_LIMIT, 128) && pending_is(0, 0) && filter.t_dir === 1'b0 &&
          filter.t_dir_valid === 1'b1, {"slip applied, and the reversal adds nothing: ", pending_text()});

    // a slip down soon after the reversal is clamped
    slip_word(2);
    slip_word(2);
    check(integrals_are(SLIP_LIMIT, 128) && pending_is(-SLIP_LIMIT, 0),
          {"slip down 2 words after the move before: ", pending_text()});

    // a jump of two classes adds nothing and clears the direction, so the next move only takes one
    slip_word(0);
    slip_word(0);
    check(integrals_are(0, 128 - 512) && filter.t_dir_valid === 1'b0 && filter.t_pos === 2'd0,
          {"jump of two classes: ", slip_text()});
    slip_word(3);
    slip_word(3);
    check(integrals_are(0, 128 - 512) && filter.t_dir === 1'b0 && filter.t_dir_valid === 1'b1 && pending_is(0, 0),
          {"a move after the jump: ", pending_text()});

    // words without edges count in the gap and leave the positions alone, which saturates at 255
    lf_no_edge = 1'b1;
    slip_word(1);
    lf_no_edge = 1'b0;
    check(filter.gap === 8'd1 && filter.t_prev === 2'd3, {"a word without edges: ", slip_text()});
    for (int n = 0; n < 300; n++)
      slip_word(3);
    check(filter.gap === 8'd255, {"gap saturates: ", slip_text()});
    slip_word(2);
    slip_word(2);
    slip_word(2);
    slip_word(2);
    check(integrals_are(-16, 128 - 512 - 16), {"slip after a saturated gap: ", slip_text()});

    // the vote and a due slip add in one word, within the clamp of I
    lf_preset = 12'sd0;
    loop_word(LOAD_MODE, 0);
    slip_word(1);
    slip_word(1);
    slip_word(1);
    lf_position = 2'd1;
    loop_word(TRACK_MODE, -1);
    check(integrals_are(-3 - SLIP_LIMIT, -3 - 512), {"vote and slip: ", slip_text()});
    lf_preset = -12'sd1015;
    loop_word(LOAD_MODE, 0);
    slip_word(0);
    slip_word(0);
    slip_word(0);
    lf_position = 2'd0;
    loop_word(TRACK_MODE, 1);
    check(integrals_are(-1023, -1023), {"vote and slip at the clamp: ", slip_text()});

    // coast holds the detector, and the entry from coast clears it
    check(filter.t_pos === 2'd0 && filter.t_dir_valid === 1'b1 && filter.gap === 8'd2,
          {"before coast: ", slip_text()});
    kept = {filter.t_pos, filter.t_valid, filter.t_prev, filter.t_prev_valid, filter.t_dir, filter.t_dir_valid,
            filter.gap};
    for (int n = 0; n < 6; n++) begin
      lf_position = 2'(n / 2 + 1);
      loop_word(COAST_MODE, 1);
    end
    check({filter.t_pos, filter.t_valid, filter.t_prev, filter.t_prev_valid, filter.t_dir, filter.t_dir_valid,
           filter.gap} === kept, {"held in coast: ", slip_text()});
    lf_track_start = 1'b1;
    loop_word(COAST_MODE, 0);
    check(slips_cleared(), {"entry from coast: ", slip_text()});
    lf_preset = 12'sd0;
    loop_word(LOAD_MODE, 0);
    slip_word(3);
    slip_word(3);
    slip_word(0);
    slip_word(0);
    check(integrals_are(0, 0) && filter.t_dir_valid === 1'b1, {"first move after the entry: ", slip_text()});

    // a slip in the last track word, or the word before it, is dropped in coast
    slip_word(1);
    slip_word(1);
    check(pending_is(SLIP_LIMIT, 0), {"slip in the last track word: ", pending_text()});
    loop_word(COAST_MODE, 0);
    check(integrals_are(0, 0) && pending_is(0, 0), {"dropped while waiting: ", pending_text()});
    lf_track_start = 1'b1;
    loop_word(COAST_MODE, 0);
    for (int n = 0; n < 6; n++)
      slip_word(n / 2 + 1);
    slip_word(3);
    check(integrals_are(0, 0) && pending_is(0, SLIP_LIMIT), {"slip a word before the last: ", pending_text()});
    loop_word(COAST_MODE, 0);
    check(integrals_are(0, 0) && pending_is(0, 0), {"dropped when due: ", pending_text()});
    lf_track_start = 1'b1;
    loop_word(COAST_MODE, 0);
    for (int n = 0; n < 4; n++)
      slip_word(3);
    check(integrals_are(0, 0) && pending_is(0, 0), {"nothing after the next entry: ", pending_text()});

    // no correction in the pull-in, although the detector runs
    loop_word(CLEAR_MODE, 0);
    check(lf_centred === 1'b0 && slips_cleared(), {"clear: ", slip_text()});
    for (int n = 0; n < 6; n++)
      slip_word((n / 2 + 2) % 4);
    check(integrals_are(0, 0) && lf_centred === 1'b0 && filter.t_dir === 1'b1 && filter.t_dir_valid === 1'b1 &&
          filter.gap === 8'd0 && filter.t_pos === 2'd0 && pending_is(0, 0), {"slip in the pull-in: ", pending_text()});

    // Centring forgets the pull-in's direction, even in a word that holds a move, so the first slip
    // needs two moves after it.
    lf_position = 2'd1;
    loop_word(TRACK_MODE, -1);
    loop_word(TRACK_MODE, -1);
    lf_position = 2'd2;
    loop_word(TRACK_MODE, -1);
    check(lf_centred === 1'b0 && filter.t_dir === 1'b1 && filter.t_dir_valid === 1'b1 && filter.t_pos === 2'd1,
          {"pull-in moving up: ", slip_text()});
    loop_word(TRACK_MODE, 1);
    check(lf_centred === 1'b1 && filter.t_pos === 2'd2 && filter.t_valid === 1'b1 && filter.t_dir_valid === 1'b0 &&
          filter.gap === 8'd0 && pending_is(0, 0) && integrals_are(0, 0),
          {"centring with a move up: ", pending_text()});
    slip_word(3);
    slip_word(3);
    check(filter.t_dir === 1'b1 && filter.t_dir_valid === 1'b1 && pending_is(0, 0),
          {"first move after centring: ", pending_text()});
    slip_word(0);
    slip_word(0);
    check(pending_is(SLIP_LIMIT, 0) && integrals_are(0, 0), {"second move after centring: ", pending_text()});
    slip_word(0);
    slip_word(0);
    check(integrals_are(SLIP_LIMIT, 512), {"first slip after centring: ", pending_text()});
    lf_position = 2'd2;
    end_module();
  endtask

  // FREQUENCY ESTIMATOR
  logic               fe_rst_n = 1'b0, fe_clear = 1'b0, fe_run = 1'b0, fe_no_edge = 1'b1;
  logic [1:0]         fe_position = 2'd0;
  logic [7:0]         fe_quiet_words = 8'd128;
  logic               fe_done, fe_small;
  logic signed [11:0] fe_preset;
  logic [2:0]         fe_k1, fe_k2;

  freq_estimator estimator (
    .clk_word, .rst_n(fe_rst_n), .clear(fe_clear), .run(fe_run), .position(fe_position),
    .no_edge(fe_no_edge), .quiet_words(fe_quiet_words), .done(fe_done), .small_offset(fe_small),
    .preset(fe_preset), .k1(fe_k1), .k2(fe_k2)
  );

  localparam int NO_EDGE = -1;

  int positions [$];                         // words fed to the estimator, NO_EDGE for none

  // Positions held for `hold` words each, moving by `move` classes each time.
  task automatic add_steps(input int start, input int move, input int hold, input int holds);
    for (int h = 0; h < holds; h++)
      for (int n = 0; n < hold; n++)
        positions.push_back(((start + h * move) % 4 + 4) % 4);
  endtask

  // Clear, then feed the positions. Returns the index of the word after which done rose, or -1.
  task automatic estimate(output int done_word);
    fe_run   = 1'b0;
    fe_clear = 1'b1;
    tick();
    fe_clear  = 1'b0;
    fe_run    = 1'b1;
    done_word = -1;
    for (int n = 0; n < positions.size(); n++) begin
      fe_no_edge  = positions[n] == NO_EDGE;
      fe_position = fe_no_edge ? 2'($urandom(seed)) : 2'(positions[n]);
      tick();
      if (fe_done === 1'b1 && done_word < 0)
        done_word = n;
    end
    fe_run = 1'b0;
  endtask

  function automatic int expected_preset(input int span, input bit rising);
    int magnitude;
    magnitude = 8192 / ((span < 8) ? 8 : span);
    return rising ? magnitude : -magnitude;
  endfunction

  // GAIN TABLE
  // Rows by the preset's magnitude in integral units, the low row also for a small offset.
  localparam int MID_FROM  = 131;
  localparam int HIGH_FROM = 393;
  localparam int K1_LOW    = 3;
  localparam int K2_LOW    = 1;
  localparam int K1_MID    = 3;
  localparam int K2_MID    = 1;
  localparam int K1_HIGH   = 2;
  localparam int K2_HIGH   = 1;

  function automatic int row_k1(input int preset);
    int magnitude;
    magnitude = (preset < 0) ? -preset : preset;
    return (magnitude >= HIGH_FROM) ? K1_HIGH : (magnitude >= MID_FROM) ? K1_MID : K1_LOW;
  endfunction

  function automatic int row_k2(input int preset);
    int magnitude;
    magnitude = (preset < 0) ? -preset : preset;
    return (magnitude >= HIGH_FROM) ? K2_HIGH : (magnitude >= MID_FROM) ? K2_MID : K2_LOW;
  endfunction

  task automatic slip_case(input string name, input int done_word_expected, input int preset_expected,
                           input bit small_expected);
    int done_word, k1_expected, k2_expected;
    k1_expected = row_k1(preset_expected);
    k2_expected = row_k2(preset_expected);
    estimate(done_word);
    check(done_word == done_word_expected && fe_small === small_expected &&
          fe_preset === 12'(preset_expected) && fe_k1 === 3'(k1_expected) && fe_k2 === 3'(k2_expected),
          $sformatf("%s: done after word %0d (expected %0d), small %b, preset %0d (expected %0d), K1 %0d, K2 %0d",
                    name, done_word, done_word_expected, fe_small, fe_preset, preset_expected, fe_k1, fe_k2));
    positions.delete();
  endtask

  task automatic test_freq_estimator();
    int done_word, hold, span;
    bit up;
    begin_module("freq_estimator");
    fe_rst_n = 1'b0;
    tick();
    check(fe_done === 1'b0 && fe_preset === 12'sd0, "reset");
    fe_rst_n = 1'b1;
    check(expected_preset(20, 1) == 409 && expected_preset(80, 0) == -102, "bench preset arithmetic");

    // The cases up to the quiet window's own use a window of 128 words, so that spans up to 126
    // words can be made.
    // Moves every `hold` words: the reference is taken on the word that holds the first move,
    // and the second slip 2 x hold words later, so N = 2 x hold.
    for (int c = 0; c < 4; c++) begin
      hold = (c == 0) ? 10 : (c == 1) ? 25 : (c == 2) ? 40 : 63;
      up   = c % 2 == 0;
      span = 2 * hold;
      add_steps(1, up ? 1 : -1, hold, 5);
      slip_case($sformatf("drift every %0d words, %s", hold, up ? "up" : "down"), 3 * hold + 1,
                expected_preset(span, up), 0);
    end

    // the gain rows either side of their reachable edges: N 20 and 21 give 409 and 390,
    // N 62 and 63 give 132 and 130
    for (int c = 0; c < 4; c++) begin
      span = (c == 0) ? 20 : (c == 1) ? 21 : (c == 2) ? 62 : 63;
      add_steps(0, 0, 5, 1);
      add_steps(1, 0, span / 2, 1);
      add_steps(2, 0, span - span / 2, 1);
      add_steps(3, 0, 5, 1);
      slip_case($sformatf("gain row at N %0d", span), 5 + span + 1, expected_preset(span, 1), 0);
    end

    // N under 8 is taken as 8
    add_steps(2, 1, 3, 6);
    slip_case("drift every 3 words", 10, 1024, 0);

    // a reversal takes a new reference
    add_steps(0, 1, 10, 2);                  // 0 then 1: first move up
    add_steps(0, -1, 10, 3);                 // 0, 3, 2: reversal, then two slips down
    slip_case("reversal", 41, -409, 0);

    // a jump of two classes clears the direction
    add_steps(0, 1, 10, 2);                  // 0, 1: reference up
    add_steps(3, 1, 10, 4);                  // 3 (jump), 0 (new reference), 1, 2
    slip_case("jump of two classes", 51, 409, 0);

    // words without edges count in the span and change nothing else
    add_steps(1, 1, 10, 2);
    positions.insert(15, NO_EDGE);
    positions.insert(16, NO_EDGE);
    positions.insert(11, NO_EDGE);           // between the move and the word that holds it
    add_steps(3, 1, 10, 3);
    // the reference moves from word 11 to 12, and the second slip from 31 to 34
    slip_case("words without edges", 34, expected_preset(22, 1), 0);

    // dither between two classes: no slip, so small after 128 words
    for (int n = 0; n < 200; n++)
      positions.push_back(n % 2);
    slip_case("dither every word", 127, 0, 1);
    for (int n = 0; n < 200; n++)
      positions.push_back((n / 2) % 2);
    slip_case("held dither", 127, 0, 1);
    for (int n = 0; n < 200; n++)
      positions.push_back(2);
    slip_case("128 quiet words", 127, 0, 1);
    for (int n = 0; n < 200; n++)
      positions.push_back(NO_EDGE);
    slip_case("128 words without edges", 127, 0, 1);

    // one slip, then quiet: quiet restarts at the slip
    add_steps(0, 1, 10, 3);
    add_steps(2, 0, 200, 1);
    slip_case("one slip only", 21 + 128, 0, 1);

    // a 32-word window: the first slip must come within it
    fe_quiet_words = 8'd32;
    for (int n = 0; n < 100; n++)
      positions.push_back(2);
    slip_case("32 quiet words", 31, 0, 1);
    add_steps(1, 1, 15, 5);
    slip_case("drift every 15 words in a 32-word window", 46, expected_preset(30, 1), 0);
    add_steps(1, -1, 16, 5);
    slip_case("drift every 16 words in a 32-word window", 31, 0, 1);

    // a window of 0 is taken as 1
    fe_quiet_words = 8'd0;
    for (int n = 0; n < 10; n++)
      positions.push_back(1);
    slip_case("0 quiet words", 0, 0, 1);

    // a 255-word window: spans past 255 words
    fe_quiet_words = 8'd255;
    for (int n = 0; n < 300; n++)
      positions.push_back(NO_EDGE);
    slip_case("255 quiet words", 254, 0, 1);
    add_steps(0, 0, 100, 1);
    add_steps(1, 0, 100, 1);
    add_steps(2, 0, 250, 1);
    add_steps(3, 0, 5, 1);
    slip_case("span of 350 words", 451, expected_preset(350, 1), 0);
    fe_quiet_words = 8'd128;

    // frozen once done and outside acquisition, cleared by clear
    add_steps(1, 1, 10, 8);
    estimate(done_word);
    positions.delete();
    check(done_word == 31 && fe_preset === 12'sd409, "frozen after done");
    for (int n = 0; n < 300; n++) begin
      fe_no_edge  = 1'b0;
      fe_position = 2'(n / 3);
      tick();
    end
    check(fe_done === 1'b1 && fe_preset === 12'sd409, "frozen outside acquisition");
    fe_clear = 1'b1;
    tick();
    fe_clear = 1'b0;
    check(fe_done === 1'b0 && fe_preset === 12'sd0 && fe_small === 1'b0, "clear");
    for (int n = 0; n < 300; n++) begin
      fe_position = 2'(n / 3);
      tick();
    end
    check(fe_done === 1'b0, "runs without run");
    end_module();
  endtask

  // OFFSET CALIBRATION
  logic        oc_rst_n = 1'b0, oc_start = 1'b0, oc_run = 1'b0, oc_trim_override = 1'b0;
  logic [31:0] oc_samples = 32'd0;
  logic [55:0] oc_override_codes = {8{7'd64}};
  logic [55:0] oc_trim, oc_cal_codes;
  logic        oc_done, oc_fail;
  logic [7:0]  oc_fail_mask;

  offset_cal calibration (
    .clk_word, .rst_n(oc_rst_n), .start(oc_start), .run(oc_run), .samples(oc_samples),
    .trim_override(oc_trim_override), .override_codes(oc_override_codes), .trim(oc_trim),
    .cal_codes(oc_cal_codes), .done(oc_done), .fail(oc_fail), .fail_mask(oc_fail_mask)
  );

  // Sampler j trips at trip_mv[j] + (code - 64) x TRIM_STEP_MV with an idle input.
  real trip_mv [8];
  bit  line_busy;                            // random data on the line instead of idle

  // A prescribed fraction of ones for each code instead, spread evenly by an accumulator so
  // that a count over 256 samples is exact to one. Kind 0 steps from all ones to none at
  // edge_code, kind 1 falls slowly above it, kind 2 slowly below it, and kind 3 gives exactly
  // half at edge_code.
  bit  prescribed;
  int  transfer_kind [8];
  int  edge_code [8];
  real accumulator [8];

  function automatic real fraction_of(input int j, input int code);
    real fraction;
    case (transfer_kind[j])
      1: fraction = (code < edge_code[j]) ? 1.0 : 0.5 - 0.01 * (code - edge_code[j] + 1);
      2: fraction = (code > edge_code[j]) ? 0.0 : 0.52 + 0.01 * (edge_code[j] - code);
      3: fraction = (code < edge_code[j]) ? 1.0 : (code == edge_code[j]) ? 0.5 : 0.0;
      default: fraction = (code < edge_code[j]) ? 1.0 : 0.0;
    endcase
    return (fraction < 0.0) ? 0.0 : (fraction > 1.0) ? 1.0 : fraction;
  endfunction

  function automatic bit sampler_bit(input int j, input logic [6:0] code);
    real noise;
    if (line_busy)
      return 1'($urandom(seed));
    if (prescribed) begin
      accumulator[j] += fraction_of(j, code);
      if (accumulator[j] < 1.0)
        return 1'b0;
      accumulator[j] -= 1.0;
      return 1'b1;
    end
    noise = NOISE_MV * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    return noise > trip_mv[j] + (int'(code) - 64) * TRIM_STEP_MV;
  endfunction

  // Sample i comes from sampler (i + 4) mod 8.
  function automatic logic [31:0] sampler_word(input logic [55:0] trims);
    logic [31:0] word;
    for (int i = 0; i < 32; i++)
      word[i] = sampler_bit((i + 4) % 8, trims[7*((i + 4) % 8) +: 7]);
    return word;
  endfunction

  function automatic int ideal_code(input real trip);
    return 64 - $rtoi(trip / TRIM_STEP_MV + ((trip >= 0.0) ? 0.5 : -0.5));
  endfunction

  task automatic calibrate(input bit busy, output int words);
    logic [55:0] applied [$];
    line_busy = busy;
    oc_start  = 1'b1;
    tick();
    oc_start = 1'b0;
    oc_run   = 1'b1;
    applied.delete();
    for (int n = 0; n < TRIM_DELAY; n++)
      applied.push_back(oc_trim);
    words = 0;
    while (oc_done !== 1'b1 && words < 2000) begin
      applied.push_back(oc_trim);
      oc_samples = sampler_word(applied.pop_front());
      tick();
      words++;
    end
    oc_run = 1'b0;
  endtask

  task automatic test_offset_cal();
    int  words, code, worst;
    begin_module("offset_cal");
    oc_rst_n = 1'b0;
    tick();
    check(oc_trim === {8{7'd64}} && oc_done === 1'b0 && oc_fail === 1'b0, "reset");
    oc_rst_n = 1'b1;

    // known offsets, one a sampler, so a sampler read from the wrong samples is seen
    trip_mv = '{-40.0, -20.0, -5.0, 0.0, 3.0, 17.0, 33.0, 60.0};
    calibrate(0, words);
    worst = 0;
    for (int j = 0; j < 8; j++) begin
      code = oc_cal_codes[7*j +: 7];
      if ((code - ideal_code(trip_mv[j])) > worst)
        worst = code - ideal_code(trip_mv[j]);
      if ((ideal_code(trip_mv[j]) - code) > worst)
        worst = ideal_code(trip_mv[j]) - code;
    end
    check(words == CAL_WORDS && oc_done === 1'b1 && oc_fail === 1'b0 && oc_fail_mask === 8'd0,
          $sformatf("known offsets: %0d words, done %b, fail %b, mask %b", words, oc_done, oc_fail, oc_fail_mask));
    check(worst <= 1, $sformatf("result %0d codes from the ideal trim", worst));
    check(oc_trim === oc_cal_codes, "trim after calibration is the result");

    // beyond the range at 100 mV either way
    trip_mv = '{0.0, 10.0, -100.0, 0.0, -10.0, 100.0, 0.0, 5.0};
    calibrate(0, words);
    check(oc_done === 1'b1 && oc_fail === 1'b1 && oc_fail_mask === 8'b0010_0100 &&
          oc_cal_codes[7*2 +: 7] === 7'd127 && oc_cal_codes[7*5 +: 7] === 7'd0,
          $sformatf("100 mV offsets: fail %b, mask %b", oc_fail, oc_fail_mask));

    // the judge on each side: kind 1 stays near half ones above its result and kind 2 below it
    prescribed    = 1;
    transfer_kind = '{0, 1, 2, 0, 0, 0, 0, 3};
    edge_code     = '{50, 60, 70, 30, 40, 80, 90, 64};
    foreach (accumulator[j])
      accumulator[j] = 0.0;
    calibrate(0, words);
    prescribed = 0;
    check(oc_done === 1'b1 && oc_fail_mask === 8'b0000_0110 &&
          oc_cal_codes === {7'd63, 7'd89, 7'd79, 7'd39, 7'd29, 7'd70, 7'd59, 7'd49},
          $sformatf("judge margins: mask %b, codes %h", oc_fail_mask, oc_cal_codes));

    // data on the line: about half ones whatever the code
    trip_mv = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    calibrate(1, words);
    check(oc_done === 1'b1 && oc_fail === 1'b1 && oc_fail_mask === 8'hff,
          $sformatf("busy line: fail %b, mask %b", oc_fail, oc_fail_mask));

    // trial codes while searching, and the judge codes
    trip_mv = '{-40.0, -20.0, -5.0, 0.0, 3.0, 17.0, 33.0, 90.0};
    oc_start = 1'b1;
    tick();
    oc_start  = 1'b0;
    oc_run    = 1'b1;
    line_busy = 0;
    check(oc_trim === {8{7'd64}}, "first trial codes");
    for (int n = 0; n < 68; n++) begin
      oc_samples = sampler_word(oc_trim);
      tick();
    end
    check(oc_trim[7*0 +: 7] === 7'd96 && oc_trim[7*7 +: 7] === 7'd32,
          $sformatf("second trial codes %0d and %0d", oc_trim[6:0], oc_trim[55:49]));
    for (int n = 0; n < 6 * 68; n++) begin
      oc_samples = sampler_word(oc_trim);
      tick();
    end
    check(oc_trim[7*3 +: 7] === oc_cal_codes[7*3 +: 7] - 7'd3 && oc_trim[7*7 +: 7] === 7'd0,
          $sformatf("judge low codes %0d (result %0d) and %0d (result %0d)", oc_trim[27:21],
                    oc_cal_codes[27:21], oc_trim[55:49], oc_cal_codes[55:49]));
    for (int n = 0; n < 68; n++) begin
      oc_samples = sampler_word(oc_trim);
      tick();
    end
    check(oc_trim[7*3 +: 7] === oc_cal_codes[7*3 +: 7] + 7'd3 && oc_trim[7*7 +: 7] === 7'd3,
          $sformatf("judge high codes %0d and %0d", oc_trim[27:21], oc_trim[55:49]));
    for (int n = 0; n < 68; n++) begin
      oc_samples = sampler_word(oc_trim);
      tick();
    end
    check(oc_done === 1'b1 && oc_fail_mask === 8'h80, $sformatf("90 mV offset: mask %b", oc_fail_mask));
    oc_run = 1'b0;

    // override
    oc_override_codes = {7'd1, 7'd2, 7'd3, 7'd4, 7'd5, 7'd6, 7'd7, 7'd8};
    oc_trim_override  = 1'b1;
    #1;
    check(oc_trim === oc_override_codes, "trim override");
    oc_trim_override = 1'b0;
    end_module();
  endtask

  // PRBS CHECKER
  logic        pc_rst_n = 1'b0, pc_clear = 1'b0;
  logic [8:0]  pc_data = 9'd0;
  logic [3:0]  pc_count = 4'd0;
  logic [15:0] pc_errors;
  logic        pc_lock;

  prbs_checker prbs (
    .clk_word, .rst_n(pc_rst_n), .clear(pc_clear), .data(pc_data), .count(pc_count),
    .errors(pc_errors), .prbs_lock(pc_lock)
  );

  bit         prbs_stream [$];
  logic [6:0] prbs_state = 7'h5a;            // carried from one stream to the next

  task automatic make_prbs(input int bits);
    prbs_stream.delete();
    for (int n = 0; n < bits; n++) begin
      prbs_stream.push_back(prbs_state[6] ^ prbs_state[5]);
      prbs_state = {prbs_state[5:0], prbs_state[6] ^ prbs_state[5]};
    end
  endtask

  // Feeds the stream in words of 7, 8 or 9 bits, with an empty word now and then.
  task automatic feed_stream();
    int n, width;
    n = 0;
    while (n < prbs_stream.size()) begin
      width = ($urandom(seed) % 10 == 0) ? 0 : 7 + $urandom % 3;
      if (n + width > prbs_stream.size())
        width = prbs_stream.size() - n;
      pc_data  = 9'd0;
      pc_count = 4'(width);
      for (int i = 0; i < width; i++)
        pc_data[i] = prbs_stream[n + i];
      n += width;
      tick();
    end
    pc_count = 4'd0;
  endtask

  task automatic test_prbs_checker();
    int flips;
    begin_module("prbs_checker");
    pc_rst_n = 1'b0;
    tick();
    pc_rst_n = 1'b1;

    make_prbs(3000);
    feed_stream();
    check(pc_errors === 16'd0 && pc_lock === 1'b1, $sformatf("clean PRBS7: %0d errors, lock %b", pc_errors, pc_lock));

    // each flipped bit fails its own check and the two that use it
    make_prbs(3000);
    flips = 0;
    for (int n = 100; n < 2900; n += 137) begin
      prbs_stream[n] = !prbs_stream[n];
      flips++;
    end
    feed_stream();
    check(pc_errors === 16'(3 * flips), $sformatf("%0d flips gave %0d errors, expected %0d", flips, pc_errors, 3 * flips));

    // the last error of a flip at bit 10 is at bit 17, so lock returns 64 bits after it
    make_prbs(10 + 8 + 63);
    prbs_stream[10] = !prbs_stream[10];
    feed_stream();
    check(pc_lock === 1'b0 && pc_errors === 16'(3 * flips + 3), "lock after 63 clean bits");
    make_prbs(1);
    feed_stream();
    check(pc_lock === 1'b1, "no lock after 64 clean bits");

    // clear, then saturation on an all-ones line, where every checked bit is an error
    pc_clear = 1'b1;
    tick();
    pc_clear = 1'b0;
    check(pc_errors === 16'd0, "clear");
    pc_count = 4'd9;
    pc_data  = 9'h1ff;
    for (int n = 0; n < 7300; n++)
      tick();
    check(pc_errors === 16'hffff && pc_lock === 1'b0, $sformatf("saturation at %0d", pc_errors));
    pc_count = 4'd0;
    end_module();
  endtask

  // WAKE SEQUENCE
  logic        ws_rst_n = 1'b0, ws_wake = 1'b0, ws_cal_enable = 1'b1, ws_recalibrate = 1'b0;
  logic        ws_cal_done = 1'b0, ws_cal_fail = 1'b0, ws_estimate_done = 1'b0;
  logic [15:0] ws_cal_timeout = 16'd1024, ws_acq_timeout = 16'd512;
  logic [2:0]  ws_state;
  logic        ws_wake_sync, ws_cal_start, ws_cal_run, ws_estimate_clear, ws_estimate_run;
  logic        ws_load_estimate, ws_load_default, ws_track, ws_coast, ws_locked_once;
  logic        ws_cal_timed_out, ws_acq_timed_out;

  wake_seq sequencer (
    .clk_word, .rst_n(ws_rst_n), .wake(ws_wake), .cal_enable(ws_cal_enable),
    .recalibrate(ws_recalibrate), .cal_done(ws_cal_done), .cal_fail(ws_cal_fail),
    .estimate_done(ws_estimate_done), .cal_timeout(ws_cal_timeout), .acq_timeout(ws_acq_timeout),
    .state(ws_state), .wake_sync(ws_wake_sync), .cal_start(ws_cal_start), .cal_run(ws_cal_run),
    .estimate_clear(ws_estimate_clear), .estimate_run(ws_estimate_run),
    .load_estimate(ws_load_estimate), .load_default(ws_load_default), .track(ws_track),
    .coast(ws_coast), .locked_once(ws_locked_once), .cal_timed_out(ws_cal_timed_out),
    .acq_timed_out(ws_acq_timed_out)
  );

  // Counts words until the state is `target`, up to `limit`; a pulse seen on the way is returned.
  task automatic run_until(input logic [2:0] target, input int limit, output int words,
                           output bit clear_seen, output bit load_seen, output bit default_seen);
    words = 0;
    clear_seen = 0; load_seen = 0; default_seen = 0;
    #1;
    while (ws_state !== target && words < limit) begin
      clear_seen   |= ws_estimate_clear;
      load_seen    |= ws_load_estimate;
      default_seen |= ws_load_default;
      tick();
      words++;
    end
  endtask

  task automatic ws_reset(input bit cal_enable);
    ws_rst_n      = 1'b0;
    ws_cal_enable = cal_enable;
    ws_wake       = 1'b0;
    tick();
    ws_rst_n = 1'b1;
  endtask

  task automatic test_wake_seq();
    int words;
    bit clear_seen, load_seen, default_seen, left;
    begin_module("wake_seq");

    ws_reset(1);
    check(ws_state === RESET && ws_cal_start === 1'b1, "RESET for one word, starting calibration");
    tick();
    check(ws_state === CAL && ws_cal_run === 1'b1, "RESET to CAL");
    for (int n = 0; n < 20; n++)
      tick();
    ws_cal_done = 1'b1;
    tick();
    check(ws_state === IDLE, "CAL to IDLE when done");

    // wake through its synchroniser
    ws_wake = 1'b1;
    run_until(ACQUIRE, 10, words, clear_seen, load_seen, default_seen);
    check(words == 3 && clear_seen, $sformatf("IDLE to ACQUIRE in %0d words, clear %b", words, clear_seen));
    for (int n = 0; n < 20; n++)
      tick();
    ws_wake = 1'b0;
    run_until(COAST, 10, words, clear_seen, load_seen, default_seen);
    check(words == 3 && default_seen && !load_seen && ws_locked_once === 1'b1 && ws_acq_timed_out === 1'b0,
          $sformatf("ACQUIRE to COAST on wake low as for a small offset: %0d words, default %b, locked %b",
                    words, default_seen, ws_locked_once));
    ws_wake = 1'b1;
    run_until(TRACK, 10, words, clear_seen, load_seen, default_seen);
    check(words == 3 && !clear_seen && !load_seen && !default_seen, "a later wake tracks without acquiring");

    // wake low and done in the same word
    ws_reset(0);
    tick();
    ws_wake = 1'b1;
    run_until(ACQUIRE, 10, words, clear_seen, load_seen, default_seen);
    ws_wake = 1'b0;
    tick();
    tick();
    ws_estimate_done = 1'b1;
    #1;
    check(ws_wake_sync === 1'b0 && ws_load_default === 1'b1 && ws_load_estimate === 1'b0,
          "wake low wins over done");
    tick();
    check(ws_state === COAST && ws_acq_timed_out === 1'b0, "wake low with done goes to COAST");
    ws_estimate_done = 1'b0;

    // acquisition ended by the estimator
    ws_reset(0);
    tick();
    ws_wake = 1'b1;
    run_until(ACQUIRE, 10, words, clear_seen, load_seen, default_seen);
    check(words == 3 && clear_seen, $sformatf("IDLE to ACQUIRE after a new reset: %0d words", words));
    ws_estimate_done = 1'b1;
    run_until(TRACK, 10, words, clear_seen, load_seen, default_seen);
    check(words == 1 && load_seen && !default_seen && ws_locked_once === 1'b1 && ws_track === 1'b1,
          $sformatf("ACQUIRE to TRACK on done, preset loaded: %0d words, load %b, default %b, locked %b, track %b",
                    words, load_seen, default_seen, ws_locked_once, ws_track));
    ws_estimate_done = 1'b0;

    // coast and the later wake
    ws_wake = 1'b0;
    run_until(COAST, 10, words, clear_seen, load_seen, default_seen);
    check(words == 3 && ws_coast === 1'b1, "TRACK to COAST");
    for (int n = 0; n < 50; n++)
      tick();
    check(ws_state === COAST, "COAST held");
    ws_wake = 1'b1;
    run_until(TRACK, 10, words, clear_seen, load_seen, default_seen);
    check(words == 3 && !clear_seen && !load_seen, "COAST straight to TRACK");

    // calibration stopped by a register write
    ws_cal_done = 1'b0;
    ws_reset(1);
    tick();
    for (int n = 0; n < 5; n++)
      tick();
    check(ws_state === CAL, "CAL under way");
    ws_cal_enable = 1'b0;
    tick();
    check(ws_state === IDLE, "cal_enable cleared in CAL goes to IDLE");
    ws_cal_enable = 1'b1;
    ws_cal_done   = 1'b1;

    // calibration failure keeps the loop out of TRACK
    ws_cal_done = 1'b0;
    ws_reset(1);
    tick();
    ws_cal_done = 1'b1;
    ws_cal_fail = 1'b1;
    tick();
    check(ws_state === CAL_FAIL, "CAL to CAL_FAIL on fail");
    ws_cal_done = 1'b0;
    ws_cal_fail = 1'b0;
    ws_wake     = 1'b1;
    ws_estimate_done = 1'b1;
    left = 0;
    for (int n = 0; n < 2000; n++) begin
      left |= ws_state !== CAL_FAIL;
      tick();
    end
    check(!left && ws_track === 1'b0, "CAL_FAIL held with wake high");
    ws_estimate_done = 1'b0;
    ws_recalibrate   = 1'b1;
    #1;
    check(ws_cal_start === 1'b1, "recalibrate starts calibration");
    tick();
    ws_recalibrate = 1'b0;
    check(ws_state === CAL, "CAL_FAIL to CAL on recalibrate");

    // calibration time-out
    ws_cal_timeout = 16'd20;
    ws_wake = 1'b0;
    ws_reset(1);
    run_until(CAL_FAIL, 100, words, clear_seen, load_seen, default_seen);
    check(words == 21 && ws_cal_timed_out === 1'b1, $sformatf("CAL time-out after %0d words in CAL", words - 1));
    ws_cal_timeout = 16'd1024;

    // acquisition time-out, and calibration off
    ws_acq_timeout = 16'd30;
    ws_reset(0);
    tick();
    check(ws_state === IDLE && ws_cal_timed_out === 1'b0, "RESET to IDLE with calibration off");
    ws_wake = 1'b1;
    run_until(ACQUIRE, 10, words, clear_seen, load_seen, default_seen);
    run_until(TRACK, 100, words, clear_seen, load_seen, default_seen);
    check(words == 30 && default_seen && !load_seen && ws_acq_timed_out === 1'b1 && ws_locked_once === 1'b1,
          $sformatf("ACQUIRE time-out after %0d words", words));
    ws_acq_timeout = 16'd512;
    end_module();
  endtask

  // REGISTERS
  logic        rg_rst_n = 1'b0, rg_write = 1'b0;
  logic [5:0]  rg_addr = 6'd0;
  logic [15:0] rg_wdata = 16'd0, rg_rdata;
  logic        rg_cal_enable, rg_gain_override, rg_pi_override, rg_trim_override, rg_recalibrate;
  logic        rg_prbs_clear;
  logic [2:0]  rg_k1_override, rg_k2_override;
  logic [6:0]  rg_pi_code;
  logic [15:0] rg_cal_timeout, rg_acq_timeout;
  logic [7:0]  rg_quiet_words;
  logic [55:0] rg_trim_codes;
  logic [63:0] rg_status = 64'd0;
  logic [55:0] rg_cal_codes = 56'd0;

  regs registers (
    .clk_word, .rst_n(rg_rst_n), .reg_addr(rg_addr), .reg_wdata(rg_wdata), .reg_write(rg_write),
    .reg_rdata(rg_rdata), .cal_enable(rg_cal_enable), .gain_override(rg_gain_override),
    .pi_override(rg_pi_override), .trim_override(rg_trim_override), .recalibrate(rg_recalibrate),
    .prbs_clear(rg_prbs_clear), .k1_override(rg_k1_override), .k2_override(rg_k2_override),
    .pi_code(rg_pi_code), .cal_timeout(rg_cal_timeout), .acq_timeout(rg_acq_timeout),
    .quiet_words(rg_quiet_words), .trim_codes(rg_trim_codes), .state(rg_status[2:0]), .cal_done(rg_status[3]),
    .cal_fail(rg_status[4]), .cal_timed_out(rg_status[5]), .acq_timed_out(rg_status[6]),
    .locked_once(rg_status[7]), .estimate_done(rg_status[8]), .small_offset(rg_status[9]),
    .wake_sync(rg_status[11]), .prbs_lock(rg_status[10]), .phase(rg_status[13:12]), .centred(rg_status[14]),
    .cal_fail_mask(rg_status[23:16]), .preset(rg_status[35:24]), .integral(rg_status[46:36]),
    .phase_acc(rg_status[61:47]), .k1(rg_k1_override), .k2(rg_k2_override),
    .prbs_errors(16'hbeef), .cal_codes(rg_cal_codes)
  );

  task automatic expect_read(input int address, input logic [15:0] expected, input string what);
    rg_addr = 6'(address);
    #1;
    check(rg_rdata === expected, $sformatf("%s: read %h at %h, expected %h", what, rg_rdata, address, expected));
  endtask

  task automatic write(input int address, input logic [15:0] value);
    rg_addr  = 6'(address);
    rg_wdata = value;
    rg_write = 1'b1;
    tick();
    rg_write = 1'b0;
  endtask

  task automatic test_regs();
    begin_module("regs");
    rg_rst_n = 1'b0;
    tick();
    rg_rst_n = 1'b1;

    // reset values
    expect_read('h00, 16'h0001, "CONTROL reset");
    expect_read('h02, 16'h0012, "GAIN reset");
    expect_read('h03, 16'h0000, "PI_CODE reset");
    expect_read('h04, 16'd1024, "CAL_TIMEOUT reset");
    expect_read('h05, 16'd512, "ACQ_TIMEOUT reset");
    expect_read('h06, 16'(QUIET_WORDS_RESET), "QUIET_WORDS reset");
    expect_read('h08, 16'h4040, "TRIM_CODE reset");
    expect_read('h0b, 16'h4040, "TRIM_CODE reset");
    check(rg_cal_enable === 1'b1 && rg_cal_timeout === 16'd1024 && rg_acq_timeout === 16'd512 &&
          rg_trim_codes === {8{7'd64}} && {rg_trim_override, rg_pi_override, rg_gain_override} === 3'b000 &&
          rg_quiet_words === 8'(QUIET_WORDS_RESET),
          "control outputs at reset");

    // writes and read-back
    write('h00, 16'hfffe);
    expect_read('h00, 16'h000e, "CONTROL write");
    check({rg_trim_override, rg_pi_override, rg_gain_override, rg_cal_enable} === 4'b1110, "CONTROL fields");
    write('h02, 16'hff5b);
    expect_read('h02, 16'h0053, "GAIN write");
    check(rg_k1_override === 3'd3 && rg_k2_override === 3'd5, "GAIN fields");
    write('h03, 16'hffa5);
    expect_read('h03, 16'h0025, "PI_CODE write");
    check(rg_pi_code === 7'h25, "PI_CODE field");
    write('h04, 16'h1234);
    write('h05, 16'h8765);
    expect_read('h04, 16'h1234, "CAL_TIMEOUT write");
    expect_read('h05, 16'h8765, "ACQ_TIMEOUT write");
    check(rg_cal_timeout === 16'h1234 && rg_acq_timeout === 16'h8765, "time-out fields");
    write('h06, 16'hff5a);
    expect_read('h06, 16'h005a, "QUIET_WORDS write");
    check(rg_quiet_words === 8'h5a, "QUIET_WORDS field");
    write('h08, 16'h0102);
    write('h09, 16'h0304);
    write('h0a, 16'h0506);
    write('h0b, 16'hff7f);
    expect_read('h0a, 16'h0506, "TRIM_CODE write");
    expect_read('h0b, 16'h7f7f, "TRIM_CODE write");
    check(rg_trim_codes === {7'h7f, 7'h7f, 7'd5, 7'd6, 7'd3, 7'd4, 7'd1, 7'd2},
          $sformatf("TRIM_CODE fields %h", rg_trim_codes));

    // pulses
    rg_addr  = 6'h01;
    rg_wdata = 16'h0003;
    rg_write = 1'b1;
    #1;
    check(rg_recalibrate === 1'b1 && rg_prbs_clear === 1'b1, "COMMAND pulses");
    tick();
    rg_write = 1'b0;
    #1;
    check(rg_recalibrate === 1'b0 && rg_prbs_clear === 1'b0, "COMMAND pulses end");
    expect_read('h01, 16'h0000, "COMMAND reads 0");

    // status fields
    rg_status    = {2'b0, 15'h5a5a, 11'h7ff - 11'd4, 12'hf80, 8'hc3, 2'b01, 2'd2, 1'b1, 1'b1, 1'b0, 1'b1,
                    1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 3'd5};
    rg_cal_codes = {7'd8, 7'd7, 7'd6, 7'd5, 7'd4, 7'd3, 7'd2, 7'd1};
    expect_read('h10, 16'h6d55, "STATUS");
    expect_read('h11, 16'h00c3, "CAL_FAIL_MASK");
    expect_read('h12, 16'hff80, "ESTIMATE sign extension");
    expect_read('h13, 16'hfffb, "INTEGRAL sign extension");
    expect_read('h14, 16'h5a5a, "PHASE_ACC");
    expect_read('h15, 16'h0053, "LOOP_GAIN");
    expect_read('h16, 16'hbeef, "PRBS_ERRORS");
    expect_read('h18, 16'h0201, "CAL_CODE");
    expect_read('h1b, 16'h0807, "CAL_CODE");
    write('h10, 16'hffff);
    expect_read('h10, 16'h6d55, "STATUS is read-only");
    expect_read('h3f, 16'h0000, "unused address");
    end_module();
  endtask

  // BIT SELECTOR CENTRING
  logic        bs_rst_n = 1'b0, bs_no_edge = 1'b0, bs_centre = 1'b0;
  logic [31:0] bs_samples = 32'd0;
  logic [15:0] bs_edge_counts = 16'd0;
  logic [1:0]  bs_position = 2'd0, bs_phase;
  logic [8:0]  bs_data;
  logic [3:0]  bs_count;

  bit_selector selector (
    .clk_word, .rst_n(bs_rst_n), .samples(bs_samples), .edge_counts(bs_edge_counts),
    .position(bs_position), .no_edge(bs_no_edge), .centre(bs_centre), .data(bs_data),
    .count(bs_count), .phase(bs_phase)
  );

  // Acquires at `phase`, then takes one word with the given class counts.
  task automatic centre_case(input string name, input logic [1:0] phase, input logic [15:0] counts,
                             input bit centre, input logic [1:0] phase_expected, input int count_expected);
    bs_rst_n = 1'b0;
    tick();
    bs_rst_n       = 1'b1;
    bs_centre      = 1'b0;
    bs_no_edge     = 1'b0;
    bs_position    = phase + 2'd2;
    bs_edge_counts = 16'h0001 << (4 * (phase + 2'd2));
    tick();
    bs_centre      = centre;
    bs_edge_counts = counts;
    bs_no_edge     = counts == 16'd0;
    bs_samples     = $urandom(seed);
    tick();
    check(bs_phase === phase_expected && bs_count === 4'(count_expected),
          $sformatf("%s: phase %0d, count %0d", name, bs_phase, bs_count));
  endtask

  task automatic test_bit_selector();
    begin_module("bit_selector centring");
    centre_case("phase 1, edges in class 3", 2'd1, 16'h3000, 1, 2'd0, 8);
    centre_case("phase 1, edges in class 3, not tracking", 2'd1, 16'h3000, 0, 2'd1, 8);
    centre_case("phase 3, edges in class 2", 2'd3, 16'h0200, 1, 2'd0, 7);
    centre_case("phase 3, edges in class 2, not tracking", 2'd3, 16'h0200, 0, 2'd3, 8);
    centre_case("phase 1, class 0 above the zone of phase 0", 2'd1, 16'h1003, 1, 2'd1, 8);
    centre_case("phase 2 is left alone", 2'd2, 16'h0010, 1, 2'd2, 8);
    centre_case("phase 1, no edge, holds", 2'd1, 16'h0000, 1, 2'd1, 8);
    centre_case("phase 3, no edge, holds with no bit dropped", 2'd3, 16'h0000, 1, 2'd3, 8);
    end_module();
  endtask

  // TOP: CALIBRATION, ACQUISITION AND LATENCY
  logic        top_rst_n = 1'b0, top_wake = 1'b0, top_write = 1'b0;
  logic [15:0] top_d16 = 16'd0, top_wdata = 16'd0, top_rdata;
  logic [5:0]  top_addr = 6'd0;
  logic [8:0]  top_data;
  logic [3:0]  top_count;
  logic [27:0] top_pi;
  logic [55:0] top_trim;
  logic [2:0]  top_state;
  logic        top_cal_fail, top_acq_timeout;

  rx_logic top (
    .clk_word, .rst_n(top_rst_n), .wake(top_wake), .d16(top_d16), .reg_addr(top_addr),
    .reg_wdata(top_wdata), .reg_write(top_write), .reg_rdata(top_rdata), .data(top_data),
    .count(top_count), .pi_sel_wt(top_pi), .trim(top_trim), .state(top_state),
    .cal_fail(top_cal_fail), .acq_timeout(top_acq_timeout)
  );

  // The early half is taken on the falling edge and the late half on the rising edge.
  task automatic top_send(input logic [31:0] word);
    top_d16 = word[15:0];
    @(negedge clk_word);
    #250;
    top_d16 = word[31:16];
    tick();
  endtask

  task automatic top_expect(input int address, input logic [15:0] expected, input string what);
    top_addr = 6'(address);
    #1;
    check(top_rdata === expected, $sformatf("%s: read %h at %h, expected %h", what, top_rdata, address, expected));
  endtask

  // An early flip at 4 and a late one at 18, so no vote, and the edges keep position 0.
  localparam logic [31:0] STILL_WORD = 32'h0003_fff0;
  // Two early flips, at 4 and 16.
  localparam logic [31:0] EARLY_WORD = 32'h0000_fff0;
  // Flips at 8 and 24, and at 3 and 19.
  localparam logic [31:0] CLASS_0_WORD = 32'h00ff_ff00;
  localparam logic [31:0] CLASS_3_WORD = 32'h0007_fff8;
  // Four late flips in classes 1 and 2 against two early ones in class 3, which hold phase 1. The
  // edges tie in classes 1 to 3, so the position is 1.
  localparam logic [31:0] LATE_WORD = 32'h07c1_f83e;

  task automatic top_write_reg(input int address, input logic [15:0] value);
    top_addr  = 6'(address);
    top_wdata = value;
    top_write = 1'b1;
    top_send(STILL_WORD);
    top_write = 1'b0;
  endtask

  task automatic test_rx_logic();
    int          words;
    logic [27:0] pi_before;
    begin_module("rx_logic");
    trip_mv   = '{4.0, -3.0, 2.0, 0.0, -6.0, 1.0, 7.0, -2.0};
    line_busy = 0;
    top_rst_n = 1'b0;
    tick();
    top_rst_n = 1'b1;

    // reset release, then calibration on an idle line
    words = 0;
    while (top_state !== CAL && words < 20) begin
      top_send(sampler_word(top_trim));
      words++;
    end
    check(words == 11, $sformatf("CAL after %0d words", words));
    words = 0;
    while (top_state === CAL && words < 2000) begin
      top_send(sampler_word(top_trim));
      words++;
    end
    check(words == CAL_WORDS + 1 && top_state === IDLE && top_cal_fail === 1'b0,
          $sformatf("calibration took %0d words, state %0d", words, top_state));

    // acquisition on a line with no drift ends small after the quiet window
    top_expect('h06, 16'(QUIET_WORDS_RESET), "quiet window");
    top_wake = 1'b1;
    words    = 0;
    while (top_state !== TRACK && words < 300) begin
      top_send(STILL_WORD);
      words++;
    end
    check(words == 3 + QUIET_WORDS_RESET + 1 && top_acq_timeout === 1'b0,
          $sformatf("TRACK after %0d words", words));
    top_expect('h12, 16'd0, "no estimate");
    top_expect('h13, 16'd0, "integral after a small estimate");
    top_expect('h15, 16'(row_k2(0) << 4 | row_k1(0)), "gains after a small estimate");

    // R1: the vote of word n moves P at rising edge n + 1 and the PI bus at the falling edge after
    top_write_reg('h02, 16'h0077);
    top_write_reg('h00, 16'h0003);
    top_expect('h14, 16'd0, "P still with no votes");
    top_send(EARLY_WORD);
    top_send(STILL_WORD);
    top_expect('h14, 16'd224, "P after the first vote");
    top_expect('h13, 16'd7, "I after the first vote");
    pi_before = top_pi;
    check(pi_before[6:0] === expected_pi(0), "code 0 before");
    top_send(EARLY_WORD);                       // word n is in samples
    top_expect('h14, 16'd231, "P moved by word n before its edge");
    check(top_pi === pi_before, "bus moved by word n before its edge");
    @(posedge clk_word);
    #100;
    top_expect('h14, 16'(231 + 7 + 224), "P at rising edge n + 1");
    check(top_pi === pi_before, "bus held at rising edge n + 1");
    @(negedge clk_word);
    #100;
    check(top_pi[6:0] === expected_pi(1) && top_pi[27:21] === expected_pi(49),
          $sformatf("bus at the falling edge n + 1.5: %h", top_pi));

    // code override at the encoder
    top_write_reg('h03, 16'd100);
    top_write_reg('h00, 16'h0007);
    @(negedge clk_word);
    #100;
    check(top_pi[6:0] === expected_pi(100) && top_pi[27:21] === expected_pi(148), "PI code override");
    top_write_reg('h00, 16'h0003);
    @(negedge clk_word);
    #100;
    top_addr = 6'h14;
    #1;
    check(top_pi[6:0] === expected_pi(int'(top_rdata[14:8])), "PI code override off");

    // centring while tracking: class 0 edges leave the phase at 1 or 2, and class 3 edges hold it
    // at 1 until the votes have changed sign in a word with edges in class 2 or 3, then take it to 0
    top_send(CLASS_0_WORD);
    top_send(CLASS_0_WORD);
    top_addr = 6'h10;
    #1;
    check(top_rdata[13:12] === 2'd1 || top_rdata[13:12] === 2'd2, $sformatf("phase %0d on class 0 edges", top_rdata[13:12]));
    for (int n = 0; n < 3; n++)
      top_send(CLASS_3_WORD);
    top_addr = 6'h10;
    #1;
    check(top_rdata[13:12] === 2'd1 && top_rdata[14] === 1'b0,
          $sformatf("phase %0d on class 3 edges before the loop has centred", top_rdata[13:12]));
    top_send(LATE_WORD);
    top_send(CLASS_3_WORD);                     // the late word is taken on this word's edge
    top_addr = 6'h10;
    #1;
    check(top_rdata[13:12] === 2'd1 && top_rdata[14] === 1'b0,
          $sformatf("a late vote with edges in class 1: phase %0d, centred %b", top_rdata[13:12], top_rdata[14]));
    top_send(CLASS_3_WORD);
    top_addr = 6'h10;
    #1;
    check(top_rdata[13:12] === 2'd1 && top_rdata[14] === 1'b1,
          $sformatf("an early vote in class 3 after it: phase %0d, centred %b", top_rdata[13:12], top_rdata[14]));
    top_send(CLASS_3_WORD);
    top_addr = 6'h10;
    #1;
    check(top_rdata[13:12] === 2'd0 && top_rdata[2:0] === TRACK, $sformatf("phase %0d on class 3 edges", top_rdata[13:12]));
    end_module();
  endtask

  // RUN
  initial begin
    passed = 0;
    failed = 0;
    tick();
    test_bbpd();
    test_pi_encoder();
    test_loop_filter();
    test_slip_correction();
    test_freq_estimator();
    test_offset_cal();
    test_prbs_checker();
    test_wake_seq();
    test_regs();
    test_bit_selector();
    test_rx_logic();
    $display("tb_logic: %0d checks passed, %0d failed", passed, failed);
    if (failed != 0 || passed == 0)
      $fatal(1, "tb_logic: FAIL");
    $display("tb_logic: PASS");
    $finish;
  end

endmodule
