// Successive-approximation trim of the eight samplers at electrical idle, with a judge of each result.
module offset_cal (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        start,                // on the edge that enters calibration
  input  logic        run,                  // wake_seq in calibration
  input  logic [31:0] samples,
  input  logic        trim_override,
  input  logic [55:0] override_codes,       // sampler j in [7j+6:7j]
  output logic [55:0] trim,                 // sampler j in [7j+6:7j], 64 is no trim
  output logic [55:0] cal_codes,            // search codes, then results
  output logic        done,
  output logic        fail,
  output logic [7:0]  fail_mask
);

  localparam int SETTLE_WORDS = 4;
  localparam int COUNT_WORDS  = 64;
  localparam int JUDGE_CODES  = 3;
  localparam int HALF         = 128;        // of 256 samples
  localparam int NOISE_MARGIN = 16;         // twice the counting noise at one half
  localparam int JUDGE_LOW    = 7;          // steps 0 to 6 try bits 6 to 0
  localparam int JUDGE_HIGH   = 8;
  localparam int LAST_WORD    = SETTLE_WORDS + COUNT_WORDS - 1;

  logic [6:0] code [8];
  logic [8:0] ones [8];                     // of 256 samples
  logic [8:0] total [8];
  logic [2:0] word_ones [8];
  logic [6:0] applied [8];
  logic [6:0] word;                         // settle, then count
  logic [3:0] step;
  logic [6:0] trial_bit;
  logic       busy;

  // ONES OF EACH SAMPLER
  // d16[n] comes from sampler (n + 4) mod 8, so sampler j gives samples (j + 4) mod 8 + 8m.
  always_comb begin
    for (int j = 0; j < 8; j++) begin
      word_ones[j] = 3'd0;
      for (int m = 0; m < 4; m++)
        word_ones[j] = word_ones[j] + {2'd0, samples[(j + 4) % 8 + 8*m]};
      total[j] = ones[j] + {6'd0, word_ones[j]};
    end
  end

  assign trial_bit = 7'b1000000 >> step;

  // SEARCH AND JUDGE
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      for (int j = 0; j < 8; j++) begin
        code[j] <= 7'd64;
        ones[j] <= 9'd0;
      end
      word      <= 7'd0;
      step      <= 4'd0;
      busy      <= 1'b0;
      done      <= 1'b0;
      fail_mask <= 8'd0;
    end else if (start) begin
      for (int j = 0; j < 8; j++) begin
        code[j] <= 7'd64;
        ones[j] <= 9'd0;
      end
      word      <= 7'd0;
      step      <= 4'd0;
      busy      <= 1'b1;
      done      <= 1'b0;
      fail_mask <= 8'd0;
    end else if (run && busy) begin
      if (word != 7'(LAST_WORD)) begin
        word <= word + 7'd1;
        if (word >= 7'(SETTLE_WORDS))
          for (int j = 0; j < 8; j++)
            ones[j] <= total[j];
      end else begin
        word <= 7'd0;
        step <= step + 4'd1;
        for (int j = 0; j < 8; j++) begin
          ones[j] <= 9'd0;
          if (step < 4'(JUDGE_LOW)) begin
            if (total[j] <= 9'(HALF))
              code[j] <= (code[j] & ~trial_bit) | (trial_bit >> 1);
            else
              code[j] <= code[j] | (trial_bit >> 1);
          end else if (step == 4'(JUDGE_LOW)) begin
            if (code[j] == 7'd0 || code[j] == 7'd127 || total[j] <= 9'(HALF + NOISE_MARGIN))
              fail_mask[j] <= 1'b1;
          end else begin
            if (total[j] >= 9'(HALF - NOISE_MARGIN))
              fail_mask[j] <= 1'b1;
          end
        end
        if (step == 4'(JUDGE_HIGH)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

  assign fail = done && fail_mask != 8'd0;

  // TRIM CODES
  // The judge codes are formed here from the result, so the result needs no second register.
  always_comb begin
    for (int j = 0; j < 8; j++) begin
      applied[j] = code[j];
      if (busy && step == 4'(JUDGE_LOW))
        applied[j] = (code[j] < 7'(JUDGE_CODES)) ? 7'd0 : code[j] - 7'(JUDGE_CODES);
      else if (busy && step == 4'(JUDGE_HIGH))
        applied[j] = (code[j] > 7'(127 - JUDGE_CODES)) ? 7'd127 : code[j] + 7'(JUDGE_CODES);
      cal_codes[7*j +: 7] = code[j];
      trim[7*j +: 7]      = trim_override ? override_codes[7*j +: 7] : applied[j];
    end
  end

endmodule
