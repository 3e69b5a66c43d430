// Proportional and integral paths of the loop and the phase accumulator that sets the PI code.
module loop_filter (
  input  logic               clk_word,
  input  logic               rst_n,
  input  logic               clear,           // on the edge that enters acquisition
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
  localparam logic [4:0] K1_PULL    = 5'd16;  // 2 codes a vote until centred
  localparam logic [3:0] K2_FAST    = 4'd6;   // integral units a vote just after centring
  localparam int         FAST_WORDS = 48;     // track words at K2_FAST
  localparam int         FAST_BITS  = $clog2(FAST_WORDS + 1);

  logic [4:0]           k1_use;
  logic [3:0]           k2_use;
  logic [FAST_BITS-1:0] fast;                 // track words left at K2_FAST
  logic                 last_vote_up, last_vote_valid, vote, reversal, centring;
  logic signed [11:0]   integral_wide, proportional, step_sum, step, integral_sum;

  function automatic logic signed [10:0] clamp_integral(input logic signed [11:0] value);
    if (value > 12'(INTEGRAL_LIMIT))
      return 11'(INTEGRAL_LIMIT);
    if (value < -12'(INTEGRAL_LIMIT))
      return -11'(INTEGRAL_LIMIT);
    return 11'(value);
  endfunction

  assign integral_wide = {integral[10], integral};

  // GAINS IN USE
  always_comb begin
    if (gain_override)
      k1_use = {2'd0, k1_override};
    else if (!centred)
      k1_use = K1_PULL;
    else
      k1_use = {2'd0, k1};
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
    proportional = 12'sd0;
    if (up)
      proportional = $signed({2'd0, k1_use, 5'd0});
    else if (down)
      proportional = -$signed({2'd0, k1_use, 5'd0});

    step_sum = integral_wide + (track ? proportional : 12'sd0);
    step     = step_sum;
    if (step_sum > 12'(STEP_LIMIT))
      step = 12'(STEP_LIMIT);
    else if (step_sum < -12'(STEP_LIMIT))
      step = -12'(STEP_LIMIT);
  end

  // INTEGRAL
  always_comb begin
    integral_sum = integral_wide;
    if (up)
      integral_sum = integral_wide + $signed({8'd0, k2_use});
    else if (down)
      integral_sum = integral_wide - $signed({8'd0, k2_use});
  end

  // REGISTERS
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      phase_acc <= 15'd0;
      integral  <= 11'sd0;
      k1        <= K1_RESET;
      k2        <= K2_RESET;
    end else if (load_estimate) begin
      integral <= clamp_integral(preset);
      k1       <= k1_estimate;
      k2       <= k2_estimate;
    end else if (load_default) begin
      integral <= 11'sd0;
      k1       <= K1_RESET;
      k2       <= K2_RESET;
    end else if (track) begin
      phase_acc <= phase_acc + {{3{step[11]}}, step};
      integral  <= clamp_integral(integral_sum);
    end else if (coast) begin
      phase_acc <= phase_acc + {{3{step[11]}}, step};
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
