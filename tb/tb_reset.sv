`timescale 1ps/1ps

module tb_reset;

  localparam int  CHECK_AFTER  = 8;      // words after a release before outputs are checked
  localparam int  WAKE_AT      = 700;    // words after a release, past calibration
  localparam int  GAP_FROM     = 1000;   // wake low, idle line
  localparam int  GAP_TO       = 1100;
  localparam int  RUN_AFTER    = 1300;   // words run after the second release
  localparam int  DRIFT_WORDS  = 40;     // the data move one sample earlier every DRIFT_WORDS
  localparam real TRIM_STEP_MV = 1.3;
  localparam real NOISE_MV     = 1.5;

  int seed = 7;
  int seed_start;                        // as given, since $urandom moves seed

  // DIVIDER
  // ph0 at 4 GHz divided by 2 and by 4, with no reset and a seeded starting state.
  logic ph0 = 1'b0;
  logic clk_2g, clk_word;

  always #125 ph0 = !ph0;

  initial begin
    if (!$value$plusargs("seed=%d", seed))
      seed = 7;
    seed_start = seed;
    clk_2g   = 1'($urandom(seed));
    clk_word = 1'($urandom(seed));
  end

  always @(posedge ph0)
    clk_2g <= !clk_2g;

  always @(posedge clk_2g)
    clk_word <= !clk_word;

  // DESIGN
  logic        rst_n = 1'b0, wake = 1'b0, reg_write = 1'b0;
  logic [15:0] d16 = 16'd0, reg_wdata = 16'd0, reg_rdata;
  logic [5:0]  reg_addr = 6'd0;
  logic [8:0]  data;
  logic [3:0]  count;
  logic [27:0] pi_sel_wt;
  logic [55:0] trim;
  logic [2:0]  state;
  logic        cal_fail, acq_timeout;

  rx_logic dut (
    .clk_word, .rst_n, .wake, .d16, .reg_addr, .reg_wdata, .reg_write, .reg_rdata, .data, .count,
    .pi_sel_wt, .trim, .state, .cal_fail, .acq_timeout
  );

  // LINE
  // Idle: sampler j trips at trip_mv[j] + (trim - 64) x TRIM_STEP_MV, with noise.
  // Busy: PRBS7 at four samples a bit, drifting earlier.
  real trip_mv [8] = '{3.0, -8.0, 12.0, -1.0, 0.0, 6.0, -15.0, 4.0};
  bit  prbs [127];
  int  since_release = -1;               // rising edges of clk_word since rst_n rose, -1 in reset
  longint sample_index = 0;

  function automatic bit line_busy();
    return since_release >= WAKE_AT && !(since_release >= GAP_FROM && since_release < GAP_TO);
  endfunction

  function automatic logic [15:0] next_half();
    logic [15:0] half;
    int          j, shift;
    real         noise;
    shift = since_release / DRIFT_WORDS;
    for (int n = 0; n < 16; n++) begin
      j = (n + 4) % 8;
      if (line_busy()) begin
        half[n] = prbs[((sample_index + n + shift) / 4) % 127];
      end else begin
        noise   = NOISE_MV * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
        half[n] = noise > trip_mv[j] + (int'(trim[7*j +: 7]) - 64) * TRIM_STEP_MV;
      end
    end
    sample_index += 16;
    return half;
  endfunction

  // d16 moves a quarter word after each clk_word edge: the early half for the falling edge,
  // the late half for the rising edge.
  always @(clk_word) begin
    #250;
    d16 = next_half();
  end

  always @(posedge clk_word) begin
    if (rst_n && since_release >= 0)
      since_release++;
    wake = (since_release >= 0) && line_busy();
  end

  // Every address in turn, so each register's read path is checked.
  always @(negedge clk_word)
    reg_addr <= reg_addr + 6'd1;

  // UNKNOWN CHECK
  int  unknown_outputs, reset_words_checked, edges_checked;
  bit  track_seen [2];
  int  release_count;

  function automatic int unknown_bits(input logic [127:0] value, input int width);
    int n;
    n = 0;
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        n++;
    return n;
  endfunction

  function automatic int unknown_outputs_now();
    return unknown_bits({reg_rdata, data, count, pi_sel_wt, trim, state, cal_fail, acq_timeout}, 16 + 9 + 4 + 28 + 56 + 3 + 2);
  endfunction

  always @(clk_word) begin
    #1;
    if (since_release >= CHECK_AFTER) begin
      unknown_outputs += unknown_outputs_now();
      edges_checked++;
      if (clk_word)
        reset_words_checked++;
      if (state === 3'd5 && release_count > 0)
        track_seen[release_count - 1] = 1;
    end
  end

  // RESETS
  logic [7:0] never_driven;
  wire  [3:0] floating;
  int         second_at, held_words, jitter;

  initial begin
    // the check itself must see an unknown
    #1;
    if (unknown_bits({never_driven, 4'b0101}, 12) != 8 || unknown_bits({4'd0, floating}, 8) != 4)
      $fatal(1, "tb_reset: the unknown check does not see X or Z");

    for (int n = 0; n < 127; n++)
      prbs[n] = (n < 7) ? 1'b1 : prbs[n - 7] ^ prbs[n - 6];

    // first release after a few words, off the clock grid
    jitter = $urandom(seed) % 1000;
    #(3000 + jitter);
    rst_n         = 1'b1;
    since_release = 0;
    release_count = 1;

    // second assertion mid-run, held for a few words
    second_at  = 900 + $urandom(seed) % 500;
    held_words = 1 + $urandom(seed) % 10;
    wait (since_release == second_at);
    #($urandom(seed) % 1000);
    rst_n         = 1'b0;
    since_release = -1;
    #(held_words * 1000 + $urandom(seed) % 1000);
    rst_n         = 1'b1;
    since_release = 0;
    release_count = 2;

    wait (since_release == RUN_AFTER);
    #10;
    $display("tb_reset: seed %0d, second reset %0d words after the first release, held %0d words",
             seed_start, second_at, held_words);
    $display("tb_reset: TRACK reached after release 1: %0d, after release 2: %0d", track_seen[0], track_seen[1]);
    if (edges_checked < second_at + RUN_AFTER)
      $fatal(1, "tb_reset: only %0d clk_word edges checked", edges_checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_words_checked = %0d", reset_words_checked);
    if (!track_seen[0] || !track_seen[1])
      $fatal(1, "tb_reset: the loop did not reach TRACK after each release");
    $finish;
  end

  // a clock that stops must not end the run as a pass
  initial begin
    #10_000_000;
    $fatal(1, "tb_reset: time limit reached, clk_word or the sequence stalled");
  end

endmodule
