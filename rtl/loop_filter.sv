// Proportional and integral paths of the loop and the phase accumulator that sets the PI code.
module loop_filter #(
  parameter int SLIP_LIMIT = 16                // units added to I by one slip
) (
  input  logic               clk_word,
  input  logic               rst_n,
  input  logic               clear,           // on the edge that enters acquisition
  input  logic               track_start,     // on the edge that enters track
  input  logic               track,           // wake_seq modes, one at a time
  input  logic               coast,
  input  logic               load_estimate,
  input  logic               load_default,
  input  logic               up,              // from bbpd, same word
  input  logic               down,
  input  logic [1:0]         position,        // from ospd, same word
  input  logic               no_edge,
  input  logic signed [11:0] preset,
  input  logic [2:0]         k1_estimate,
  input  logic [2:0]         k2_estimate,
  input  logic               gain_override,
  input  logic [2:0]         k1_override,
  input  logic [2:0]         k2_override,
  output logic [14:0]        phase_acc,       // code in [14:8], 1/256 code below
  output logic signed [10:0] integral,        // 1/256 code a word
  output logic [2:0]         k1,              // loaded gains
  output logic [2:0]         k2,
  output logic               centred          // the votes have changed sign near the eye centre in track
);

  localparam int STEP_LIMIT     = 1024;
  localparam int INTEGRAL_LIMIT = 1023;
  localparam logic [2:0] K1_RESET   = 3'd2;
  localparam logic [2:0] K2_RESET   = 3'd1;
  localparam logic [5:0] K1_PULL    = 6'd16;  // 2 codes a vote until centred
  localparam logic [3:0] K2_FAST    = 4'd4;   // integral units a vote just after centring
  localparam int         FAST_WORDS = 32;     // track words at K2_FAST
  localparam int         FAST_BITS  = $clog2(FAST_WORDS + 1);

  // SLIP CORRECTION
  // A slip is 0.25 UI, 16 codes or 4096 units, of phase lost over gap + 1 words. At a SLIP_LIMIT of
  // 16 every slip adds 16 units whatever the gap, since 4096 / 256 is 16.
  localparam int SLIP_SPAN = 4096;
  localparam int GAP_FLOOR = 4;               // words
  localparam int GAPS      = 256;

  logic [5:0]           k1_use;
  logic [3:0]           k2_use;
  logic [FAST_BITS-1:0] fast;                 // track words left at K2_FAST
  logic                 last_vote_up, last_vote_valid, vote, reversal, centring;
  logic signed [12:0]   integral_wide, proportional, step_sum, step, integral_sum, slip_sum;

  // move detector in track, apart from the estimator's
  logic [1:0]           t_pos, t_prev;        // held position, last word's position
  logic                 t_valid, t_prev_valid;
  logic                 t_dir, t_dir_valid;   // direction of the last held move, 1 is up
  logic [7:0]           gap;                  // track words since the last held move
  logic [1:0]           t_delta;
  logic                 t_held, t_moved, t_up, slip;
  logic [9:0]           slip_units;
  logic [9:0]           slip_table [GAPS];
  logic signed [10:0]   slip_value;

  // slip corrections on their way to I, two words late
  logic                 waiting_valid, due_valid;
  logic signed [10:0]   waiting_units, due_units;

  function automatic logic signed [10:0] clamp_integral(input logic signed [12:0] value);
    if (value > 13'(INTEGRAL_LIMIT))
      return 11'(INTEGRAL_LIMIT);
    if (value < -13'(INTEGRAL_LIMIT))
      return -11'(INTEGRAL_LIMIT);
    return 11'(value);
  endfunction

  assign integral_wide = {{2{integral[10]}}, integral};

  // GAINS IN USE
  always_comb begin
    if (gain_override)
      k1_use = {3'd0, k1_override};
    else if (!centred)
      k1_use = K1_PULL;
    else
      k1_use = {3'd0, k1};
  end

  // The integral holds through the pull-in, whose votes come from the phase error and not the
  // frequency, and then runs fast for FAST_WORDS track words to take up the estimate's error.
  always_comb begin
    if (gain_override)
      k2_use = {1'b0, k2_override};
    else if (!centred)
      k2_use = 4'd0;
    else if (fast != '0)
      k2_use = K2_FAST;
    else
      k2_use = {1'b0, k2};
  end

  // STEP
  // 32 units a vote for each eighth of a code.
  always_comb begin
    proportional = 13'sd0;
    if (up)
      proportional = $signed({2'd0, k1_use, 5'd0});
    else if (down)
      proportional = -$signed({2'd0, k1_use, 5'd0});

    step_sum = integral_wide + (track ? proportional : 13'sd0);
    step     = step_sum;
    if (step_sum > 13'(STEP_LIMIT))
      step = 13'(STEP_LIMIT);
    else if (step_sum < -13'(STEP_LIMIT))
      step = -13'(STEP_LIMIT);
  end

  // SLIP
  // A move held for two words to the next class, in the same direction as the held move before it.
  function automatic logic [9:0] slip_of(input int words);
    int units;
    units = SLIP_SPAN / ((words < GAP_FLOOR) ? GAP_FLOOR : words);
    return 10'((units > SLIP_LIMIT) ? SLIP_LIMIT : units);
  endfunction

  for (genvar g = 0; g < GAPS; g++) begin : g_slip_table
    assign slip_table[g] = slip_of(g + 1);
  end

  assign t_held     = t_prev_valid && position == t_prev;
  assign t_delta    = position - t_pos;
  assign t_up       = t_delta == 2'd1;
  assign t_moved    = track && !no_edge && t_valid && t_held && position != t_pos;
  assign slip       = t_moved && t_delta[0] && t_dir_valid && t_up == t_dir;
  assign slip_units = slip_table[gap];

  assign slip_value = t_up ? $signed({1'b0, slip_units}) : -$signed({1'b0, slip_units});
  assign slip_sum   = due_valid ? {{2{due_units[10]}}, due_units} : 13'sd0;

  // A correction reaches I two words after its slip, and only if the loop still tracks then, so a slip
  // that the idle line makes in the last two track words of a burst, before the late wake is seen, is
  // dropped. Slips in the pull-in come from the phase error and are never queued.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      waiting_valid <= 1'b0;
      waiting_units <= 11'sd0;
      due_valid     <= 1'b0;
      due_units     <= 11'sd0;
    end else if (!track) begin
      waiting_valid <= 1'b0;
      waiting_units <= 11'sd0;
      due_valid     <= 1'b0;
      due_units     <= 11'sd0;
    end else begin
      waiting_valid <= slip && centred;
      waiting_units <= (slip && centred) ? slip_value : 11'sd0;
      due_valid     <= waiting_valid;
      due_units     <= waiting_units;
    end
  end

  // INTEGRAL
  always_comb begin
    integral_sum = integral_wide + slip_sum;
    if (up)
      integral_sum = integral_sum + $signed({9'd0, k2_use});
    else if (down)
      integral_sum = integral_sum - $signed({9'd0, k2_use});
  end

  // REGISTERS
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      phase_acc <= 15'd0;
      integral  <= 11'sd0;
      k1        <= K1_RESET;
      k2        <= K2_RESET;
    end else if (load_estimate) begin
      integral <= clamp_integral({preset[11], preset});
      k1       <= k1_estimate;
      k2       <= k2_estimate;
    end else if (load_default) begin
      integral <= 11'sd0;
      k1       <= K1_RESET;
      k2       <= K2_RESET;
    end else if (track) begin
      phase_acc <= phase_acc + {{2{step[12]}}, step};
      integral  <= clamp_integral(integral_sum);
    end else if (coast) begin
      phase_acc <= phase_acc + {{2{step[12]}}, step};
    end
  end

  // Cleared on every entry into track, so that each burst starts afresh, and held in coast.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      t_pos        <= 2'd0;
      t_valid      <= 1'b0;
      t_prev       <= 2'd0;
      t_prev_valid <= 1'b0;
      t_dir        <= 1'b0;
      t_dir_valid  <= 1'b0;
      gap          <= 8'd0;
    end else if (clear || track_start) begin
      t_pos        <= 2'd0;
      t_valid      <= 1'b0;
      t_prev       <= 2'd0;
      t_prev_valid <= 1'b0;
      t_dir        <= 1'b0;
      t_dir_valid  <= 1'b0;
      gap          <= 8'd0;
    end else if (track) begin
      if (t_moved) begin
        t_pos <= position;
        gap   <= 8'd0;
        if (t_delta[0]) begin
          t_dir       <= t_up;
          t_dir_valid <= 1'b1;
        end else begin
          t_dir_valid <= 1'b0;
        end
      end else if (gap != 8'd255) begin
        gap <= gap + 8'd1;
      end

      if (!no_edge) begin
        if (!t_valid && t_held) begin
          t_pos   <= position;
          t_valid <= 1'b1;
        end
        t_prev       <= position;
        t_prev_valid <= 1'b1;
      end

      // The pull-in's last move would carry its direction past the centre, so that the first move
      // after it read as a slip. The held position stays.
      if (centring)
        t_dir_valid <= 1'b0;
    end
  end

  // CENTRED
  // A change of sign of the vote in track ends the pull-in, but only in a word whose edges sit in
  // class 2 or 3, with sample 0 within about 0.25 UI of the eye centre. A reversal with sample 0 at
  // the data edge, the detector's unstable point, would end it early. The flag holds through coast
  // and later bursts, and only a new acquisition clears it.
  assign vote     = up || down;
  assign reversal = track && vote && last_vote_valid && up != last_vote_up;
  assign centring = reversal && !no_edge && position >= 2'd2 && !centred;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      centred         <= 1'b0;
      last_vote_up    <= 1'b0;
      last_vote_valid <= 1'b0;
      fast            <= '0;
    end else if (clear) begin
      centred         <= 1'b0;
      last_vote_up    <= 1'b0;
      last_vote_valid <= 1'b0;
      fast            <= '0;
    end else begin
      if (track && vote) begin
        last_vote_up    <= up;
        last_vote_valid <= 1'b1;
      end

      if (centring) begin
        centred <= 1'b1;
        fast    <= FAST_BITS'(FAST_WORDS);
      end else if (track && fast != '0) begin
        fast <= fast - 1'b1;
      end
    end
  end

endmodule
